current_design popmix_cal

set period 50.0
set asynchronous_inputs [get_ports {cal_en rst_n}]
set data_outputs [get_ports {trim[*] cal_done cal_sat trim_refresh}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comparator strobe, whose delay from clk becomes the source latency of cmp_clk
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 [get_ports cmp_clk]

# the strobe is clk ANDed with a flop on the falling edge. OpenSTA infers clock-gating checks only
# where the gated clock reaches a register, so the AND gets data checks instead: the enable must
# settle before clk rises and hold until clk falls. The multicycle settings turn the zero-cycle
# data checks into those of one gating check, and touch no other path because the flop drives
# the AND alone
set strobe_flop [all_registers -fall_clock clk -cells]
if {[llength $strobe_flop] != 1} {
    error "expected one flop on the falling edge of clk for the strobe, found [llength $strobe_flop]"
}
set strobe_enable [all_registers -fall_clock clk -output_pins]
set strobe_gate_enable [get_pins -of_objects [get_nets -of_objects $strobe_enable] -filter "direction == input"]
set strobe_gate [get_cells -of_objects $strobe_gate_enable]
if {[llength $strobe_gate_enable] != 1 || ![string match sky130_fd_sc_hd__and2_* [get_property $strobe_gate ref_name]]} {
    error "the strobe enable does not drive a single AND"
}
set strobe_gate_clock [get_pins -of_objects $strobe_gate -filter "direction == input && full_name != [get_full_name $strobe_gate_enable]"]
set_data_check -rise_from $strobe_gate_clock -to $strobe_gate_enable -setup 0.0
set_data_check -fall_from $strobe_gate_clock -to $strobe_gate_enable -hold 0.0
set_multicycle_path -setup 1 -from $strobe_flop
set_multicycle_path -hold -1 -from $strobe_flop

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock clk -max [expr {0.2 * $period}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# the comparator decides within 5 ns of the strobe's rising edge
set_input_delay -clock cmp_clk -max 5.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.5 [get_ports cmp]

# cal_en is asynchronous to clk and rst_n may release at any time:
# bound their paths to a fifth of the period and drop their hold checks.
# the zero input delay only names a launching clock, the bound replaces it
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {0.2 * $period}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
