# ============================================================================
# post_cts.tcl      Timing repair against the built clock tree
# ============================================================================

# SDC_FILE is no longer set at this step, so the constraints come from a
# variable of the design's own.
set ::clock_tree_built 1
source $::env(CISLANE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
