glitch: whole converter, 127 -> 128 -> 127 -> 128 -> 129, each code held two cycles
* CONVERTER AND STIMULUS
.include benches/harness.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/stim/glitch.inc

* TRANSIENT
.control
set wr_singlescale
set wr_vecnames
save clk outp outn vmp#branch vmn#branch xdut.cs1 xdut.cs2 xdut.cs3 xdut.cs4 xdut.cs5 xdut.cs6 xdut.cs7 xdut.cs8 xdut.cs9 xdut.cs10 xdut.cs11 xdut.cs12 xdut.cs13 xdut.cs14 xdut.cs15 xdut.cs16 xdut.cs17 xdut.cs18 xdut.cs19 xdut.cs20 
option klu
tran 20p $&tstop
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
let cs1 = v(xdut.cs1)
let cs2 = v(xdut.cs2)
let cs3 = v(xdut.cs3)
let cs4 = v(xdut.cs4)
let cs5 = v(xdut.cs5)
let cs6 = v(xdut.cs6)
let cs7 = v(xdut.cs7)
let cs8 = v(xdut.cs8)
let cs9 = v(xdut.cs9)
let cs10 = v(xdut.cs10)
let cs11 = v(xdut.cs11)
let cs12 = v(xdut.cs12)
let cs13 = v(xdut.cs13)
let cs14 = v(xdut.cs14)
let cs15 = v(xdut.cs15)
let cs16 = v(xdut.cs16)
let cs17 = v(xdut.cs17)
let cs18 = v(xdut.cs18)
let cs19 = v(xdut.cs19)
let cs20 = v(xdut.cs20)
wrdata glitch.dat clkpin ip in cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 
.endc
.end
