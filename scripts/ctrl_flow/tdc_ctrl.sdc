# tdc_ctrl at 100 MHz

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# RST reaches the reset gates of every unit, MUTEX, steer and receiver, about 0.17 pF,
# and we allow as much again for the route across the analog core.
set_load 0.3 [get_ports rst]

# grants
# The grants settle 5 ns before the capture edge. They clear only after RST rises on
# that edge, but we let them move at the edge itself because nothing here bounds the
# analog reset time.
set_input_delay -clock clk -max 5.0 [get_ports {g[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {g[*]}]

# reset, released in step with clk
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# outputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RANGE is asynchronous and enters a two-flop synchroniser, so its paths get a bound of
# a fifth of the period and no hold check.
set_input_delay -clock clk 0 [get_ports range_i]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports range_i]
set_false_path -hold -from [get_ports range_i]
