# ---------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after extraction
# ---------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  puts $report [format "%-5s setup %.4f" $corner $setup]
  puts $report [format "%-5s hold  %.4f" $corner $hold]
}
close $report

# Worst paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $report_file
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report_file
}
