# The decoder at 200 MHz between the system's registers and the latches. The system changes d,
# test_en and test_idx (and releases rst_n) at clk falling, the decoder registers them on clk
# rising, and the latches take its outputs on clk falling: half a period on each side. A 5%
# derate on every cell and net delay, late and early (clock and data), at both corners.
current_design dac_decoder

set clk_period 5.0
# INPUTS: the system register's clock-to-output after clk falling, at most and at least
set in_delay_max 1.0
set in_delay_min 0.0
# OUTPUTS: the latch's setup and hold time against clk falling at its clk pin (ns), the worse of
# sizing/design/latch_setup.sp at ss_1p08V_0C and ss_1p08V_100C (setup 0.220 at 100 C, hold 0.166
# at 0 C; docs/design/latch.md)
set latch_setup 0.221
set latch_hold 0.166

create_clock -name clk -period $clk_period [get_ports clk]

set non_clock_inputs [all_inputs -no_clocks]
set_input_delay -max $in_delay_max -clock clk -clock_fall $non_clock_inputs
set_input_delay -min $in_delay_min -clock clk -clock_fall $non_clock_inputs
set_output_delay -max $latch_setup -clock clk -clock_fall [all_outputs]
set_output_delay -min [expr {-$latch_hold}] -clock clk -clock_fall [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $non_clock_inputs
# a latch's data input and its wire (pF)
set_load 0.01 [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
