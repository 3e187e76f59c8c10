current_design core_logic8

# The phase generator's three strobes come from one 400 MHz counter, so their edges keep
# a fixed place in the 20 ns frame: clk50 at state 3, retime0 at state 5 (5 ns later) and
# retime1 at state 1 of the next frame (15 ns later). Only their rising edges clock flops,
# so the high times given here bear on no check.
create_clock -name clk50 -period 20.0 -waveform {0.0 10.0} [get_ports clk50]
create_clock -name retime0 -period 20.0 -waveform {5.0 15.0} [get_ports retime0]
create_clock -name retime1 -period 20.0 -waveform {15.0 25.0} [get_ports retime1]
set_clock_uncertainty 0.1 [all_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Each group of four bits is steady from 4 ns after its strobe until 4 ns before the next
# one, with the comparators' decision times at every corner. The delays count from the
# strobe at its port.
set first_half [get_ports {bits[0] bits[1] bits[2] bits[3]}]
set_input_delay -clock retime0 -max 16.0 $first_half
set_input_delay -clock retime0 -min 4.0 $first_half
set second_half [get_ports {bits[4] bits[5] bits[6] bits[7]}]
set_input_delay -clock retime1 -max 16.0 $second_half
set_input_delay -clock retime1 -min 4.0 $second_half

# rst_n and the ratio as on the four-path top, and the ratio false-pathed
set reset [get_ports rst_n]
set_input_delay -clock clk50 -max 19.0 $reset
set_input_delay -clock clk50 -min 1.0 $reset

set ratio [get_ports {ratio[*]}]
set_input_delay -clock clk50 -max 19.0 $ratio
set_input_delay -clock clk50 -min 1.0 $ratio
set_false_path -from $ratio

# the tuner's comparator as on the four-path top
set comparator [get_ports {cmp cmpb}]
set_input_delay -clock clk50 -max 11.0 $comparator
set_input_delay -clock clk50 -min 1.0 $comparator

set_output_delay -clock clk50 -max 10.0 [all_outputs]
set_output_delay -clock clk50 -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
