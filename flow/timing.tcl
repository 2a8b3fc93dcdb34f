set corner $::env(TUTLA_FLOW_CORNER)
set report $::env(REPORTS_DIR)/7_timing_$corner.rpt

# a path end lives only until the next search, so each arrival is read at once
proc arrival {port delay} {
  set end [lindex [find_timing_paths -to $port -path_delay $delay] 0]
  return [sta::format_time [$end data_arrival_time] 3]
}

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/5_2_route.odb
read_spef $::env(RESULTS_DIR)/5_2_route.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

set out [open $report.partial w]
puts $out "corner $corner"
puts $out "setup_slack [format %.3f [worst_slack -max]]"
puts $out "hold_slack [format %.3f [worst_slack -min]]"
foreach port [get_ports {ser_main[*] ser_post[*]}] {
  puts $out "arrival [get_full_name $port] [arrival $port min] [arrival $port max]"
}
close $out
file rename -force $report.partial $report
