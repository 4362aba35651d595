# worst slack of each corner, on the extracted routed block
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
close $report
