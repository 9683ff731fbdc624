* harness: the whole converter as its system drives it (convert, ramp, step, glitch, power)
.include benches/board.inc

* CLOCK: 200 MHz, 50 ohm source, 50 ps edges; launching edge clk falling at the pin
Vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* MACRO: test_en and test_idx held low
Xdut avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 outp outn dac_top
