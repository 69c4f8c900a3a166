current_design hulwake_logic

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DUTY CYCLE
# The waveform is 50 %, but the clock may run at 45 to 55 %. Paths between
# the two edges (the retiming of the falling-edge synchronisers, and the
# reset release into them) carry the 5 % shift as extra setup uncertainty.
set duty_shift [expr {0.05 * $clk_period}]
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -setup [expr {0.2 + $duty_shift}]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -setup [expr {0.2 + $duty_shift}]
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -hold 0.05
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -hold 0.05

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

# rst_n, test_mode, sig_done and ref_done each enter two-flop synchronisers
# (rst_n at its asynchronous clear, the done lines on both clock edges).
# Their paths keep a 5 ns bound, so the first stage has most of the period
# to settle, and lose the hold and removal checks.
set_max_delay -ignore_clock_latency 5 -from $async_inputs
set_false_path -hold -from $async_inputs
