# Repair after the tree with the SDC read again, so that the clock is propagated
set ::clock_tree_built 1
source $::env(LADREM_SDC)
repair_timing_helper
detailed_placement
