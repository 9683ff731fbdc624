* dac_rxclk: clock pin receiver on the receivers' own pair, crossing to dvdd with its charge balanced
.subckt dac_rxclk y a rxvdd rxvss dvdd dvss
* RECEIVERS' PAIR: the clk pin's gate charge returns through rxvdd/rxvss
Xb0 ckp a rxvdd rxvss sg13g2_buf_2     ; clk pin: 1.6 um of gate, as the 8-bit's first clock buffer
* TRUE AND COMPLEMENT, edges aligned: an inverter and a pass gate of the same delay
Xi0 ckn ckp rxvdd rxvss sg13g2_inv_1   ; complement
XMN1 ckt rxvdd ckp rxvss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u ; pass gate, always on: 0.4 x inv_1's widths, its edges within 3 ps of Xi0's at ff, 5 ps at tt (sizing/design/rx_align.sp)
XMP1 ckt rxvss ckp rxvdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u ; pass gate, pmos half
* CROSSING TO DVDD: equal gates on opposite edges at the same time
Xb1 y ckt dvdd dvss sg13g2_buf_2       ; signal: 1.6 um of gate crossing; drives the clock tree's buf_16
Xb2 z ckn dvdd dvss sg13g2_buf_2       ; balance: Xb1's twin; its input stage sees the same load as Xb1's
.ends dac_rxclk
