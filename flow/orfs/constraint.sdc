# The decoder at 200 MHz: data and test inputs come from registers beside the macro's pins, and
# the outputs feed the latches' data inputs, a fifth of the period on each side. A 5% derate on
# every cell and net delay, late and early (clock and data), at both corners.
current_design dac_decoder

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $non_clock_inputs
# a latch's data input and its wire (pF)
set_load 0.01 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
