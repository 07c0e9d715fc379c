set ::clock_tree_built 1
source $::env(TICK_SDC)
repair_timing_helper -repair_tns 100
detailed_placement
check_placement -verbose
