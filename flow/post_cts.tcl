# After the clock tree (POST_CTS_TCL): the port budgets of flow/javlo_digital.sdc count from the registers' mean
# clock arrival, which exists only now. Read the SDC again with the tree marked built, then the timing repair
# that SKIP_CTS_REPAIR_TIMING left out, and legalise what it moved.
set ::clock_tree_built 1
source $::env(JAVLO_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
