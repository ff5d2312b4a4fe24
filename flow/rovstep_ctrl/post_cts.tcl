# timing repair after the tree
# We repair here rather than in the stock step, once the constraints are read
# again with ::clock_tree_built set, so that whatever in them follows the tree
# is current. SDC_FILE is gone by this stage: the path comes under a name of
# our own.
set ::clock_tree_built 1
source $::env(ROVSTEP_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
