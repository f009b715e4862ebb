# the stock flow repairs timing before the tree is marked built, so the port
# delays would not follow the clock tree; the constraints are read again here
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(FLOW_DIR)padding.tcl
detailed_placement
check_placement -verbose
