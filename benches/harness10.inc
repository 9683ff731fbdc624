* harness10: the 10-bit converter as its system drives it, on the 8-bit's board (supplies, reference, loads)
.include spice/dac10_top.sp
.include benches/board.inc

* DATA: the 10-bit's two more data pins, through buffers on the system's logic supply as board.inc's
Xbd8 d8 d8_src soc 0 sg13g2_buf_2
Xbd9 d9 d9_src soc 0 sg13g2_buf_2

* CLOCK: 200 MHz, 50 ohm source, 50 ps edges; launching edge clk falling at the pin
Vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* MACRO
Xdut avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 test_en test_idx0
+ test_idx1 test_idx2 test_idx3 test_idx4 test_idx5 outp outn dac10_top

* TEST PINS: the sequence's PWL sources through buffers on the system's logic supply (after the
* macro, so that the macro's devices keep the mismatch draws of each seed)
Xbte test_en te_src soc 0 sg13g2_buf_2
Xbti0 test_idx0 ti0_src soc 0 sg13g2_buf_2
Xbti1 test_idx1 ti1_src soc 0 sg13g2_buf_2
Xbti2 test_idx2 ti2_src soc 0 sg13g2_buf_2
Xbti3 test_idx3 ti3_src soc 0 sg13g2_buf_2
Xbti4 test_idx4 ti4_src soc 0 sg13g2_buf_2
Xbti5 test_idx5 ti5_src soc 0 sg13g2_buf_2
