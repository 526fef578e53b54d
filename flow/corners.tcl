set report $::env(REPORTS_DIR)/6_corners.rpt
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
file delete -force $report $paths

proc heading { file text } {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    heading $report "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report

    heading $paths "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -fields {slew cap fanout} >> $paths
  }
}
