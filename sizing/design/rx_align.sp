rx_align: the receivers' true and complement edges into the crossing, dac_rx and dac_rxclk alone
* Run: python3 sizing/sim.py sizing/design/rx_align.sp --corner ff_1p32V_0C (and tt_1p20V_27C)
.include sg13g2_stdcell.spice
.include spice/dac_rx.sp
.include spice/dac_rxclk.sp
Vrx rxvdd 0 {dvdd}
Vdv dvdd 0 {dvdd}
* PINS: 50 ohm, 50 ps edges
Vin src 0 PULSE(0 {dvdd} 1n 50p 50p 2.45n 5n)
Rin src a 50
Xr y a rxvdd 0 dvdd 0 dac_rx
Xc yc a rxvdd 0 dvdd 0 dac_rxclk
* LOADS: a decoder input, the clock tree's buf_16
Xl1 l1 y dvdd 0 sg13g2_inv_1
Xl2 l2 yc dvdd 0 sg13g2_buf_16
.control
tran 1p 8n
meas tran t_ap_r when v(xr.ap)={dvdd/2} rise=1
meas tran t_ac_f when v(xr.ac)={dvdd/2} fall=1
meas tran t_ap_f when v(xr.ap)={dvdd/2} fall=1
meas tran t_ac_r when v(xr.ac)={dvdd/2} rise=1
meas tran t_ckt_r when v(xc.ckt)={dvdd/2} rise=1
meas tran t_ckn_f when v(xc.ckn)={dvdd/2} fall=1
meas tran t_ckt_f when v(xc.ckt)={dvdd/2} fall=1
meas tran t_ckn_r when v(xc.ckn)={dvdd/2} rise=1
* complement's crossing less the true one's, ps
let data_rise_ps = (t_ac_f - t_ap_r) * 1e12
let data_fall_ps = (t_ac_r - t_ap_f) * 1e12
let clk_rise_ps = (t_ckn_f - t_ckt_r) * 1e12
let clk_fall_ps = (t_ckn_r - t_ckt_f) * 1e12
print data_rise_ps data_fall_ps clk_rise_ps clk_fall_ps
.endc
.end
