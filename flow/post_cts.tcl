# ==============================================================================
# post_cts.tcl
# Timing repair once the clock tree is built
# ==============================================================================

# The port budgets follow the tree, so the constraints are read again before
# the repair that the flow's own tree step skips.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
