ramp: whole converter, codes 0 to 255 at 200 MS/s, decoder and latch logic as XSPICE
* CONVERTER AND STIMULUS
.include benches/harness.inc
.include benches/decoder_cosim.inc
.include benches/slice_logic.inc
.include benches/stim/ramp.inc

* TRANSIENT
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
option method=gear
set xtrtol=7
option klu
option reltol=2e-3
tran 50p $&tstop 0 500p
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata ramp.dat clkpin ip in
.endc
.end
