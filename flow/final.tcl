# Worst setup and hold paths at each corner, after extraction
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -digits 4 >> $report
  }
}

# Routed netlist as CDL
write_cdl -masters [file join $::env(PLATFORM_DIR) cdl $::env(PLATFORM).cdl] \
  [file join $::env(RESULTS_DIR) 6_final.cdl]
