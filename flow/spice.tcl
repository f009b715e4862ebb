# blackboxes in the port order of the kit's SPICE, which write_spice follows
set stubs {}
foreach path [glob $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/*.spice] {
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set ports [string trim $ports]
            append stubs "(* blackbox *) module $name ([join $ports {, }]);\n"
            foreach port $ports {
                append stubs "  inout $port;\n"
            }
            append stubs "endmodule\n"
        }
    }
    close $file
}
set file [open $::env(SEQUENCER_STUBS) w]
puts $file $stubs
close $file

yosys read_verilog -lib $::env(SEQUENCER_STUBS)
yosys read_verilog $::env(SEQUENCER_POWERED)
yosys hierarchy -top sequencer

# without the top attribute the design is written as a subcircuit
yosys setattr -mod -unset top sequencer
yosys splitnets -ports -format _
yosys write_spice -big_endian $::env(SEQUENCER_SPICE)
