# the stock metrics hold only the worst slack over both corners, so each corner's own goes in beside them
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    set slack [get_property $path slack]
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
    puts $report [format "%s %s %.4f %s %s" $corner $check $slack \
      [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
  }
}
close $report
