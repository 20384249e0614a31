# TIMING REPAIR AFTER THE TREE
# The SDC is read again with the tree built, so that it propagates the clocks
# before the repair.
set ::clock_tree_built 1
source $::env(AGRRX_SDC)

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
