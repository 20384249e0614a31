# SLACK AT EACH CORNER
# The flow's own metrics give the worst slack over both corners together, so
# each corner's worst setup and hold slack is reported here from the same
# extracted timing.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "Corner: $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $corner_report
  }
}
