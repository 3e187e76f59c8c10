current_design decimator

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# The delays count from clk50 at the clk port, where the phase generator's edge arrives,
# so the latency of the tree inside counts against hold.  The bits change at the earliest
# 1 ns after that edge and settle 1 ns before the next one, and rst_n is given the same window.
set inputs [get_ports {bits[*] rst_n}]
set_input_delay -clock clk -max 19.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# half the period is left to the logic that reads the word
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
