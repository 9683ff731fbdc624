* output noise estimate: bias chain, array and switches at full scale (code 255), .noise of outp - outn
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
vavdd avdd 0 {vdd}
vavss avss 0 0
vrefs vrs 0 dc 0.5 ac 1
rref vrs vref 1k
xbias avdd avss vref vbp vbp vbc dac_bias
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
* CODE 255: slots cs1..cs19 to outp, the spare cs20 to outn
vhi hi 0 {vdd}
xs1 cs1 0 hi outp outn dac_switch wt=16
xs2 cs2 0 hi outp outn dac_switch wt=16
xs3 cs3 0 hi outp outn dac_switch wt=16
xs4 cs4 0 hi outp outn dac_switch wt=16
xs5 cs5 0 hi outp outn dac_switch wt=16
xs6 cs6 0 hi outp outn dac_switch wt=16
xs7 cs7 0 hi outp outn dac_switch wt=16
xs8 cs8 0 hi outp outn dac_switch wt=16
xs9 cs9 0 hi outp outn dac_switch wt=16
xs10 cs10 0 hi outp outn dac_switch wt=16
xs11 cs11 0 hi outp outn dac_switch wt=16
xs12 cs12 0 hi outp outn dac_switch wt=16
xs13 cs13 0 hi outp outn dac_switch wt=16
xs14 cs14 0 hi outp outn dac_switch wt=16
xs15 cs15 0 hi outp outn dac_switch wt=16
xs16 cs16 0 hi outp outn dac_switch wt=1
xs17 cs17 0 hi outp outn dac_switch wt=2
xs18 cs18 0 hi outp outn dac_switch wt=4
xs19 cs19 0 hi outp outn dac_switch wt=8
xs20 cs20 hi 0 outp outn dac_switch wt=1
* LOADS: 25 ohm per side
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25

* NOISE: estimate only (ngspice has no periodic noise analysis; the clocked parts are left out)
.control
noise v(outp,outn) vrefs dec 20 1k 100meg
let lsb_v = 2 * 25 * 6e-3 / 255
let vn_uv = onoise_total * 1e6
let vn_lsb = onoise_total / lsb_v
print vn_uv vn_lsb
setplot noise1
* points at 1 MHz and 10 MHz: 20 a decade from 1 kHz
let nd_1meg_nv = onoise_spectrum[60] * 1e9
let nd_10meg_nv = onoise_spectrum[80] * 1e9
print frequency[60] nd_1meg_nv frequency[80] nd_10meg_nv
.endc
.end
