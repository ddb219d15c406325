# port budgets from the built tree, then the timing repair that the stage skipped
set ::clock_tree_built 1
source $::env(CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
