# repair after the clock tree

# Source the constraints again once the tree is built, so that the clock is
# propagated and the port budgets see its latency, then repair and legalise.
set ::clock_tree_built 1
source $::env(INTRIP_SDC)
repair_timing_helper
detailed_placement
