# with the tree built, at_mean_arrival references the port budgets to a register's clock pin
set ::clock_tree_built 1
source $::env(PHASES_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
