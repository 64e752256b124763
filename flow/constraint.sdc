current_design sequencer

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
# rst_n clears the reset synchroniser directly and test_en is sampled by a two-flop synchroniser,
# so neither has a capture edge to meet. A 10 ns bound keeps their wires short, and hold is not checked.
set_input_delay 0 -clock clk [get_ports {rst_n test_en}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n test_en}]
set_false_path -hold -from [get_ports {rst_n test_en}]
