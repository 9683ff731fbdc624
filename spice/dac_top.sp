* dac_top: pyrite-steer, 8-bit 200 MS/s current-steering DAC macro (IHP SG13G2, sg13_lv devices).
* Ports: avdd avss dvdd dvss vref clk rst_n d0..d7 test_en test_idx0..test_idx4 outp outn
* (d0 and test_idx0 are the least significant bits).
*
* Signal flow: the decoder (synthesised from rtl/dac_decoder.sv to kit cells, netlist
* build/decoder/dac_decoder.sp, made by `make decoder`) registers d on clk rising; 19 latches
* (TSPC flip-flops with reset and crossing-point drivers) launch its outputs on clk falling
* into 20 switch pairs, which steer the 20 slots of the 16 x 16 unit array to outp or outn.
* The current loop (dac_bias: op-amp, reference replicas into rppd, cascode bias) sets vbp and
* vbc; vbp and vbc run to every unit. No ideal element is used: resistors and capacitors are the
* kit's rppd, cap_cmim and cparasitic (estimated wire loads).
*
* Switching order (the quadratic-cancelling order of sizing/order.py, which prints it): seg[i]
* switches the thermometer slot below; slot k = left half of row k + right half of row 15-k
* (spice/dac_array.sp), so each slot cancels linear gradients and the order keeps the running
* sum of the slots' quadratic errors near its straight line.
*   seg   slot  array port  quadratic error (rows^2)
*     0      2         cs3  +9
*     1      3         cs4  -1
*     2      4         cs5  -9
*     3      1         cs2  +21
*     4      5         cs6  -15
*     5     12        cs12  -1
*     6     13        cs13  +9
*     7      6         cs7  -19
*     8      0         cs1  +35
*     9      8         cs8  -21
*    10     11        cs11  -9
*    11     14        cs14  +21
*    12      9         cs9  -19
*    13     15        cs15  +35
*    14     10        cs10  -15
* Binary bits: bin[b] switches cs16 + b (1, 2, 4 and 8 units of slot 7); cs20 is the spare
* unit, steered to outn for good.

.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_latch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
.include build/decoder/dac_decoder.sp

.subckt dac_top avdd avss dvdd dvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7
+ test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4 outp outn

* ---- clock and reset buffering (kit cells): one balanced clock net to the decoder's flip-flops
* and the 19 latches; clock delay is part of the 0.5 ns logic budget.
Xbclk clkb clk dvdd dvss sg13g2_buf_16     ; ~175 fF: 19 latch clock gates, 19 decoder flip-flops, wire; 89 ps at 200 fF (delay table, tt)
Xbrst rstb rst_n dvdd dvss sg13g2_buf_2    ; reset fan-out to 19 latches and the decoder
XCwclk clkb dvss cparasitic c=60f          ; estimate: ~300 um of clock wire at 0.2 fF/um
XCwrst rstb dvss cparasitic c=60f          ; estimate: ~300 um of reset wire at 0.2 fF/um

* ---- decoder (kit cells)
Xdec clkb rstb d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ bin0 bin1 bin2 bin3 dvdd dvss dac_decoder

* ---- latches and switches: segments (16 units each), in the switching order above
Xl_seg0 seg0 clkb rstb gp_seg0 gn_seg0 dvdd dvss dac_latch wt=16
Xs_seg0 cs3 gp_seg0 gn_seg0 outp outn dac_switch wt=16      ; slot 2
Xl_seg1 seg1 clkb rstb gp_seg1 gn_seg1 dvdd dvss dac_latch wt=16
Xs_seg1 cs4 gp_seg1 gn_seg1 outp outn dac_switch wt=16      ; slot 3
Xl_seg2 seg2 clkb rstb gp_seg2 gn_seg2 dvdd dvss dac_latch wt=16
Xs_seg2 cs5 gp_seg2 gn_seg2 outp outn dac_switch wt=16      ; slot 4
Xl_seg3 seg3 clkb rstb gp_seg3 gn_seg3 dvdd dvss dac_latch wt=16
Xs_seg3 cs2 gp_seg3 gn_seg3 outp outn dac_switch wt=16      ; slot 1
Xl_seg4 seg4 clkb rstb gp_seg4 gn_seg4 dvdd dvss dac_latch wt=16
Xs_seg4 cs6 gp_seg4 gn_seg4 outp outn dac_switch wt=16      ; slot 5
Xl_seg5 seg5 clkb rstb gp_seg5 gn_seg5 dvdd dvss dac_latch wt=16
Xs_seg5 cs12 gp_seg5 gn_seg5 outp outn dac_switch wt=16      ; slot 12
Xl_seg6 seg6 clkb rstb gp_seg6 gn_seg6 dvdd dvss dac_latch wt=16
Xs_seg6 cs13 gp_seg6 gn_seg6 outp outn dac_switch wt=16      ; slot 13
Xl_seg7 seg7 clkb rstb gp_seg7 gn_seg7 dvdd dvss dac_latch wt=16
Xs_seg7 cs7 gp_seg7 gn_seg7 outp outn dac_switch wt=16      ; slot 6
Xl_seg8 seg8 clkb rstb gp_seg8 gn_seg8 dvdd dvss dac_latch wt=16
Xs_seg8 cs1 gp_seg8 gn_seg8 outp outn dac_switch wt=16      ; slot 0
Xl_seg9 seg9 clkb rstb gp_seg9 gn_seg9 dvdd dvss dac_latch wt=16
Xs_seg9 cs8 gp_seg9 gn_seg9 outp outn dac_switch wt=16      ; slot 8
Xl_seg10 seg10 clkb rstb gp_seg10 gn_seg10 dvdd dvss dac_latch wt=16
Xs_seg10 cs11 gp_seg10 gn_seg10 outp outn dac_switch wt=16      ; slot 11
Xl_seg11 seg11 clkb rstb gp_seg11 gn_seg11 dvdd dvss dac_latch wt=16
Xs_seg11 cs14 gp_seg11 gn_seg11 outp outn dac_switch wt=16      ; slot 14
Xl_seg12 seg12 clkb rstb gp_seg12 gn_seg12 dvdd dvss dac_latch wt=16
Xs_seg12 cs9 gp_seg12 gn_seg12 outp outn dac_switch wt=16      ; slot 9
Xl_seg13 seg13 clkb rstb gp_seg13 gn_seg13 dvdd dvss dac_latch wt=16
Xs_seg13 cs15 gp_seg13 gn_seg13 outp outn dac_switch wt=16      ; slot 15
Xl_seg14 seg14 clkb rstb gp_seg14 gn_seg14 dvdd dvss dac_latch wt=16
Xs_seg14 cs10 gp_seg14 gn_seg14 outp outn dac_switch wt=16      ; slot 10
* ---- binary bits (slot 7) and the spare
Xl_bin0 bin0 clkb rstb gp_bin0 gn_bin0 dvdd dvss dac_latch wt=1
Xs_bin0 cs16 gp_bin0 gn_bin0 outp outn dac_switch wt=1
Xl_bin1 bin1 clkb rstb gp_bin1 gn_bin1 dvdd dvss dac_latch wt=2
Xs_bin1 cs17 gp_bin1 gn_bin1 outp outn dac_switch wt=2
Xl_bin2 bin2 clkb rstb gp_bin2 gn_bin2 dvdd dvss dac_latch wt=4
Xs_bin2 cs18 gp_bin2 gn_bin2 outp outn dac_switch wt=4
Xl_bin3 bin3 clkb rstb gp_bin3 gn_bin3 dvdd dvss dac_latch wt=8
Xs_bin3 cs19 gp_bin3 gn_bin3 outp outn dac_switch wt=8
Xs_spare cs20 dvdd dvss outp outn dac_switch wt=1      ; gate to outp off, to outn on: the spare's home

* ---- array and current loop
Xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ dac_array
Xbias avdd avss vref vbp vbp vbc dac_bias        ; op-amp output and vbp are one net here

* ---- output wiring and supply decoupling
XCwop outp avss cparasitic c=150f                ; estimate: central bus to the pad, ~600 um at 0.25 fF/um
XCwon outn avss cparasitic c=150f
* dvdd decoupling, 4 x 3.7 pF (kit MIM, 50 x 50 um): with the bench's 2 nF + 0.2 ohm at the pin,
* four times as much moved neither the clock-edge dip nor the full-scale droop by more than 8%
* (docs/notes/top-clock-feedthrough.md): at these edge rates the pin's series 0.2 ohm sets them
XCdd1 dvdd dvss cap_cmim w=50u l=50u
XCdd2 dvdd dvss cap_cmim w=50u l=50u
XCdd3 dvdd dvss cap_cmim w=50u l=50u
XCdd4 dvdd dvss cap_cmim w=50u l=50u
* avdd decoupling, 2 x 3.7 pF
XCda1 avdd avss cap_cmim w=50u l=50u
XCda2 avdd avss cap_cmim w=50u l=50u
.ends dac_top
