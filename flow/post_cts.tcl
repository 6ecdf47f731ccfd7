# ----------------------------------------------------------------------------
# post_cts.tcl : timing repair after the clock tree (POST_CTS_TCL)
# ----------------------------------------------------------------------------

# The SDC is sourced again once the tree is built, so that the port budgets
# count from the registers' mean clock arrival before the repair.

set ::clock_tree_built 1
source $::env(FLOW_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
