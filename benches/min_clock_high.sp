min_clock_high: whole converter in test mode, clock at 200 MHz, then stopped high, then at 200 MHz again
* CONVERTER AND CLOCK PLAN
.include benches/stim/min_clock_high.inc
.include benches/min_clock.inc

* TRANSIENT: 1 ns steps at most where nothing switches; the last stages of a latch holding 1 (seg0) and one holding 0 (seg1) kept
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch xdut.xsl_seg0.xl.q_p xdut.xsl_seg0.xl.q_n xdut.xsl_seg1.xl.q_p xdut.xsl_seg1.xl.q_n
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
wrdata min_clock_high.dat clkpin ip in qp1 qn1 qp0 qn0
.endc
.end
