top_probe: design-time look at the whole converter around one full-scale step (convert sequence, 26-36 ns)
* Run: python3 sizing/sim.py sizing/design/top_probe.sp --corner tt_1p20V_27C
* Writes probe.dat in its run folder: outputs, supply pins, vbp, vbc, two cs nodes, one segment's
* switch gates and the buffered clock.
.include sg13g2_stdcell.spice
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/convert.inc
.control
set wr_singlescale
set wr_vecnames
save clk outp outn avdd dvdd xdut.vbp xdut.vbc xdut.cs3 xdut.cs16 xdut.xsl_seg0.gp xdut.xsl_seg0.gn xdut.clkb vmp#branch vmn#branch
tran 50p 36n
let ip = i(vmp)
let in = i(vmn)
let av = v(avdd)
let dv = v(dvdd)
let vbp = v(xdut.vbp)
let vbc = v(xdut.vbc)
let cs3 = v(xdut.cs3)
let cs16 = v(xdut.cs16)
let gp0 = v(xdut.xsl_seg0.gp)
let gn0 = v(xdut.xsl_seg0.gn)
let clkb = v(xdut.clkb)
wrdata probe.dat ip in av dv vbp vbc cs3 cs16 gp0 gn0 clkb
rusage totiter traniter tranpoints trantime
.endc
.end
