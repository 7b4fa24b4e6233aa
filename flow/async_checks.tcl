set sta_recovery_removal_checks_enabled 1

# The synchronisers' own clear and set pins are driven from rst_n and sleep,
# which carry no timing, so every check found here is on a synchronised reset.
set async_pins [all_registers -async_pins]
set filename $::env(REPORTS_DIR)/6_async_checks.rpt
set report [open $filename w]
puts $report "asynchronous pins: [llength $async_pins]"
foreach {figure delay} {recovery_slack_ns max removal_slack_ns min} {
  set ends [find_timing_paths -path_delay $delay -to $async_pins -sort_by_slack]
  if { [llength $ends] == 0 } {
    puts $report "no $delay path to an asynchronous pin"
    continue
  }
  puts $report "$figure = [sta::format_time [[lindex $ends 0] slack] 4]"
}

# The flow's hold figure takes in the removal checks, so the hold of the data pins is reported alone.
# all_registers -data_pins lists the clear and set pins too, which are taken out by name.
set async_names {}
foreach pin $async_pins {
  dict set async_names [get_full_name $pin] 1
}
set data_pins {}
foreach pin [all_registers -data_pins] {
  if { ![dict exists $async_names [get_full_name $pin]] } {
    lappend data_pins $pin
  }
}
set ends [find_timing_paths -path_delay min -to $data_pins -sort_by_slack]
if { [llength $ends] == 0 } {
  puts $report "no min path to a data pin"
} else {
  puts $report "data_hold_slack_ns = [sta::format_time [[lindex $ends 0] slack] 4]"
}
close $report

# worst paths
report_checks -path_delay max -to $async_pins -format full_clock_expanded >> $filename
report_checks -path_delay min -to $async_pins -format full_clock_expanded >> $filename
report_checks -path_delay min -to $data_pins -format full_clock_expanded >> $filename
