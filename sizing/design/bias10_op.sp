* bias10_op: dac10_bias closed on one dac10_unit and its switch: operating point, device margins and currents
* Run: python3 sizing/sim.py sizing/design/bias10_op.sp --corner NAME (and --corners sizing/crossings.toml
* for the crossing cases). The rest of the array changes no DC current of the loop, so one unit stands
* for each of the 1024; its switch is on (gate at 0 V), its output at 150 mV.
.include spice/dac10_unit.sp
.include spice/dac10_switch.sp
.include spice/dac10_opamp.sp
.include spice/dac10_ref.sp
.include spice/dac10_casbias.sp
.include spice/dac10_bias.sp
vavdd avdd 0 {vdd}
vrefs vrs 0 0.5
rref vrs vref 1k
xbias avdd 0 vref vbp vbp vbc dac10_bias
xu avdd vbp vbc d dac10_unit
vsense d cs 0
vhi hi 0 {dvdd}
xs cs 0 hi outp outn dac10_switch wt=1
voutp outp 0 0.15
voutn outn 0 0.15
.control
op
let iunit_ua = i(vsense) * 1e6
let fullscale_ma = 1023 * i(vsense) * 1e3
let ibias = -i(vavdd) - i(vsense)
let pbias_mw = ibias * v(avdd) * 1e3
let offset_mv = (v(xbias.fb) - v(vref)) * 1e3
let m1unit_mv = 1e3 * (@n.xu.xm1.nsg13_lv_pmos[vds] - @n.xu.xm1.nsg13_lv_pmos[vdss])
let m2unit_mv = 1e3 * (@n.xu.xm2.nsg13_lv_pmos[vds] - @n.xu.xm2.nsg13_lv_pmos[vdss])
let m1ref_mv = 1e3 * (@n.xbias.xref.xm1_01.nsg13_lv_pmos[vds] - @n.xbias.xref.xm1_01.nsg13_lv_pmos[vdss])
let vdsat1_mv = 1e3 * @n.xu.xm1.nsg13_lv_pmos[vdss]
let icas_ua = 1e6 * @n.xbias.xcb.xmn2.nsg13_lv_nmos[ids]
let icas_units = @n.xbias.xcb.xmn2.nsg13_lv_nmos[ids] / i(vsense)
let ib_ua = 1e6 * @n.xbias.xoa.xmb.nsg13_lv_nmos[ids]
let itail_ua = 1e6 * @n.xbias.xoa.xm5.nsg13_lv_nmos[ids]
let i6_ua = 1e6 * @n.xbias.xoa.xm7.nsg13_lv_nmos[ids]
let tail_ratio = itail_ua / ib_ua
let sink_ratio = i6_ua / ib_ua
let gm1_us = 1e6 * @n.xbias.xoa.xm2.nsg13_lv_nmos[gm]
let gm6_ms = 1e3 * @n.xbias.xoa.xm6.nsg13_lv_pmos[gm]
let gmid1 = @n.xu.xm1.nsg13_lv_pmos[gm] / i(vsense)
let kloop = gmid1 * 0.5
print v(vbp) v(vbc) v(xbias.fb) v(xbias.xoa.o1) v(xbias.xoa.n1) v(cs) offset_mv
print iunit_ua fullscale_ma pbias_mw
print m1unit_mv m2unit_mv m1ref_mv vdsat1_mv
print icas_ua icas_units ib_ua itail_ua i6_ua tail_ratio sink_ratio
print gm1_us gm6_ms gmid1 kloop
.endc
.end
