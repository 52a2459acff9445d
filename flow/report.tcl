# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/worst_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    set slack [worst_slack -$min_max -corner $corner]
    puts $report [format "worst slack %s %s %.4f" $min_max $corner $slack]
  }
}
close $report

# worst paths for the log
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded
}
