# Repair after the tree, with port budgets from its mean clock arrival
set ::clock_tree_built 1
source $::env(WURTAP_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
