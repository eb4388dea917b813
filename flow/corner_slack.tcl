# Worst slack of each path group at each corner alone, on the final parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
close $file

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set file [open $report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 4 >> $report
  }
}
