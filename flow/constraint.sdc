current_design ensora_ctrl
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# osc, shorted, start and rst_n change at any time and continuous and window only while the controller is
# idle, so no clock relation holds for them: a fifth of the period bounds their paths into the synchronisers
# and registers.
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.25 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 6.25 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Derates
# The flow repairs against the same 5 % derate that its final timing applies.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
