current_design trim_reg

set period 100.0
set input_setup 20.0
set input_hold 2.0
set output_setup 20.0
set output_hold 0.0

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty -setup 0.5 [get_clocks sclk]
set_clock_uncertainty -hold 0.1 [get_clocks sclk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# serial inputs
set serial_inputs [get_ports {sdi sle}]
set_input_delay -clock sclk -max [expr {$period - $input_setup}] $serial_inputs
set_input_delay -clock sclk -min $input_hold $serial_inputs

# read-back, gain and code
set_output_delay -clock sclk -max $output_setup [all_outputs]
set_output_delay -clock sclk -min [expr {-$output_hold}] [all_outputs]

# rst_n is released while sclk is idle, so removal is not checked. Recovery
# keeps a bound of half a period from the pin, whatever the tree's latency.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
