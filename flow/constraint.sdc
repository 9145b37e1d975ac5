current_design trim_reg

set period 100.0
set input_setup 20.0
set input_hold 2.0
set output_setup 20.0
set output_hold 0.0
set latch_time 20.0

create_clock -name sclk -period $period [get_ports sclk]
create_clock -name cal_clk -period $period [get_ports cal_clk]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# The word and shift register take sclk or the gated cal_clk through a multiplexer on cal.
# The tester never runs the two together, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks sclk] -group [get_clocks cal_clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# serial inputs
set serial_inputs [get_ports {sdi sle}]
set_input_delay -clock sclk -max [expr {$period - $input_setup}] $serial_inputs
set_input_delay -clock sclk -min $input_hold $serial_inputs

# comparator decision, launched by the strobe one edge earlier
set_input_delay -clock cal_clk -max $latch_time [get_ports decision]
set_input_delay -clock cal_clk -min $input_hold [get_ports decision]

# read-back, gain, code and analog controls
foreach clock {sclk cal_clk} {
  set_output_delay -clock $clock -max $output_setup [all_outputs] -add_delay
  set_output_delay -clock $clock -min [expr {-$output_hold}] [all_outputs] -add_delay
}

# rst_n, cal and rst change while the clock that they reset is idle or are synchronised first,
# so removal is not checked. Recovery keeps a bound of half a period from the pin, whatever the
# tree's latency.
set asynchronous_inputs [get_ports {rst_n cal rst}]
foreach clock {sclk cal_clk} {
  set_input_delay -clock $clock 0.0 $asynchronous_inputs -add_delay
}
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
