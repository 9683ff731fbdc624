alternating: whole converter, codes 255 and 0 in turn every clock into 25 ohm and 2 pF per side
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/alternating.inc
* LOAD CAPACITANCE
Cldp outp 0 2p
Cldn outn 0 2p

* TRANSIENT: as the step deck (trapezoidal, 500 ps maximum step)
.control
set wr_singlescale
set wr_vecnames
save clk outp outn dvdd dvss avdd avss drvdd drvss vmp#branch vmn#branch
option klu
* charge tolerance under a logic node's charge, so that the step follows the logic's edges
* (docs/notes/supply-timestep-stop.md)
option chgtol=1e-15
tran 50p $&tstop 0 500p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
let dvddpin = v(dvdd) - v(dvss)
let avddpin = v(avdd) - v(avss)
let drvpin = v(drvdd) - v(drvss)
let avssg = v(avss)
let dvssg = v(dvss)
let drvssg = v(drvss)
wrdata alternating.dat clkpin ip in dvddpin avddpin drvpin avssg dvssg drvssg
.endc
.end
