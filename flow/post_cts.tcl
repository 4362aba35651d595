# port delays count from the clock's mean arrival, which exists only once the tree is built
set ::clock_tree_built 1
source $::env(TRIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
