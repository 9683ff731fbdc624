step_rx: benches/step.sp on dac_top_rx, the receivers on their own pair
.include sizing/design/harness_rx.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/step.inc
* LOAD CAPACITANCE
Cldp outp 0 2p
Cldn outn 0 2p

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
* supply pairs, across each pair at the pins
let dvddpin = v(dvdd) - v(dvss)
let avddpin = v(avdd) - v(avss)
let drvpin = v(drvdd) - v(drvss)
* grounds against the board
let avssg = v(avss)
let dvssg = v(dvss)
let drvssg = v(drvss)
wrdata step.dat clkpin ip in dvddpin avddpin drvpin avssg dvssg drvssg
.endc
.end
