ramp: whole converter, code sequence at 200 MS/s, each code read 4.9 ns after its launching edge
* Figures (measure/post.py ramp, from the waveform written here): dnl_lsb, inl_lsb (endpoint
* line) from one reading of every code 0..255
.include benches/harness.inc
.include benches/stim/ramp.inc

.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
op
tran 50p $&tstop
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata ramp.dat clkpin ip in
.endc
.end
