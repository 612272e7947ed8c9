# ------------------------------------------------------------------------------
# tree_timing.tcl    port budgets against the built clock tree
# ------------------------------------------------------------------------------

# The SDC counts its core port budgets from the mean clock arrival at the
# registers, which is known only once the tree is built. So the flow's own
# repair after the tree is skipped and runs here on the SDC read again.
set ::clock_tree_built 1
source $::env(SDC_AFTER_TREE)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
