# SLACK BY CORNER
# The flow's finish report gives one worst slack over both corners, so each corner's setup and
# hold checks are reported again here, on the same parasitics.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_slack_$corner.rpt
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 > $report
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $report
}
