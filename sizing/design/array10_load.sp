* array10_load: vbp and vbc capacitance of the 10-bit's 1024 units at their bias
* Run: python3 sizing/sim.py sizing/design/array10_load.sp --corner tt_1p20V_27C
* array_slots.sp's measurement on the 10-bit's unit: without mismatch the 1024 units are equal, so one
* dac10_unit with m = 1024 stands for them (the array's wiring is not in it). Every drain at 0.5 V
* (about the switch Vsg); vbp and vbc ideal bench sources set by Newton steps in .control, vbp until
* each unit carries 5.865 uA, vbc until M1 sits at Vsd1 = Vdsat1 + 50 mV. Then the capacitance of
* each line from a 1 V ac source on it at 1 MHz, the other line and the drains held.
.include spice/dac10_unit.sp

Vavdd avdd 0 {vdd}
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xa avdd vbp vbc cs dac10_unit m=1024
Vcs cs 0 0.5

.control
op
repeat 10
  let vd1 = @n.xa.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xa.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (i(Vcs) - 1024 * 5.8651u) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xa.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
if abs(i(Vcs) / 1024 / 5.8651u - 1) > 1e-4
  echo "Error: the bias did not converge to 1024 x 5.865 uA"
end
if abs(v(avdd) - v(xa.s2) - @n.xa.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the bias did not converge to Vsd1 = Vdsat1 + 50 mV"
end
print v(vbp) v(vbc)
alter Vvbp ac = 1
ac lin 1 1meg 1meg
let c_vbp_pf = 1e12 * abs(imag(i(Vvbp))) / (2 * pi * 1meg)
print c_vbp_pf
alter Vvbp ac = 0
alter Vvbc ac = 1
ac lin 1 1meg 1meg
let c_vbc_pf = 1e12 * abs(imag(i(Vvbc))) / (2 * pi * 1meg)
print c_vbc_pf
.endc
.end
