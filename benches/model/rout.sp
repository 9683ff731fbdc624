model_rout: one unit and its switch on, output at 150 mV, bias loop closed: Rout and the avdd drop's effect
* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone
.include $ROOT/benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN
.include $ROOT/spice/dac_bias.sp
.nodeset v(vbp)={vdd-0.53} v(vbc)={vdd-0.74} v(xbias.fb)=0.5
xbias avdd avss vref vbp vbp vbc dac_bias

* ONE UNIT, ITS SWITCH ON TO outp; vdrop is the avdd drop between the bias taps and this unit
vdrop avdd avddu 0
xu avddu vbp vbc cs dac_unit
xsw cs dvss dvdd outp outn dac_switch wt=1
vout outp 0 dc 0.15 ac 1
rln outn 0 25

* MEASUREMENT: Rout at 1 Hz, where the loop's gain is its dc gain (as benches/rout.sp); the unit's
* current at 0 and 1 mV of drop
.control
set num_threads=1
save vout#branch
op
let i_unit_ua = i(vout) * 1e6
echo "i_unit_ua = $&i_unit_ua"
set i_unit = "$&i_unit_ua"
ac lin 1 1 1
let gout_ns = -real(i(vout)) * 1e9
echo "gout_ns = $&gout_ns"
alter vdrop dc = 1m
op
let drop_pct_per_mv = 100 * ($i_unit - i(vout) * 1e6) / $i_unit
echo "drop_pct_per_mv = $&drop_pct_per_mv"
.endc
.end
