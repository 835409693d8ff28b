# PORT BUDGETS ON THE BUILT TREE
# The port delays count from the mean clock arrival, which exists only now, so the SDC is read
# again and timing is repaired here in place of the stock step.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
