# ==============================================================================
# report.tcl    slack of a final layout at one corner
# ==============================================================================

set corner $::env(REPORT_CORNER)

foreach lib $::env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
read_db $::env(REPORT_DB)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1

# The worst_slack commands answer in seconds
set setup [expr {[sta::worst_slack_cmd max] * 1e12}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e12}]
set tns   [expr {[sta::total_negative_slack_cmd max] * 1e12}]
puts [format "flow: %s %s setup slack %.1f ps, hold slack %.1f ps, setup TNS %.1f ps" \
          $::env(DESIGN_NAME) $corner $setup $hold $tns]
