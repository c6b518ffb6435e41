# Timing repair once the tree is built, against port budgets that follow it
set ::clock_tree_built 1
source $::env(LEOPIX_SDC)
repair_timing_helper
detailed_placement
