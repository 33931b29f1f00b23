# SLACK BY CORNER
# Written after the final extraction, one line a check and corner, and one more for each clock's
# own paths, so that the worst of the two corners can be read apart from the flow's merged figures.
# A clock with no timed path gets "none", which shows a clock lost from the constraints.
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $report [format "%s %s %.4f" $check $corner [worst_slack -$delay -corner $corner]]
    foreach clock {clk osc} {
      set paths [find_timing_paths -path_group $clock -path_delay $delay -corner $corner -group_path_count 1]
      if { [llength $paths] == 0 } {
        puts $report "$check $corner $clock none"
      } else {
        puts $report "$check $corner $clock [sta::format_time [[lindex $paths 0] slack] 4]"
      }
    }
  }
}
close $report
