# cal_search constraints, 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set pins [get_ports {rst_n en cal_bypass}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# inputs
# en, cal_bypass and rst_n come from the chip's pins and are given 2 ns. cmp comes from the
# comparator's latch, which settles in the clock after our strobe, and is given half the period.
# Every input may change right at the edge.
set_input_delay -clock clk -max 2.0 $pins
set_input_delay -clock clk -max 5.0 [get_ports cmp]
set_input_delay -clock clk -min 0.0 [all_inputs -no_clocks]

# outputs
# Every output drives a few gates of an analog block on the same die (the bank's code multiplexer,
# the detector and the track-and-hold switches), so 1 ns covers the wire and the far gate.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
