# SLACK BY CORNER
# Written after the final extraction, one line a corner and check, so that the worst of the two
# corners can be read apart from the flow's merged figures.
set report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [worst_slack -min -corner $corner]]
}

# REGISTERS TIMED ON OSC
# Counted so that an osc clock lost from the constraints shows, rather than leaving the counter untimed.
set osc_endpoints 0
foreach path [find_timing_paths -path_delay max -group_path_count 10000 -endpoint_path_count 1] {
  set clock [$path target_clk]
  if { [$path is_check] && $clock ne "NULL" && [get_name $clock] eq "osc" } {
    incr osc_endpoints
  }
}
puts $report "osc_endpoints $osc_endpoints"
close $report
