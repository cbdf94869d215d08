# The block's constraints written from the Swelk specification's §7 table for the independent STA
# check (scripts/block/sta_check.tcl), apart from the block's own SDC; tests/5_block/70_sta_check.tcl
# holds this file to §7 with scripts/block/sdc_check.tcl.
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports clk]
set_input_delay 0.4 -clock clk [all_inputs -no_clocks]
set_output_delay 0.4 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
set_max_transition 0.3 [current_design]
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
