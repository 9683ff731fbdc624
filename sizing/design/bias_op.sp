* bias chain operating point: dac_bias with the array at mid code, device margins and currents
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
vavdd avdd 0 {vdd}
vavss avss 0 0
vrefs vrs 0 0.5
rref vrs vref 1k
xbias avdd avss vref vbp vbp vbc dac_bias
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
* mid code 128: slots cs1..cs8 (8 x 16 units) to outp, the rest and the spare to outn
vhi hi 0 {vdd}
xs1 cs1 0 hi outp outn dac_switch wt=16
xs2 cs2 0 hi outp outn dac_switch wt=16
xs3 cs3 0 hi outp outn dac_switch wt=16
xs4 cs4 0 hi outp outn dac_switch wt=16
xs5 cs5 0 hi outp outn dac_switch wt=16
xs6 cs6 0 hi outp outn dac_switch wt=16
xs7 cs7 0 hi outp outn dac_switch wt=16
xs8 cs8 0 hi outp outn dac_switch wt=16
xs9 cs9 hi 0 outp outn dac_switch wt=16
xs10 cs10 hi 0 outp outn dac_switch wt=16
xs11 cs11 hi 0 outp outn dac_switch wt=16
xs12 cs12 hi 0 outp outn dac_switch wt=16
xs13 cs13 hi 0 outp outn dac_switch wt=16
xs14 cs14 hi 0 outp outn dac_switch wt=16
xs15 cs15 hi 0 outp outn dac_switch wt=16
xs16 cs16 hi 0 outp outn dac_switch wt=1
xs17 cs17 hi 0 outp outn dac_switch wt=2
xs18 cs18 hi 0 outp outn dac_switch wt=4
xs19 cs19 hi 0 outp outn dac_switch wt=8
xs20 cs20 hi 0 outp outn dac_switch wt=1
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25
.control
op
let iarr = i(vmp) + i(vmn)
let iunit = iarr / 256
let fs_ma = 255 * iunit * 1e3
let ibias = -i(vavdd) - iarr
let pbias_mw = ibias * v(avdd) * 1e3
let m1ref = @n.xbias.xref.xm1a.nsg13_lv_pmos[vds] - @n.xbias.xref.xm1a.nsg13_lv_pmos[vdss]
let m1arr = @n.xarr.xu_r07_c07.xm1.nsg13_lv_pmos[vds] - @n.xarr.xu_r07_c07.xm1.nsg13_lv_pmos[vdss]
let m2arr = @n.xarr.xu_r07_c07.xm2.nsg13_lv_pmos[vds] - @n.xarr.xu_r07_c07.xm2.nsg13_lv_pmos[vdss]
let vdsat1 = @n.xarr.xu_r07_c07.xm1.nsg13_lv_pmos[vdss]
let itail = @n.xbias.xoa.xm5.nsg13_lv_nmos[ids]
let i6 = @n.xbias.xoa.xm7.nsg13_lv_nmos[ids]
let ib = @n.xbias.xoa.xmb.nsg13_lv_nmos[ids]
let icas = @n.xbias.xcb.xmn2.nsg13_lv_nmos[ids]
let gm1 = @n.xbias.xoa.xm2.nsg13_lv_nmos[gm]
let gm6 = @n.xbias.xoa.xm6.nsg13_lv_pmos[gm]
let gmref = 4 * @n.xbias.xref.xm1a.nsg13_lv_pmos[gm]
let offset_mv = (v(xbias.fb) - v(vref)) * 1e3
let slack = m1arr + m2arr - 0.1 - 0.03
let tail_ratio = itail / ib
let sink_ratio = i6 / ib
print v(vbp) v(vbc) v(xbias.fb) v(xbias.xoa.o1) v(xbias.xoa.nb) v(xbias.xoa.tail) offset_mv
print iunit fs_ma ibias pbias_mw
print m1ref m1arr m2arr vdsat1
print itail i6 ib icas gm1 gm6 gmref v(cs1) v(cs9)
* stack slack of unit r07 c07 beyond Vdsat + 50 mV on M1 and M2 and the 30 mV IR allowance; XMB ratios (1/10, 41/10)
print slack tail_ratio sink_ratio
.endc
.end
