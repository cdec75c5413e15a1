current_design popmix_cal

set period 50.0
set asynchronous_inputs [get_ports {cal_en rst_n}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# the comparator is strobed by the same clock and decides within 5 ns of the rising edge
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 0.5 [get_ports cmp]

# cal_en is asynchronous to clk and rst_n may release at any time:
# bound their paths to a fifth of the period and drop their hold checks.
# the zero input delay only names a launching clock, the bound replaces it
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {0.2 * $period}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
