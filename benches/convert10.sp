convert10: 10-bit converter, code sequence at 200 MS/s, each code read 4.9 ns after its launching edge
* CONVERTER AND STIMULUS
.include benches/harness10.inc
.include benches/dac10_decoder_cosim.inc
.include spice/dac10_slice.sp
.include benches/stim/convert10.inc

* TRANSIENT: convert.sp's integration, tolerances and steps
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
option method=gear
option klu
option reltol=2e-3
* charge tolerance under a logic node's charge, so that the step follows the logic's edges
* (docs/notes/supply-timestep-stop.md)
option chgtol=1e-15
tran 50p $&tstop 0 500p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata convert10.dat clkpin ip in
rusage totcputime
.endc
.end
