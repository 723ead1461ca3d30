set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  # This OpenSTA names its corners scenes and has no find_corner.
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" } {
    error "no timing corner $corner"
  }
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    puts $report "$corner $check $slack"
  }
}
close $report
