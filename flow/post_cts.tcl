# ORFS POST_CTS_TCL (with SKIP_CTS_REPAIR_TIMING = 1): once the tree is built, the SDC is read
# again so that the port delays count from the mean clock arrival, and only then is timing repaired.
set ::clock_tree_built 1
read_sdc $::env(LISDRA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
