# Worst setup and hold slack at each Liberty corner on the final extraction, one line each
# ("CORNER setup|hold SLACK_NS ENDPOINT"), for tools/flow.py. A corner without a timed path
# stops the flow here.
set report [open $::env(REPORTS_DIR)/6_corner_slacks.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $side -sort_by_slack \
      -group_path_count 1] 0]
    if { $path eq "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $report
