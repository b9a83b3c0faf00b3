# ==============================================================================
# post_cts.tcl    port budgets on the built tree, then repair
# ==============================================================================

# The stock repair after the tree is skipped, because the port budgets only
# follow the tree once the constraints are read again with it built.
set ::clock_tree_built 1
source $::env(SAHBAL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
