* dac_din: data pin receiver
.subckt dac_din y a dvdd dvss
XMN an a dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; minimum width: the pin's gate charge returns through the package and lifts the macro against the board
XMP an a dvdd dvdd sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 ; twice the nmos, trip point near half dvdd
Xinv y an dvdd dvss sg13g2_inv_1                         ; the decoder's fan-out of up to 7 cells (d5, d6 in build/decoder/dac_decoder.sp)
.ends dac_din
