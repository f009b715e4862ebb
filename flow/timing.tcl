source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slack of each corner, with the derate of the constraints
set report [open $::env(SEQUENCER_TIMING) w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $check path at the $corner corner"
        }
        set slack [sta::format_time [[lindex $paths 0] slack] 4]
        puts $report "$check $corner $slack"
    }
}
close $report
