current_design core_logic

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

# the ratio is static and taken up only at the edges where rst_n is low, so its ports are
# given rst_n's window and then false-pathed. no case is set on the register that holds it,
# so the paths from that register are timed for every ratio.
set ratio [get_ports {ratio[*]}]
set_input_delay -clock clk -max 19.0 $ratio
set_input_delay -clock clk -min 1.0 $ratio
set_false_path -from $ratio

# cmp and cmpb are launched by strobe, which leaves on a clk edge within the 10 ns output
# budget below, and the comparator decides within 1 ns of its rise. they hold until strobe
# falls after the next edge, the one that reads them, and the comparator's reset takes at
# least another half nanosecond, so they are timed from clk with a 1 ns minimum.
set comparator [get_ports {cmp cmpb}]
set_input_delay -clock clk -max 11.0 $comparator
set_input_delay -clock clk -min 1.0 $comparator

# half the period is left to the logic that reads the word, and to the tuner's analog side
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
