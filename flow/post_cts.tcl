# ----------------------------------------------------------------------------
# post_cts.tcl              timing repair against the built clock tree
# ----------------------------------------------------------------------------

# Port budgets count from the mean clock arrival, so the constraints are read
# again once the tree exists. The flow has dropped SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(CLUTANK_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
