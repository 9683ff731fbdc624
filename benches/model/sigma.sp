model_sigma: 256 separate dac_unit instances at the array's full-scale bias, one operating point
* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone; the switch
* gates sit on dvdd and dvss here
.include $ROOT/benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN: vbp from the closed current loop, vbc from the cascode bias, as in dac_top
.include $ROOT/spice/dac_bias.sp
.nodeset v(vbp)={vdd-0.53} v(vbc)={vdd-0.74} v(xbias.fb)=0.5
xbias avdd avss vref vbp vbp vbc dac_bias

* UNITS: xu1..xu256, each drain through its own ammeter vm1..vm256 onto cs (units.inc, from model/bench.py)
.include units.inc

* ONE SWITCH OF 256 UNITS ON TO outp: the current density, and so cs, of every slot's switch at full scale
xsw cs dvss dvdd outp outn dac_switch wt=256
rlp outp 0 25
rln outn 0 25

* MEASUREMENT: every branch current of the operating point, read by model/bench.py
.control
set num_threads=1
op
set filetype=ascii
write sigma.raw
.endc
.end
