* dac_rx: data pin receiver on the receivers' own pair, crossing to dvdd with its charge balanced
.subckt dac_rx y a rxvdd rxvss dvdd dvss
* RECEIVERS' PAIR: the pin's gate charge returns through rxvdd/rxvss, not through the grounds the outputs see
XMN1 an a rxvss rxvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; minimum gate on the pin, as dac_din
XMP1 an a rxvdd rxvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; twice the nmos, trip point near half the pair
* TRUE AND COMPLEMENT, edges aligned: an inverter and a pass gate of the same delay
XMN2 ap an rxvss rxvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; the pin's level again
XMP2 ap an rxvdd rxvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; as XMP1
XMN5 ac rxvdd an rxvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; pass gate, always on: an delayed by about XMN2/XMP2's delay (sizing/design/rx_align.sp: 7 to 11 ps ahead at ff, 9 to 15 ps at tt)
XMP5 ac rxvss an rxvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; pass gate, pmos half
* CROSSING TO DVDD: two equal gates switched on opposite edges at the same time, so that the charge one
* draws from the receivers' pair the other returns to it, and none is left to return through the package
XMN3 yb ap dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; signal: minimum gate, the charge that crosses
XMP3 yb ap dvdd dvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; as XMP1
XMN4 zb ac dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u ; balance: XMN3's twin on the opposite edge
XMP4 zb ac dvdd dvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; balance: XMP3's twin
* DECODER DRIVE
Xinv y yb dvdd dvss sg13g2_inv_1   ; the decoder's fan-out of up to 7 cells (d5, d6 in build/decoder/dac_decoder.sp)
Xinz z zb dvdd dvss sg13g2_inv_1   ; balance: the same load on zb as on yb, so that both crossing gates see the same Miller charge
.ends dac_rx
