# rowcells constraints: the Swelk specification's §7 values, one SDC for every corner.
# clk is the clock port: it clocks the swtspcn_1 latches (p0 and p2 on clk, p1 on its inverse clkb,
# made by the swinv_1 ci).
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]
# The tree is timed propagated after CTS: the clock source transition is the clock port's.
set_input_transition 0.05 [get_ports clk]
set_input_delay 0.4 -clock clk [all_inputs -no_clocks]
set_output_delay 0.4 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_max_transition 0.3 [current_design]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
