* switch_cap: drain capacitance of the 1-unit dac_switch on each output, switch on and off, and its gate capacitance
* Run: python3 sizing/sim.py sizing/design/switch_cap.sp --corner tt_1p20V_27C   (and ff_1p32V_0C)
* One dac_unit feeds the switch, biased as in unit_headroom.sp (ideal vbp, vbc from Newton steps:
* 23.53 uA, Vsd1 = Vdsat1 + 50 mV); outputs at 150 mV. A 1 V ac source at 10 MHz on outp reads
* the capacitance there (imaginary part of its current), first with XMP on (gp low), then off
* (gp at dvdd, gn low). The whole converter hangs 256 units' worth of switches on each output
* (15 x 16 + 8 + 4 + 2 + 1 + spare 1): prints 256 x each (c_side_*_pf, target <= 2 pF per side).
* Then the gate capacitance of XMP at gp, switch on, for the latch drivers.
.include spice/dac_unit.sp
.include spice/dac_switch.sp

Vavdd avdd 0 {vdd}
Vgp gp 0 0
Vgn gn 0 {dvdd}
Voutp outp 0 dc 0.15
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
print i(Vsense) v(cs)
alter Voutp ac = 1
ac lin 1 10meg 10meg
let c_on_ff = 1e15 * abs(imag(i(Voutp))) / (2 * pi * 10meg)
let c_side_on_pf = 256e-3 * c_on_ff
print c_on_ff c_side_on_pf
alter Vgp dc = $&v(avdd)
alter Vgn dc = 0
op
ac lin 1 10meg 10meg
let c_off_ff = 1e15 * abs(imag(i(Voutp))) / (2 * pi * 10meg)
let c_side_off_pf = 256e-3 * c_off_ff
print c_off_ff c_side_off_pf
alter Voutp ac = 0
alter Vgp dc = 0
alter Vgn dc = $&v(avdd)
alter Vgp ac = 1
op
ac lin 1 10meg 10meg
let c_gate_ff = 1e15 * abs(imag(i(Vgp))) / (2 * pi * 10meg)
print c_gate_ff
.endc
.end
