* dac10_top's segment, bit and spare lines: a test input written by top10_text() in
* tests/test_netlist.py (python3 tests/test_netlist.py rewrites it) for the reader's cases
* beside spice/dac10_top.sp; not the 10-bit's top. Segments in the order of python3 sizing/order.py --side 32.
* SEGMENTS
Xsl_seg0 seg0 clkb rstb cs4 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 3
Xsl_seg1 seg1 clkb rstb cs7 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 6
Xsl_seg2 seg2 clkb rstb cs8 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 7
Xsl_seg3 seg3 clkb rstb cs9 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 8
Xsl_seg4 seg4 clkb rstb cs5 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 4
Xsl_seg5 seg5 clkb rstb cs10 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 9
Xsl_seg6 seg6 clkb rstb cs6 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 5
Xsl_seg7 seg7 clkb rstb cs11 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 10
Xsl_seg8 seg8 clkb rstb cs21 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 21
Xsl_seg9 seg9 clkb rstb cs2 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 1
Xsl_seg10 seg10 clkb rstb cs12 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 11
Xsl_seg11 seg11 clkb rstb cs22 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 22
Xsl_seg12 seg12 clkb rstb cs3 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 2
Xsl_seg13 seg13 clkb rstb cs13 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 12
Xsl_seg14 seg14 clkb rstb cs23 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 23
Xsl_seg15 seg15 clkb rstb cs1 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 0
Xsl_seg16 seg16 clkb rstb cs14 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 13
Xsl_seg17 seg17 clkb rstb cs20 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 20
Xsl_seg18 seg18 clkb rstb cs25 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 25
Xsl_seg19 seg19 clkb rstb cs29 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 29
Xsl_seg20 seg20 clkb rstb cs15 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 14
Xsl_seg21 seg21 clkb rstb cs28 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 28
Xsl_seg22 seg22 clkb rstb cs18 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 18
Xsl_seg23 seg23 clkb rstb cs31 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 31
Xsl_seg24 seg24 clkb rstb cs17 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 17
Xsl_seg25 seg25 clkb rstb cs26 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 26
Xsl_seg26 seg26 clkb rstb cs19 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 19
Xsl_seg27 seg27 clkb rstb cs30 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 30
Xsl_seg28 seg28 clkb rstb cs16 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 16
Xsl_seg29 seg29 clkb rstb cs27 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 27
Xsl_seg30 seg30 clkb rstb cs24 outp outn dvdd dvss drvdd drvss dac_slice wt=32 ; slot 24
* BINARY BITS (slot 15) AND THE SPARE
Xsl_bin0 bin0 clkb rstb cs32 outp outn dvdd dvss drvdd drvss dac_slice wt=1
Xsl_bin1 bin1 clkb rstb cs33 outp outn dvdd dvss drvdd drvss dac_slice wt=2
Xsl_bin2 bin2 clkb rstb cs34 outp outn dvdd dvss drvdd drvss dac_slice wt=4
Xsl_bin3 bin3 clkb rstb cs35 outp outn dvdd dvss drvdd drvss dac_slice wt=8
Xsl_bin4 bin4 clkb rstb cs36 outp outn dvdd dvss drvdd drvss dac_slice wt=16
Xs_spare cs37 dvdd dvss outp outn dac10_switch wt=1
