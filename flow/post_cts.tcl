# ==========================================================================
# post_cts.tcl   port budgets from the built tree, then repair
# ==========================================================================
# The stock repair after clock tree synthesis is skipped, because the SDC
# must be read again once the tree exists to move the port budgets onto
# it. The flow has erased SDC_FILE by this stage, so the path comes as
# HR_SEARCH_SDC.
set ::clock_tree_built 1
source $::env(HR_SEARCH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
