# hesfuse_sequencer at 50 MHz
current_design hesfuse_sequencer

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.02 [all_outputs]

# start and word are synchronous to clk, and rst_n is released synchronously
set synchronous [get_ports {rst_n start word[*]}]
set_input_delay -clock clk -max 6.0 $synchronous
set_input_delay -clock clk -min 0.5 $synchronous
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DOUT settles some 5 ns after SAENb falls and is sampled three clocks later. Timing it as a
# synchronous input within one clock is tighter than it needs.
set_input_delay -clock clk -max 6.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {dout[*]}]

# FSHI is asynchronous and enters a two-flop synchroniser: bounded, with no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports fshi]
set_false_path -hold -from [get_ports fshi]
