source /opt/signoff/sdc.tcl

create_clock -name clk -period 7812.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
set synchronous_inputs [get_ports {cal_en trim_in[*] comp_out}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2000 $synchronous_inputs
set_input_delay {*}$outside -min 0 $synchronous_inputs
set_output_delay {*}$outside -max 2000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# PD and BIAS_OK arrive at any time and reach only the release synchroniser's
# asynchronous clear, so their paths keep a bound and lose the hold check.
set asynchronous_inputs [get_ports {pd bias_ok}]
set_input_delay {*}$outside 0 $asynchronous_inputs
set_max_delay 20 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
