# port budgets move to the mean arrival of the built tree, so the constraints are read again
# before the timing repair that the stage itself skips
set ::clock_tree_built 1
read_sdc $::env(BIST_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
