# ------------------------------------------------------------------------------
# corner_slack.tcl    worst slack of each corner after the final report
# ------------------------------------------------------------------------------

# The final report gives the worst slack over both corners only, so each
# corner's groups are added here on the same routed parasitics.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish $corner report_checks -path_delay $delay"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
  }
}
