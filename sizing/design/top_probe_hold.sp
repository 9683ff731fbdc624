top_probe_hold: design-time look at the whole converter holding code 255 (step sequence, 30-45 ns)
* Run: python3 sizing/sim.py sizing/design/top_probe_hold.sp --corner tt_1p20V_27C
* Writes probe.dat in its run folder: outputs, supply pairs across their pins, vbp, vbc, two cs nodes, one segment's
* switch gates and the buffered clock.
.include sg13g2_stdcell.spice
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/step.inc
.control
set wr_singlescale
set wr_vecnames
save clk outp outn avdd avss dvdd dvss drvdd drvss xdut.vbp xdut.vbc xdut.cs3 xdut.cs16 xdut.xsl_seg0.gp xdut.xsl_seg0.gn xdut.clkb vmp#branch vmn#branch
tran 20p 45n
let ip = i(vmp)
let in = i(vmn)
let av = v(avdd) - v(avss)
let dv = v(dvdd) - v(dvss)
let rv = v(drvdd) - v(drvss)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
let cs3 = v(xdut.cs3)
let cs16 = v(xdut.cs16)
let gp0 = v(xdut.xsl_seg0.gp)
let gn0 = v(xdut.xsl_seg0.gn)
let clkb = v(xdut.clkb)
wrdata probe.dat ip in av dv rv vbp vbc cs3 cs16 gp0 gn0 clkb
rusage totiter traniter tranpoints trantime
.endc
.end
