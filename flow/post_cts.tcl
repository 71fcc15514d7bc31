# Timing repair once the tree is built, with the clock propagated
set ::clock_tree_built 1
source $::env(TIA_SDC)
repair_timing_helper
detailed_placement
