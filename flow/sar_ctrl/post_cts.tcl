# Once the tree is built, the SDC is read again so that the port budgets count from the
# registers' mean clock arrival; timing is repaired then, in place of the flow's own repair
# (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
