source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# fill and tap cells hold no devices, and decaps stay because they leak
set empty {}
foreach master [find_physical_only_masters] {
    if {![string match *decap* $master]} {
        lappend empty $master
    }
}
write_verilog -include_pwr_gnd -remove_cells $empty $::env(SEQUENCER_POWERED)
