# the flow has erased SDC_FILE by now, so the constraints come under a name of their own
set ::clock_tree_built 1
source $::env(SEQFLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
