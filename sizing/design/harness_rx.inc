* harness_rx: benches/harness.inc for dac_top_rx (sizing/design/step_rx.sp)
.include sizing/design/board_rx.inc

* CLOCK: 200 MHz, 50 ohm source, 50 ps edges; launching edge clk falling at the pin
Vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* MACRO
Xdut avdd avss dvdd dvss drvdd drvss rxvdd rxvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1
+ test_idx2 test_idx3 test_idx4 outp outn dac_top_rx

* TEST PINS: the sequence's PWL sources through buffers on the system's logic supply (after the
* macro, so that the macro's devices keep the mismatch draws of each seed)
Xbte test_en te_src soc 0 sg13g2_buf_2
Xbti0 test_idx0 ti0_src soc 0 sg13g2_buf_2
Xbti1 test_idx1 ti1_src soc 0 sg13g2_buf_2
Xbti2 test_idx2 ti2_src soc 0 sg13g2_buf_2
Xbti3 test_idx3 ti3_src soc 0 sg13g2_buf_2
Xbti4 test_idx4 ti4_src soc 0 sg13g2_buf_2
