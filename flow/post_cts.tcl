# ---------------------------------------------------------------------------
# post_cts.tcl    timing repair on the built clock tree
# ---------------------------------------------------------------------------
# The constraints are read again once the tree exists, so port delays count
# from the mean clock arrival. SDC_FILE is no longer set at this stage.

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
