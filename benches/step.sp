step: whole converter, full-scale step 0 -> 255 -> 0 into 25 ohm and 2 pF per side
* Figures (measure/post.py step): settle_ns, the worse direction of settle_up_ns and
* settle_down_ns: time from the launching edge after which the differential output stays within
* 0.5 LSB of its DC level (code 0: the operating point; code 255: the end of a 1 us hold, five
* current-loop time constants); droop_mv (dvdd pin) and avdd_droop_mv (avdd pin).
.include benches/harness.inc
.include benches/stim/step.inc
Cldp outp 0 2p
Cldn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save clk outp outn dvdd avdd vmp#branch vmn#branch
op
tran 50p $&tstop
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
let dvddpin = v(dvdd)
let avddpin = v(avdd)
wrdata step.dat clkpin ip in dvddpin avddpin
.endc
.end
