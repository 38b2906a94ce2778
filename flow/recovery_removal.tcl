# Recovery and removal report of control

# Keep the asynchronous checks on
sta::set_recovery_removal_checks_enabled 1

# Write each check at each corner as its own section
set filename $::env(REPORTS_DIR)/6_recovery_removal.rpt
close [open $filename w]
foreach check {recovery removal} delay {max min} {
  foreach corner {slow fast} {
    set out [open $filename a]
    puts $out "\n=========================================================================="
    puts $out "finish $check $corner"
    puts $out "--------------------------------------------------------------------------"
    close $out
    report_checks -path_delay $delay -corner $corner -path_group asynchronous \
      -group_path_count 1000 -endpoint_path_count 1 -format end >> $filename
    report_checks -path_delay $delay -corner $corner -path_group asynchronous \
      -format full_clock_expanded >> $filename
  }
}
