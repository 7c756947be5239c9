# The SDC is read again with ::clock_tree_built set, so the clock stays propagated during timing repair.
set ::clock_tree_built 1
read_sdc $::env(MINTX_SDC_FILE)

repair_timing_helper

detailed_placement
check_placement -verbose
