* array: static DNL of the current-source array with its bias chain and switches, one operating point
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone
* (benches/supplies.inc); the switch gates sit on dvdd and dvss here (drvdd and drvss in dac_top)
.include benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN AND ARRAY
* a starting guess for the operating point (the bias_op.sp levels): without it the first Newton
* attempt runs away at some seeds and gmin stepping takes minutes (docs/notes/array-bench-op.md)
.nodeset v(vbp)={vdd-0.53} v(vbc)={vdd-0.74} v(xbias.fb)=0.5
xbias avdd avss vref vbp vbp vbc dac_bias
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array

* SWITCHES AT FULL SCALE: gate to outp at dvss (on), to outn at dvdd (off); the spare the other way round, as dac_top holds it
xs1 cs1 dvss dvdd p1 outn dac_switch wt=16
xs2 cs2 dvss dvdd p2 outn dac_switch wt=16
xs3 cs3 dvss dvdd p3 outn dac_switch wt=16
xs4 cs4 dvss dvdd p4 outn dac_switch wt=16
xs5 cs5 dvss dvdd p5 outn dac_switch wt=16
xs6 cs6 dvss dvdd p6 outn dac_switch wt=16
xs7 cs7 dvss dvdd p7 outn dac_switch wt=16
xs8 cs8 dvss dvdd p8 outn dac_switch wt=16
xs9 cs9 dvss dvdd p9 outn dac_switch wt=16
xs10 cs10 dvss dvdd p10 outn dac_switch wt=16
xs11 cs11 dvss dvdd p11 outn dac_switch wt=16
xs12 cs12 dvss dvdd p12 outn dac_switch wt=16
xs13 cs13 dvss dvdd p13 outn dac_switch wt=16
xs14 cs14 dvss dvdd p14 outn dac_switch wt=16
xs15 cs15 dvss dvdd p15 outn dac_switch wt=16
xs16 cs16 dvss dvdd p16 outn dac_switch wt=1
xs17 cs17 dvss dvdd p17 outn dac_switch wt=2
xs18 cs18 dvss dvdd p18 outn dac_switch wt=4
xs19 cs19 dvss dvdd p19 outn dac_switch wt=8
xs20 cs20 dvdd dvss outp n20 dac_switch wt=1

* AMMETERS AND LOADS: one ammeter a switch, 25 ohm per side to the board ground
vm_cs1 p1 outp 0
vm_cs2 p2 outp 0
vm_cs3 p3 outp 0
vm_cs4 p4 outp 0
vm_cs5 p5 outp 0
vm_cs6 p6 outp 0
vm_cs7 p7 outp 0
vm_cs8 p8 outp 0
vm_cs9 p9 outp 0
vm_cs10 p10 outp 0
vm_cs11 p11 outp 0
vm_cs12 p12 outp 0
vm_cs13 p13 outp 0
vm_cs14 p14 outp 0
vm_cs15 p15 outp 0
vm_cs16 p16 outp 0
vm_cs17 p17 outp 0
vm_cs18 p18 outp 0
vm_cs19 p19 outp 0
vm_cs20 n20 outn 0
rlp outp 0 25
rln outn 0 25

* MEASUREMENT: measure/array.py combines the slot currents in dac_top's switching order with dac_array's slot weights
.control
op
set wr_vecnames
set wr_singlescale
wrdata array.dat i(vm_cs1) i(vm_cs2) i(vm_cs3) i(vm_cs4) i(vm_cs5) i(vm_cs6) i(vm_cs7) i(vm_cs8) i(vm_cs9) i(vm_cs10) i(vm_cs11) i(vm_cs12) i(vm_cs13) i(vm_cs14) i(vm_cs15) i(vm_cs16) i(vm_cs17) i(vm_cs18) i(vm_cs19) i(vm_cs20)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
print vbp_v vbc_v
.endc
.end
