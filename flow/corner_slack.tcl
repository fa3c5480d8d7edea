# Worst slack of each corner

# Write one line for each corner and check
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack \
      -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at corner $corner"
    }
    set worst [lindex $paths 0]
    foreach path $paths {
      if { [$path slack] < [$worst slack] } {
        set worst $path
      }
    }
    puts $report "$corner $check slack_ns [sta::format_time [$worst slack] 4]"
  }
}
close $report
