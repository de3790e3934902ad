# Worst setup and hold slack at each corner, on the extracted parasitics of the final stage
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set path_end [lindex [find_timing_paths -corner $corner -path_delay $min_max -sort_by_slack] 0]
    if { $path_end == "" } {
      puts $report "$corner $check none"
    } else {
      puts $report "$corner $check [sta::format_time [$path_end slack] 4]"
    }
  }
}
close $report
