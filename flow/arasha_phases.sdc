current_design arasha_phases

# port budgets against the registers' mean clock arrival
source /opt/signoff/sdc.tcl

create_clock -name clk -period 3.125 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# rst_n and en are taken to come from registers on clk outside the SHA, which
# use a third of the period. the phases feed the switch drivers, which are not
# clocked, so they get the same third and 5 fF for the route and the first gate
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
