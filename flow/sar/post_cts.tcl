# Port budgets move to the built tree's mean arrival, so the SDC is read again before timing repair.
set ::clock_tree_built 1
source $::env(SAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
