# timing repair after the tree
# the constraints are read again with the tree built, so that every clock is propagated
# from here on, as in the timing of the routed design
set ::clock_tree_built 1
read_sdc $::env(LL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
