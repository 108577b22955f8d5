# worst slack of each corner with the extracted parasitics of the final report
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    puts $report [format "%s %s %.2f ps" $corner $check [sta::worst_slack -$min_max -corner $corner]]
  }
}
close $report
