* unit10_headroom: rule R1 for one dac10_unit and its 1-unit dac10_switch at the current the loop sets
* Run: python3 sizing/sim.py sizing/design/unit10_headroom.sp --corners sizing/crossings.toml --corner ss_bcs_1p08V_100C
*      python3 sizing/sim.py sizing/design/unit10_headroom.sp --corner tt_1p20V_27C
* Two circuits on one ideal avdd. THE LOOP: dac10_bias closed (vdrv on vbp), vref 0.5 V through
* 1 kohm, one unit and its switch on (gate at 0 V, output at 150 mV): its unit current is the one
* the loop sets at this corner (rppd, op-amp offset and the replicas' own drain voltage included;
* the rest of the array changes no DC current of the loop). THE STACK: one unit and its switch as
* unit_headroom.sp, vbp and vbc ideal bench sources set by Newton steps in .control, vbp until the
* unit carries the loop's current, vbc until M1 sits at Vsd1 = Vdsat1 + 50 mV. Prints the R1
* margin (avdd - 30 mV) - (Vdsat1 + 50 mV) - (Vdsat2 + 50 mV) - Vsg_sw of the stack, and each
* device's Vsd - Vdsat in the closed loop, where vbc comes from dac10_casbias.
.include spice/dac10_unit.sp
.include spice/dac10_switch.sp
.include spice/dac10_opamp.sp
.include spice/dac10_ref.sp
.include spice/dac10_casbias.sp
.include spice/dac10_bias.sp

Vavdd avdd 0 {vdd}
Vgp gp 0 0
Vgn gn 0 {dvdd}

* THE LOOP
vrefs vrs 0 0.5
rref vrs vref 1k
xbias avdd 0 vref lvbp lvbp lvbc dac10_bias
Xlu avdd lvbp lvbc ld dac10_unit
Vlsense ld lcs 0
Xls lcs gp gn loutp loutn dac10_switch wt=1
Vloutp loutp 0 0.15
Vloutn loutn 0 0.15

* THE STACK
Voutp outp 0 0.15
Voutn outn 0 0.15
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xu avdd vbp vbc d dac10_unit
Vsense d cs 0
Xs cs gp gn outp outn dac10_switch wt=1

.control
op
repeat 14
  let vd1 = @n.xu.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xu.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (i(Vsense) - i(Vlsense)) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xu.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
if abs(i(Vsense) / i(Vlsense) - 1) > 1e-4
  echo "Error: the stack did not converge to the loop's unit current"
end
if abs(v(avdd) - v(xu.s2) - @n.xu.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the stack did not converge to Vsd1 = Vdsat1 + 50 mV"
end
let iloop = i(Vlsense)
let iloop_ua = iloop * 1e6
let fullscale_ma = 1023 * iloop * 1e3
let vd1 = @n.xu.xm1.nsg13_lv_pmos[vdss]
let vd2 = @n.xu.xm2.nsg13_lv_pmos[vdss]
let vdsw = @n.xs.xmp.nsg13_lv_pmos[vdss]
let vsgsw = v(cs) - v(gp)
let margin_mv = 1e3 * (v(avdd) - 0.03 - (vd1 + 0.05) - (vd2 + 0.05) - vsgsw)
let ex2_mv = 1e3 * (v(xu.s2) - v(cs) - vd2 - 0.05)
let satsw_mv = 1e3 * (vsgsw - 0.15 - vdsw)
let vdsat1_mv = vd1 * 1e3
let vdsat2_mv = vd2 * 1e3
let vsgsw_mv = vsgsw * 1e3
let gmid1 = @n.xu.xm1.nsg13_lv_pmos[gm] / i(Vsense)
let gmidsw = @n.xs.xmp.nsg13_lv_pmos[gm] / i(Vsense)
echo "unit10_headroom at avdd = $&v(avdd) V"
echo "the loop's unit current (uA) and its full scale, 1023 units (mA):"
print iloop_ua fullscale_ma
echo "the stack at that current: Vdsat1, Vdsat2, switch Vsg (mV), M1 and switch gm/ID:"
print vdsat1_mv vdsat2_mv vsgsw_mv gmid1 gmidsw
echo "R1 margin (>= 60 mV), excess of Vsd2 over Vdsat2 + 50 mV, switch saturation at 150 mV out (>= 0):"
print margin_mv ex2_mv satsw_mv
let lm1_mv = 1e3 * (@n.xlu.xm1.nsg13_lv_pmos[vds] - @n.xlu.xm1.nsg13_lv_pmos[vdss])
let lm2_mv = 1e3 * (@n.xlu.xm2.nsg13_lv_pmos[vds] - @n.xlu.xm2.nsg13_lv_pmos[vdss])
let lsw_mv = 1e3 * (@n.xls.xmp.nsg13_lv_pmos[vds] - @n.xls.xmp.nsg13_lv_pmos[vdss])
let lslack_mv = lm1_mv + lm2_mv - 100 - 30
echo "the closed loop: Vsd - Vdsat of M1 (vbc from dac10_casbias), M2 and the switch (mV), and the unit's"
echo "slack beyond 2 x 50 mV and 30 mV:"
print lm1_mv lm2_mv lsw_mv lslack_mv
print v(lvbp) v(lvbc) v(lcs)
.endc
.end
