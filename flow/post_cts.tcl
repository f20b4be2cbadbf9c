# read the SDC again so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(MAZELIN_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
