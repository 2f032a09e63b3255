# The port budgets count from the mean clock arrival, which exists only once the
# tree is built, so the SDC is read again here and timing repaired after it.
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
