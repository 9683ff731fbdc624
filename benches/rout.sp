* rout: output resistance of one unit cell with its switch on, output at 150 mV, bias loop closed
* The whole bias chain (dac_bias: op-amp loop on the reference replicas, dac_casbias) sets vbp and
* vbc (vdrv and vbp one net, as in dac_top) for ONE dac_unit, whose drain (cs) feeds a dac_switch
* wt=1 with gp low (on, to outp) and gn high (outn off, 25 ohm to the board ground). The bench holds outp at
* 150 mV with a source (vout); supplies through the package model (0.5 ohm + 1 nH, 2 nF + 0.2 ohm
* at the pins); vref 0.5 V through 1 kohm; the switch gates from the package-fed digital supply.
* rout_mohm = dV/dI at outp from a small-signal run at 1 Hz (loop closed: its gain there is its
* dc gain): -1 / Re(i(vout)) for 1 V on vout (i(vout) is the current the unit drives into outp,
* which falls as outp rises); the unit's dc current into outp is echoed as a note.
.include spice/dac_unit.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* ---- supplies: avdd and dvdd through the package; avss and dvss on the chip's ground grid
* (the board ground, as in benches/harness.inc)
vsa sa 0 {vdd}
rpa sa sa1 0.5
lpa sa1 avdd 1n
vsas avss 0 0
rda avdd da1 0.2
cda da1 avss 2n
vsd sd 0 {dvdd}
rpd sd sd1 0.5
lpd sd1 dvdd 1n
vsds dvss 0 0
rdd dvdd dd1 0.2
cdd dd1 dvss 2n

* ---- reference
vrs vrs 0 0.5
rrs vrs vref 1k

* ---- bias chain, one unit, its switch on
xbias avdd avss vref vbp vbp vbc dac_bias
xu avdd vbp vbc cs dac_unit
xsw cs dvss dvdd outp outn dac_switch wt=1
vout outp 0 dc 0.15 ac 1
rln outn 0 25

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
