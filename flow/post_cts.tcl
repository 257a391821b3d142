# Repair after the tree against our own SDC, with the clock propagated
set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
