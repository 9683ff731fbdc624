* array_slots: the whole dac_array netlist at ideal vbp, vbc: each cs port's current (slot map check)
* Run: python3 sizing/sim.py sizing/design/array_slots.sp --corner tt_1p20V_27C
* Every cs port is held at 0.5 V (about the switch Vsg) by its own source. vbp and vbc are ideal
* bench sources set by Newton steps in .control: vbp until the 256 units carry 256 x 23.53 uA,
* vbc until unit (0, 0) sits at Vsd1 = Vdsat1 + 50 mV. Prints each port's current in units of
* 23.53 uA: thermometer ports cs1..cs15 16 each, cs16..cs19 1, 2, 4, 8, cs20 (spare) 1.
* Then the capacitance of vbp and of vbc of the whole array (256 gates and the wire estimate) at
* that bias, each from a 1 V ac source on the line at 1 MHz, the other line and cs ports held.
.include spice/dac_unit.sp
.include spice/dac_array.sp

Vavdd avdd 0 {vdd}
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xa avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
V1 cs1 0 0.5
V2 cs2 0 0.5
V3 cs3 0 0.5
V4 cs4 0 0.5
V5 cs5 0 0.5
V6 cs6 0 0.5
V7 cs7 0 0.5
V8 cs8 0 0.5
V9 cs9 0 0.5
V10 cs10 0 0.5
V11 cs11 0 0.5
V12 cs12 0 0.5
V13 cs13 0 0.5
V14 cs14 0 0.5
V15 cs15 0 0.5
V16 cs16 0 0.5
V17 cs17 0 0.5
V18 cs18 0 0.5
V19 cs19 0 0.5
V20 cs20 0 0.5

.control
op
repeat 10
  let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
  let vd1 = @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (itot / 256 - 23.53u) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xa.xu_r00_c00.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
if abs(itot / 256 / 23.53u - 1) > 1e-4
  echo "Error: the bias did not converge to 256 x 23.53 uA"
end
if abs(v(avdd) - v(xa.xu_r00_c00.s2) - @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the bias did not converge to Vsd1 = Vdsat1 + 50 mV"
end
let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
let unit = 23.53u
print v(vbp) v(vbc) itot
let n1 = i(V1) / unit
let n2 = i(V2) / unit
let n3 = i(V3) / unit
let n4 = i(V4) / unit
let n5 = i(V5) / unit
let n6 = i(V6) / unit
let n7 = i(V7) / unit
let n8 = i(V8) / unit
let n9 = i(V9) / unit
let n10 = i(V10) / unit
let n11 = i(V11) / unit
let n12 = i(V12) / unit
let n13 = i(V13) / unit
let n14 = i(V14) / unit
let n15 = i(V15) / unit
let n16 = i(V16) / unit
let n17 = i(V17) / unit
let n18 = i(V18) / unit
let n19 = i(V19) / unit
let n20 = i(V20) / unit
echo "slot currents in units of 23.53 uA (cs1..cs15 = 16, cs16..cs19 = 1, 2, 4, 8, cs20 = 1):"
print n1 n2 n3 n4 n5 n6 n7 n8 n9 n10
print n11 n12 n13 n14 n15 n16 n17 n18 n19 n20
let bad = abs(n1 - 16) + abs(n2 - 16) + abs(n3 - 16) + abs(n4 - 16) + abs(n5 - 16) + abs(n6 - 16) + abs(n7 - 16) + abs(n8 - 16) + abs(n9 - 16) + abs(n10 - 16) + abs(n11 - 16) + abs(n12 - 16) + abs(n13 - 16) + abs(n14 - 16) + abs(n15 - 16) + abs(n16 - 1) + abs(n17 - 2) + abs(n18 - 4) + abs(n19 - 8) + abs(n20 - 1)
if bad > 0.01
  echo "Error: slot currents differ from the map (16 x 15, 1, 2, 4, 8, 1)"
end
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
