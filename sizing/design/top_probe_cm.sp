top_probe_cm: whole converter holding code 255 (step sequence), every pair and output against the board ground
* Run: python3 sizing/sim.py sizing/design/top_probe_cm.sp --corner ff_1p32V_0C (writes probe.dat)
.include sg13g2_stdcell.spice
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/step.inc
.control
set wr_singlescale
set wr_vecnames
save clk outp outn avdd avss dvdd dvss drvdd drvss xdut.cs3 xdut.xsl_seg0.gp xdut.xsl_seg0.gn xdut.clkb xdut.xsl_seg0.xl.a_3 xdut.xsl_seg0.xl.b_3 xdut.vbp xdut.vbc vmp#branch vmn#branch
option method=gear
tran 10p 45n 0 100p
let ip = i(vmp)
let in = i(vmn)
let av = v(avdd)
let as = v(avss)
let dv = v(dvdd)
let ds = v(dvss)
let rv = v(drvdd)
let rs = v(drvss)
let cs3 = v(xdut.cs3)
let gp0 = v(xdut.xsl_seg0.gp)
let gn0 = v(xdut.xsl_seg0.gn)
let a3 = v(xdut.xsl_seg0.xl.a_3)
let b3 = v(xdut.xsl_seg0.xl.b_3)
let clkb = v(xdut.clkb)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
let op = v(outp)
let on = v(outn)
wrdata probe.dat ip in av as dv ds rv rs cs3 gp0 gn0 a3 b3 clkb vbp vbc op on
.endc
.end
