# Worst slack of each corner on the extracted final layout, in ns
set corner_report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $corner_report "corner $corner"
  puts $corner_report "setup_slack [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts $corner_report "hold_slack [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}
close $corner_report
