# kiecol_ctrl constraints: CLK is 1 MHz in use and timed at 10 MHz.
# a literal number here: the platform reads it for ABC (a variable gave ABC -D 0)
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

set inputs [all_inputs -no_clocks]
set async_in [get_ports {test sel_in[*] rst_in[*] shr_in shs_in rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each output drives a level shifter's input (about 6 fF of gates) and its wire
set_load 0.010 [all_outputs]

# 20% of the period outside the block on each side
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The pass-through paths (*_in through the mux to sel, rst, shr, shs, bhold) are timed as I/O paths:
# input and output delay leave them 60 ns of the period, far inside the 1 us cycle they serve.

# These pins change at any time against CLK (TEST through its synchroniser, the others between rows,
# rst_n as an asynchronous reset): a hold or removal check from them has no edge to hold against.
set_false_path -hold -from $async_in
