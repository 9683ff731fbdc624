* min_clock: the macro in test mode on the board, its clock and test pins from the case's plan (benches/min_clock.py)
.include spice/dac_top.sp
.include benches/board.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp

* CLOCK: the plan's PWL source, 50 ohm, 50 ps edges; launching edge clk falling at the pin
Rclk clk_src clk 50

* TEST PINS: held from t = 0 through buffers on the system's logic supply
Xbten test_en ten_src soc 0 sg13g2_buf_2
Xbti0 test_idx0 ti0_src soc 0 sg13g2_buf_2
Xbti1 test_idx1 ti1_src soc 0 sg13g2_buf_2
Xbti2 test_idx2 ti2_src soc 0 sg13g2_buf_2
Xbti3 test_idx3 ti3_src soc 0 sg13g2_buf_2
Xbti4 test_idx4 ti4_src soc 0 sg13g2_buf_2

* MACRO
Xdut avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 outp outn dac_top
