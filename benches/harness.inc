* Harness of the whole-converter benches (convert, ramp, step, glitch, power): the macro as its
* system drives it. Included by each deck, with that deck's code sequence (benches/stim/*.inc).
* - avdd and dvdd: each from the board through 0.5 ohm + 1 nH (package) to its macro pin, with
*   2 nF + 0.2 ohm of decoupling at the pin. avss and dvss join the chip's ground grid, which is
*   the reference (node 0) of vref, the clock, the data and the 25 ohm loads: a 1 nH path in
*   the ground alone rang the ground pins by 0.4 V on each full-scale step (docs/notes/
*   bench-ground-bounce.md), which the SoC's ground grid does not do.
* - clk: 200 MHz from a 50 ohm source with 50 ps edges; the launching edge is clk falling at the
*   macro pin (node clk).
* - d0..d7 and rst_n: from the sequence's PWL sources through kit buffers on the system's own
*   logic supply (soc), changing at clk falling; rst_n low through the operating point.
* - vref: 0.5 V through 1 kohm. test_en and test_idx: held low.
* - outp, outn: an ammeter (Vmp, Vmn: current into the load) and 25 ohm each to ground.
.include spice/dac_top.sp

Vavdd avdd_src 0 {vdd}
Rpka avdd_src avdd_pk 0.5
Lpka avdd_pk avdd 1n
Cdca avdd avdd_esr 2n
Rdca avdd_esr 0 0.2
Vdvdd dvdd_src 0 {dvdd}
Rpkd dvdd_src dvdd_pk 0.5
Lpkd dvdd_pk dvdd 1n
Cdcd dvdd dvdd_esr 2n
Rdcd dvdd_esr 0 0.2
Vsoc soc 0 {dvdd}

Vref vref_src 0 0.5
Rref vref_src vref 1k

Vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

Xbd0 d0 d0_src soc 0 sg13g2_buf_2
Xbd1 d1 d1_src soc 0 sg13g2_buf_2
Xbd2 d2 d2_src soc 0 sg13g2_buf_2
Xbd3 d3 d3_src soc 0 sg13g2_buf_2
Xbd4 d4 d4_src soc 0 sg13g2_buf_2
Xbd5 d5 d5_src soc 0 sg13g2_buf_2
Xbd6 d6 d6_src soc 0 sg13g2_buf_2
Xbd7 d7 d7_src soc 0 sg13g2_buf_2
Xbrst rst_n rst_src soc 0 sg13g2_buf_2

Xdut avdd 0 dvdd 0 vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 0 0 0 0 0 0 outp outn dac_top

Vmp outp outp_r 0
Rlp outp_r 0 25
Vmn outn outn_r 0
Rln outn_r 0 25
