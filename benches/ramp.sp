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
set xtrtol=7
option klu
option reltol=1e-3
tran 50p $&tstop 0 500p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata ramp.dat clkpin ip in
.endc
.end
