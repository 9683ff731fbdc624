convert: whole converter, code sequence at 200 MS/s, each code read 4.9 ns after its launching edge
* Figures (measure/post.py convert, from the waveform written here): error_lsb (worst error from the
* endpoint line), fullscale_ma (outp at code 255), drift_lsb (0 and 255 read at start and end)
.include benches/harness.inc
.include benches/stim/convert.inc

.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch
op
tran 50p $&tstop
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata convert.dat clkpin ip in
.endc
.end
