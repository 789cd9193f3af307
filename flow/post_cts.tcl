# Timing repair after the tree, with the port delays taken against the built tree
set ::clock_tree_built 1
source $::env(SYNTH_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
