# PARASITICS
if { ![file exists $::env(RESULTS_DIR)/6_final.spef] } {
  error "no extracted parasitics, so the slack would come from estimates"
}

# SLACK BY CORNER
set report [open $::env(REPORTS_DIR)/6_slack.txt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report [format "setup_slack_%s_ns = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene max]}]]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner [expr {1e9 * [sta::worst_slack_scene $scene min]}]]
}
close $report
