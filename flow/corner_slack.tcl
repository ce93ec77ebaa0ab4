# ----------------------------------------------------------------------------
# corner_slack.tcl  final worst slack at each corner
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report [format "%-5s setup_ns %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $report [format "%-5s hold_ns  %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $report
