current_design jalcar_ctrl

set period 200.0
set port_budget [expr {0.2 * $period}]

# clock
create_clock -name clk -period $period [get_ports clk]

# drivers and loads of the channel
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# Once the tree is built the ports are timed from the register nearest the
# mean clock arrival, so the SDC must be read again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# row controls and outputs
set_input_delay {*}$outside -max $port_budget [get_ports {row_rst row_sample}]
set_input_delay {*}$outside -min 0.0 [get_ports {row_rst row_sample}]
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# comparator decision
# cmp_clk rises on the falling edge of clk and dec settles 20 ns after it,
# so dec is timed from the falling edge. It then holds until the next trial.
set_input_delay {*}$outside -clock_fall -max $port_budget [get_ports dec]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports dec]

# power-good reset
# pwr_ok is released at any time and the synchroniser and the ready gating
# take care of its release, so removal is not checked. The max delay keeps
# the reset net bounded and replaces the clocked recovery check.
set_input_delay {*}$outside 0.0 [get_ports pwr_ok]
set_max_delay -ignore_clock_latency -from [get_ports pwr_ok] $port_budget
set_false_path -hold -from [get_ports pwr_ok]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
