# ----------------------------------------------------------------------------
# post_cts.tcl  constraints on the built tree, then timing repair (POST_CTS_TCL)
# ----------------------------------------------------------------------------

# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING),
# so the SDC is read again with the tree built, and the repair runs here.
# SDC_FILE is unset by this step; the path comes as SEQ_SDC_FILE.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
    -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
