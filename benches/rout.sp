* rout: output resistance of one unit cell with its switch on, output at 150 mV, bias loop closed
.include spice/dac_unit.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone; the switch
* gates sit on dvdd and dvss here (drvdd and drvss in dac_top, at dvdd's level)
.include benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN (vdrv and vbp one net, as in dac_top), ONE UNIT, ITS SWITCH ON TO outp
xbias avdd avss vref vbp vbp vbc dac_bias
xu avdd vbp vbc cs dac_unit
xsw cs dvss dvdd outp outn dac_switch wt=1
vout outp 0 dc 0.15 ac 1
rln outn 0 25

* MEASUREMENT: small signal at 1 Hz, where the loop's gain is its dc gain; i(vout) is the unit's current into outp,
* which falls as outp rises, so -Re(i(vout)) for 1 V on vout is the output conductance
.control
save vout#branch
op
let i_unit_ua = i(vout) * 1e6
echo "rout: unit current into outp $&i_unit_ua uA"
ac lin 1 1 1
let y = -real(i(vout))
if y > 0
  let rout_mohm = 1 / y / 1e6
  echo "rout_mohm = $&rout_mohm"
else
  echo "rout: the output conductance is not positive: rout_mohm not measured"
end
.endc
.end
