# port budgets from the built tree
set ::clock_tree_built 1
source $::env(SCILANE_SDC)

repair_timing_helper
detailed_placement
