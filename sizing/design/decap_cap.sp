* decap_cap: capacitance and leakage of one dac_decap bulk capacitor, and of each pair's bulk with its damping resistor
* Run: python3 sizing/sim.py sizing/design/decap_cap.sp --corner tt_1p20V_27C   (and the other corners)
* One tile of the bulk, sg13_lv_pmos of 10 fingers of 10 x 1 um, wired as in spice/dac_decap.sp
* (drain, source and nwell on the supply side, gate on ground) at the corner's supply, quasi-static,
* with a 1 V ac source in series: the
* imaginary part of its current at 1 MHz reads the capacitance, its dc current the leakage. Then
* dac_decap itself: the impedance of avdd/avss and of drvdd/drvss across 1 MHz to 1 GHz (at 1 GHz the
* damping resistor and the bulk's channel), and each pair's leakage.
.include spice/dac_decap.sp
Vs top 0 dc {vdd} ac 1
XMc top 0 top top sg13_lv_pmos w=100u l=1u ng=10 m=1
Va av 0 dc {vdd} ac 0
Vd dv 0 dc {dvdd} ac 0
Vr rv 0 dc {dvdd} ac 0
Xdc av 0 dv 0 rv 0 dac_decap
.control
op
let leak_na = -i(Vs) * 1e9
let a_leak_ua = -i(Va) * 1e6
let r_leak_ua = -i(Vr) * 1e6
echo "unit_leak_na = $&leak_na"
echo "avdd_leak_ua = $&a_leak_ua"
echo "drvdd_leak_ua = $&r_leak_ua"
ac lin 1 1meg 1meg
let c_unit = -imag(i(Vs)) / (2 * pi * 1e6)
let c_fF_um2 = c_unit / 100 * 1e15
let c_unit_pf = c_unit * 1e12
echo "unit_pf = $&c_unit_pf"
echo "unit_ff_per_um2 = $&c_fF_um2"
alter Vs ac = 0
alter Va ac = 1
ac dec 1 1meg 1g
let za = abs(1 / i(Va))
print frequency za
let ca_pf = -imag(i(Va))[0] / (2 * pi * 1e6) * 1e12
echo "avdd_pf = $&ca_pf"
alter Va ac = 0
alter Vr ac = 1
ac dec 1 1meg 1g
let zr = abs(1 / i(Vr))
print frequency zr
let cr_pf = -imag(i(Vr))[0] / (2 * pi * 1e6) * 1e12
echo "drvdd_pf = $&cr_pf"
.endc
.end
