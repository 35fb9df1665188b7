# port delays against the built tree
set ::clock_tree_built 1
source $::env(ASHKIP_SDC)

# timing repair
repair_timing_helper
detailed_placement
check_placement -verbose
