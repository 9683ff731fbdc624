* dac_top_rx: dac_top with the data and clock receivers on a supply pair of their own (rxvdd/rxvss)

.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_latch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
.include spice/dac_rx.sp
.include spice/dac_rxclk.sp
.include spice/dac_decap.sp

.subckt dac_top_rx avdd avss dvdd dvss drvdd drvss rxvdd rxvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 outp outn

* CLOCK AND RESET BUFFERS: one balanced clock net to the decoder's flip-flops and the 19 latches
Xbclk0 clki clk rxvdd rxvss dvdd dvss dac_rxclk ; clk pin on the receivers' pair
Xbclk clkb clki dvdd dvss sg13g2_buf_16    ; ~175 fF: 19 latch clock gates, 19 decoder flip-flops, wire; 89 ps at 200 fF (delay table, tt)
Xbrst rstb rst_n dvdd dvss sg13g2_buf_2    ; reset fan-out to 19 latches and the decoder
XCwclk clkb dvss cparasitic c=60f          ; estimate: ~300 um of clock wire at 0.2 fF/um
XCwrst rstb dvss cparasitic c=60f          ; estimate: ~300 um of reset wire at 0.2 fF/um

* DATA INPUTS: each pin's gate on the receivers' pair, crossing to dvdd with its charge balanced (dac_rx)
Xbd0 d0i d0 rxvdd rxvss dvdd dvss dac_rx
Xbd1 d1i d1 rxvdd rxvss dvdd dvss dac_rx
Xbd2 d2i d2 rxvdd rxvss dvdd dvss dac_rx
Xbd3 d3i d3 rxvdd rxvss dvdd dvss dac_rx
Xbd4 d4i d4 rxvdd rxvss dvdd dvss dac_rx
Xbd5 d5i d5 rxvdd rxvss dvdd dvss dac_rx
Xbd6 d6i d6 rxvdd rxvss dvdd dvss dac_rx
Xbd7 d7i d7 rxvdd rxvss dvdd dvss dac_rx

* DECODER: the decks include build/decoder/dac_decoder.sp (kit cells) or benches/decoder_cosim.inc
Xdec clkb rstb d0i d1i d2i d3i d4i d5i d6i d7i test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ bin0 bin1 bin2 bin3 dvdd dvss dac_decoder

* SEGMENTS: latch and switch pair of weight 16 each, seg i on the i-th slot of the switching order
* (sizing/order.py); the decks include spice/dac_slice.sp
Xsl_seg0 seg0 clkb rstb cs3 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 2
Xsl_seg1 seg1 clkb rstb cs4 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 3
Xsl_seg2 seg2 clkb rstb cs5 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 4
Xsl_seg3 seg3 clkb rstb cs2 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 1
Xsl_seg4 seg4 clkb rstb cs6 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 5
Xsl_seg5 seg5 clkb rstb cs12 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 12
Xsl_seg6 seg6 clkb rstb cs13 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 13
Xsl_seg7 seg7 clkb rstb cs7 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 6
Xsl_seg8 seg8 clkb rstb cs1 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 0
Xsl_seg9 seg9 clkb rstb cs8 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 8
Xsl_seg10 seg10 clkb rstb cs11 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 11
Xsl_seg11 seg11 clkb rstb cs14 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 14
Xsl_seg12 seg12 clkb rstb cs9 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 9
Xsl_seg13 seg13 clkb rstb cs15 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 15
Xsl_seg14 seg14 clkb rstb cs10 outp outn dvdd dvss drvdd drvss dac_slice wt=16 ; slot 10
* BINARY BITS (slot 7) AND THE SPARE
Xsl_bin0 bin0 clkb rstb cs16 outp outn dvdd dvss drvdd drvss dac_slice wt=1
Xsl_bin1 bin1 clkb rstb cs17 outp outn dvdd dvss drvdd drvss dac_slice wt=2
Xsl_bin2 bin2 clkb rstb cs18 outp outn dvdd dvss drvdd drvss dac_slice wt=4
Xsl_bin3 bin3 clkb rstb cs19 outp outn dvdd dvss drvdd drvss dac_slice wt=8
Xs_spare cs20 dvdd dvss outp outn dac_switch wt=1      ; gate to outp off, to outn on: the spare's home

* ARRAY AND CURRENT LOOP
Xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ dac_array
Xbias avdd avss vref vbp vbp vbc dac_bias        ; op-amp output and vbp are one net here

* OUTPUT WIRING
XCwop outp avss cparasitic c=150f                ; estimate: central bus to the pad, ~600 um at 0.25 fF/um
XCwon outn avss cparasitic c=150f
* GROUND TIE: drvss to avss, as the substrate would: the switch gates' capacitance to cs and avdd with the
* two packages' inductance rang at 2 GHz with a Q near 30 when the two grounds met only on the board
XRgt drvss avss avss rppd w=20u l=0.5u b=0      ; 10 ohm at tt, below the 14 ohm of that ring

* DECOUPLING
Xdc avdd avss dvdd dvss drvdd drvss dac_decap
XCrx rxvdd rxvss cap_cmim w=50u l=50u          ; 3.7 pF: the receivers' edge charge from the macro, the package recharging it between edges
.ends dac_top_rx
