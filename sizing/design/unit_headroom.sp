* unit_headroom: rule R1 with one dac_unit and its 1-unit dac_switch biased as in the converter
* Run: python3 sizing/sim.py sizing/design/unit_headroom.sp --corner ss_1p08V_0C
* vbp and vbc are ideal bench sources (design time only), set by Newton steps in .control: vbp
* until the unit carries 23.53 uA, vbc until M1 sits at Vsd1 = Vdsat1 + 50 mV (Vdsat1 read from
* the device at each pass). The switch
* gate is at 0 V (on), its output at 150 mV; the off side's gate at dvdd. Prints each Vsd, Vdsat,
* the switch Vsg and the R1 margin: (avdd - 30 mV) - (Vdsat1 + 50 mV) - (Vdsat2 + 50 mV) - Vsg_sw.
.include spice/dac_unit.sp
.include spice/dac_switch.sp

Vavdd avdd 0 {vdd}
Vgp gp 0 0
Vgn gn 0 {dvdd}
Voutp outp 0 0.15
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
let vd1 = @n.xu.xm1.nsg13_lv_pmos[vdss]
let vd2 = @n.xu.xm2.nsg13_lv_pmos[vdss]
let vdsw = @n.xs.xmp.nsg13_lv_pmos[vdss]
let iu = i(Vsense)
let vsd1 = v(avdd) - v(xu.s2)
let vsd2 = v(xu.s2) - v(cs)
let vsg1 = v(avdd) - v(vbp)
let vsg2 = v(xu.s2) - v(vbc)
let vsgsw = v(cs) - v(gp)
let gm1 = @n.xu.xm1.nsg13_lv_pmos[gm]
let gm2 = @n.xu.xm2.nsg13_lv_pmos[gm]
let gmsw = @n.xs.xmp.nsg13_lv_pmos[gm]
let margin = v(avdd) - 0.03 - (vd1 + 0.05) - (vd2 + 0.05) - vsgsw
let satsw = vsgsw - 0.15 - vdsw
echo "unit_headroom at avdd = $&v(avdd) V"
print iu v(vbp) v(vbc) v(cs)
print vsd1 vd1 vsg1 gm1
print vsd2 vd2 vsg2 gm2
print vsgsw vdsw gmsw
let gmid1 = gm1 / iu
let gmid2 = gm2 / iu
let gmidsw = gmsw / iu
print gmid1 gmid2 gmidsw
echo "excess of Vsd2 over Vdsat2 + 50 mV:"
let ex2 = vsd2 - vd2 - 0.05
print ex2
echo "R1 margin (>= 0.060 V) and switch saturation at 150 mV out (>= 0):"
print margin satsw
.endc
.end
