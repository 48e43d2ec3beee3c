# =============================================================================
# post_cts.tcl  --  timing repair on the built clock tree
# =============================================================================
# SDC_FILE is no longer set at this step, so the flow passes the path as
# KHUSAR_SDC.

set ::clock_tree_built 1
read_sdc $::env(KHUSAR_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
