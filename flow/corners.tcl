set path $::env(REPORTS_DIR)/megmira_corners.rpt
set report [open $path w]
close $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "== corner $corner $check"
    close $report
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -digits 3 >> $path
  }
}

set report [open $path a]
puts $report "== end"
close $report
