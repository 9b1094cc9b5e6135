# Port budgets follow the built tree, so the SDC is read again with propagated clocks before
# the timing repair that the stock CTS step skips here.
set ::clock_tree_built 1
source $::env(CAMSHARE_SDC)
repair_timing_helper
detailed_placement
