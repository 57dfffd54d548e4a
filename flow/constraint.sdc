current_design artrise_fsm

set clk_period 4.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set data_inputs [get_ports {wake rst_n ms_start ms_end}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $data_inputs
set_load 0.01 [all_outputs]   ;# a sky130_fd_sc_hd__buf_1 and its wire to the core

# wake comes from a register of the lane on the rising edge, which takes up
# to 1.2 ns at the slow corner with its wire
set_input_delay -clock clk -max 1.2 [get_ports wake]
set_input_delay -clock clk -min 0.2 [get_ports wake]

# The detector outputs and rst_n are asynchronous to clk and each enters a
# two-flop synchroniser. Their way to the first stage is bounded to one period
# from an edge of clk, and hold is not checked on it.
set async_inputs [get_ports {ms_start ms_end rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs leave half a period for the buffers into the segment drivers and
# for the domain's logic behind ready and timeout
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
