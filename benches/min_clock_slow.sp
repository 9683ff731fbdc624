min_clock_slow: whole converter in test mode, clock at 200 MHz, then one cycle at each longer period
* CONVERTER AND CLOCK PLAN
.include benches/stim/min_clock_slow.inc
.include benches/min_clock.inc

* TRANSIENT: 1 ns steps at most where nothing switches; the flip-flop outputs and stage-2 nodes (the keepers' nodes)
* of a latch holding 1 (seg0) and one holding 0 (seg1) kept
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch xdut.xsl_seg0.xl.q_p xdut.xsl_seg0.xl.q_n xdut.xsl_seg1.xl.q_p xdut.xsl_seg1.xl.q_n xdut.xsl_seg0.xl.p_y xdut.xsl_seg0.xl.n_y xdut.xsl_seg1.xl.p_y xdut.xsl_seg1.xl.n_y
option method=gear
option klu
option reltol=2e-3
tran 50p $&tstop 0 1n
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
let qp1 = v(xdut.xsl_seg0.xl.q_p)
let qn1 = v(xdut.xsl_seg0.xl.q_n)
let qp0 = v(xdut.xsl_seg1.xl.q_p)
let qn0 = v(xdut.xsl_seg1.xl.q_n)
let py1 = v(xdut.xsl_seg0.xl.p_y)
let ny1 = v(xdut.xsl_seg0.xl.n_y)
let py0 = v(xdut.xsl_seg1.xl.p_y)
let ny0 = v(xdut.xsl_seg1.xl.n_y)
wrdata min_clock_slow.dat clkpin ip in qp1 qn1 qp0 qn0 py1 ny1 py0 ny0
.endc
.end
