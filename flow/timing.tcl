read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set check $::env(TIMING_CHECK)
# The word and shift register see both clocks through their multiplexer, so every check but
# multiple_clock is asked for.
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks
report_checks -path_delay $check -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "worst_slack = [format %.4f [sta::worst_slack -$check]]"

# clock to output of the reversal and the strobe, whose difference moves the decision time
foreach port {plate_dir strobe} {
  set ends [find_timing_paths -to [get_ports $port] -path_delay $check]
  if {[llength $ends] != 1} {
    error "found [llength $ends] paths to $port"
  }
  puts "${port}_delay = [sta::format_time [[lindex $ends 0] data_arrival_time] 4]"
}
