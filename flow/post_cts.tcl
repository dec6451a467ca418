# After the clock tree (the flow's CTS step with SKIP_CTS_REPAIR_TIMING = 1): the SDC read
# again with the tree built, so that its clock is propagated, then setup and hold repaired
# at both corners and the cells legalised again.
set ::clock_tree_built 1
source $::env(IRESCLK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
