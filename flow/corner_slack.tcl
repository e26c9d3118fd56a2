# Worst setup and hold slack at each corner, after the flow's own final report
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  set line "corner $corner"
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at corner $corner"
    }
    set worst [sta::time_sta_ui [[lindex $paths 0] slack]]
    foreach path [lrange $paths 1 end] {
      set worst [expr { min($worst, [sta::time_sta_ui [$path slack]]) }]
    }
    append line [format " %s %.4f" $check $worst]
  }
  puts $report $line
}
close $report
