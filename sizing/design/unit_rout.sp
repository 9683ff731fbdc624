* unit_rout: output resistance of one dac_unit and its 1-unit dac_switch, switch on, output at 150 mV
* Run: python3 sizing/sim.py sizing/design/unit_rout.sp --corner ss_1p08V_100C
* vbp and vbc are ideal bench sources (design time only), set by Newton steps in .control as in
* unit_headroom.sp (23.53 uA, Vsd1 = Vdsat1 + 50 mV), then held fixed while the output moves.
* Rout is read two ways: small signal (1/|i| of a 1 V ac source on outp at 1 kHz) and large
* signal (output stepped 140 -> 160 mV, 20 mV over the change of the unit current).
* Design target: >= 5 Mohm (the specification's limit is 2 Mohm).
.include spice/dac_unit.sp
.include spice/dac_switch.sp

Vavdd avdd 0 {vdd}
Vgp gp 0 0
Vgn gn 0 {dvdd}
Voutp outp 0 dc 0.15 ac 1
Voutn outn 0 0.15
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xu avdd vbp vbc d dac_unit
Vsense d cs 0
Xs cs gp gn outp outn dac_switch wt=1

.control
op
repeat 12
  let vd1 = @n.xu.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xu.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (i(Vsense) - 23.53u) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xu.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
if abs(i(Vsense) / 23.53u - 1) > 1e-4
  echo "Error: the bias did not converge to 23.53 uA"
end
if abs(v(avdd) - v(xu.s2) - @n.xu.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the bias did not converge to Vsd1 = Vdsat1 + 50 mV"
end
let iu = i(Vsense)
let vsd1 = v(avdd) - v(xu.s2)
print iu v(vbp) v(vbc) v(cs) vsd1
echo "unit + switch output resistance, ohm (target >= 5e6):"
ac lin 1 1k 1k
let rout_ac = 1 / mag(i(Voutp))
print rout_ac
dc Voutp 0.14 0.16 0.02
let rout_dc = 0.02 / (i(Vsense)[0] - i(Vsense)[1])
print rout_dc
.endc
.end
