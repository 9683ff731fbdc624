* harness: the whole converter as its system drives it (convert, ramp, step, glitch, power)
.include spice/dac_top.sp
.include benches/supplies.inc

* SUPPLIES: each pair through the package, decoupled across the pair at its pins; the drivers'
* pair (drvdd, drvss) sits at dvdd's level
Vavdd avdd_src 0 {vdd}
Xpa avdd_src avdd avss supply_pair
Vdvdd dvdd_src 0 {dvdd}
Xpd dvdd_src dvdd dvss supply_pair
.param drvdd = {dvdd}
Vdrvdd drvdd_src 0 {drvdd}
Xpr drvdd_src drvdd drvss supply_pair
Vsoc soc 0 {dvdd}

* REFERENCE
Vref vref_src 0 0.5
Rref vref_src vref 1k

* CLOCK: 200 MHz, 50 ohm source, 50 ps edges; launching edge clk falling at the pin
Vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* DATA AND RESET: the sequence's PWL sources through buffers on the system's logic supply
Xbd0 d0 d0_src soc 0 sg13g2_buf_2
Xbd1 d1 d1_src soc 0 sg13g2_buf_2
Xbd2 d2 d2_src soc 0 sg13g2_buf_2
Xbd3 d3 d3_src soc 0 sg13g2_buf_2
Xbd4 d4 d4_src soc 0 sg13g2_buf_2
Xbd5 d5 d5_src soc 0 sg13g2_buf_2
Xbd6 d6 d6_src soc 0 sg13g2_buf_2
Xbd7 d7 d7_src soc 0 sg13g2_buf_2
Xbrst rst_n rst_src soc 0 sg13g2_buf_2

* MACRO: test_en and test_idx held low
Xdut avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 outp outn dac_top

* LOADS: ammeter (current into the load) and 25 ohm to the board ground
Vmp outp outp_r 0
Rlp outp_r 0 25
Vmn outn outn_r 0
Rln outn_r 0 25
