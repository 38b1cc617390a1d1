# ============================================================================
# slack.tcl      Worst setup and hold slack of the routed block
# ============================================================================

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty [dict get $libraries $::env(CISLANE_CORNER)]
read_db $::env(CISLANE_ODB)

set ::clock_tree_built 1
source $::env(CISLANE_ROOT)/flow/constraint.sdc

# Parasitics from the routed wires with the platform's extraction rules. They
# are read back from SPEF after the SDC, because a load set after an
# extraction in the same session is timed wrongly.
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(CISLANE_SPEF)
read_spef $::env(CISLANE_SPEF)

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set report [open $::env(CISLANE_REPORT) w]
puts $report "corner $::env(CISLANE_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
