current_design hulwake_logic

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set async_inputs [get_ports {rst_n test_mode sig_done ref_done}]
set sync_inputs [get_ports {threshold[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $async_inputs $sync_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $sync_inputs
set_input_delay {*}$outside -min 0 $sync_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
set_input_delay -clock clk 0 $async_inputs

# rst_n, test_mode, sig_done and ref_done each enter a two-flop synchroniser
# (rst_n at its asynchronous clear). Their paths keep a 5 ns bound, so the
# first stage has most of the period to settle, and lose the hold and removal checks.
set_max_delay -ignore_clock_latency 5 -from $async_inputs
set_false_path -hold -from $async_inputs
