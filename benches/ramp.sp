ramp: whole converter, codes 0 to 255 at 200 MS/s, latches as transistors, decoder as d_cosim of its RTL
* CONVERTER AND STIMULUS
.include benches/harness.inc
.include benches/decoder_cosim.inc
.include spice/dac_slice.sp
.include benches/stim/ramp.inc

* TRANSIENT
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
option method=gear
* truncation tolerance trtol x reltol doubled, checked against the 20 ps reference at every corner
* and seed (make ramp-reference, docs/design/ramp_reference.md)
set xtrtol=14
option klu
option reltol=2e-3
* charge tolerance under a logic node's charge, so that the step follows the logic's edges
* (docs/notes/supply-timestep-stop.md)
option chgtol=1e-15
tran 50p $&tstop 0 500p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata ramp.dat clkpin ip in
.endc
.end
