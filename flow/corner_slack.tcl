# SLACK AT EACH CORNER
# The flow's metrics hold the worst over both corners only. An unconstrained corner is written
# as a word, so that it can never be read as slack.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    if { abs($slack) >= 1e29 } {
      set value unconstrained
    } else {
      set value [format %.4f [sta::time_sta_ui $slack]]
    }
    puts $report "${check}_slack_${corner} = $value"
  }
}
close $report
