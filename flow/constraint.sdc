current_design sequencer

# trigger, 33 MHz at a duty of 45 to 55 %
# the period is cut to twice the shortest phase, so both half-cycle paths
# (rising to falling and falling to rising) see the shortest phase
set shortest_phase [expr {0.45 * 1000.0 / 33.0}]
create_clock -name trig -period [expr {2.0 * $shortest_phase}] \
    -waveform [list 0 $shortest_phase] [get_ports trig]
set_clock_uncertainty 0.1 [get_clocks trig]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks trig]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en and the watchdog's timeout are asynchronous and their release is
# synchronised by en_sampled, so only a bound on their delay to every reset pin
# is kept, and no hold check
set_max_delay -ignore_clock_latency -from [get_ports {en timeout}] $shortest_phase
set_false_path -hold -from [get_ports {en timeout}]

# nb is static during a burst, so it keeps only a bound and no hold check
set_max_delay -ignore_clock_latency -from [get_ports nb*] $shortest_phase
set_false_path -hold -from [get_ports nb*]

# wake and fire leave on the falling edge and must settle before the next
# rising edge, with 2 ns left for the trigger gate and the level shifter
set_output_delay -max 2.0 -clock trig [get_ports {wake fire}]
set_output_delay -min 0.0 -clock trig [get_ports {wake fire}]
