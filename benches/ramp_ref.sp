ramp_ref: the ramp deck's circuit and codes at a 20 ps step, trapezoidal, its reference (outside make check)
* CONVERTER AND STIMULUS: as benches/ramp.sp, so that a seed draws the same mismatch
.include benches/harness.inc
.include benches/decoder_cosim.inc
.include spice/dac_slice.sp
.include benches/stim/ramp.inc

* TRANSIENT: 20 ps print and maximum step, trapezoidal, xtrtol 7 and reltol 1e-3 (the ramp deck's
* before its cut), the ramp deck's charge tolerance
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
set xtrtol=7
option klu
* charge tolerance under a logic node's charge, so that the step follows the logic's edges
* (docs/notes/supply-timestep-stop.md)
option chgtol=1e-15
tran 20p $&tstop 0 20p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata ramp.dat clkpin ip in
.endc
.end
