* loop: phase margin of the full-scale current loop (Tian probe between vdrv and vbp), full array load
.include spice/dac_unit.sp
.include spice/dac_array.sp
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

* BIAS CHAIN, TIAN PROBE, ARRAY AT MID CODE 128
* vprobe (0 V) opens the loop between the op-amp output vdrv and the gate line vbp; iprobe injects at vbp
xbias avdd avss vref vdrv vbp vbc dac_bias
vprobe vdrv vbp dc 0 ac 0
iprobe vbp 0 dc 0 ac 0
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
* segments 0..7 (dac_top's slots) to outp, the rest and the spare to outn
xs3 cs3 dvss dvdd outp outn dac_switch wt=16
xs4 cs4 dvss dvdd outp outn dac_switch wt=16
xs5 cs5 dvss dvdd outp outn dac_switch wt=16
xs2 cs2 dvss dvdd outp outn dac_switch wt=16
xs6 cs6 dvss dvdd outp outn dac_switch wt=16
xs12 cs12 dvss dvdd outp outn dac_switch wt=16
xs13 cs13 dvss dvdd outp outn dac_switch wt=16
xs7 cs7 dvss dvdd outp outn dac_switch wt=16
xs1 cs1 dvdd dvss outp outn dac_switch wt=16
xs8 cs8 dvdd dvss outp outn dac_switch wt=16
xs11 cs11 dvdd dvss outp outn dac_switch wt=16
xs14 cs14 dvdd dvss outp outn dac_switch wt=16
xs9 cs9 dvdd dvss outp outn dac_switch wt=16
xs15 cs15 dvdd dvss outp outn dac_switch wt=16
xs10 cs10 dvdd dvss outp outn dac_switch wt=16
xs16 cs16 dvdd dvss outp outn dac_switch wt=1
xs17 cs17 dvdd dvss outp outn dac_switch wt=2
xs18 cs18 dvdd dvss outp outn dac_switch wt=4
xs19 cs19 dvdd dvss outp outn dac_switch wt=8
xs20 cs20 dvdd dvss outp outn dac_switch wt=1
rlp outp 0 25
rln outn 0 25

* MEASUREMENT: voltage, then current injection; the loop gain tl is positive for negative feedback
* sizing/design/bias_tian_check.sp runs a copy of this arithmetic on loops of known gain: keep the two equal
.control
save vdrv vbp vprobe#branch
op
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10 1g
set pv = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
set pc = $curplot
let v1 = {$pv}.v(vdrv)
let i1 = {$pv}.i(vprobe)
let v2 = {$pc}.v(vdrv)
let i2 = {$pc}.i(vprobe)
let tl = 1/(2*(i1*v2 - v1*i2) + v1 + i2) - 1
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let ff = real({$pc}.frequency)
let n = length(tdb)
let k = 1
let ku = -1
let ugf = -1
let pm = 0
let gmar = 0
let k180 = -1
while k < n
  if ku < 0
    if tdb[k] < 0
      if tdb[k-1] >= 0
        let ku = k
        let fr = tdb[k-1] / (tdb[k-1] - tdb[k])
        let ugf = exp(ln(ff[k-1]) + fr*(ln(ff[k]) - ln(ff[k-1])))
        let pm = 180 + tph[k-1] + fr*(tph[k] - tph[k-1])
      end
    end
  else
    if k180 < 0
      if tph[k] <= -180
        let k180 = k
        let fr = (tph[k-1] + 180) / (tph[k-1] - tph[k])
        let gmar = -(tdb[k-1] + fr*(tdb[k] - tdb[k-1]))
      end
    end
  end
  let k = k + 1
end
let tdc = tdb[0]
let ph0 = tph[0]
echo "loop: dc loop gain $&tdc dB, phase $&ph0 deg at 10 Hz"
let neg = 0
if ph0 < 90
  if ph0 > -90
    let neg = 1
  end
end
if neg < 1
  echo "loop: the loop gain at 10 Hz is not negative feedback: no figure measured"
else
  if ku > 0
    let ugf_mhz = ugf / 1e6
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_deg = $&pm"
  else
    echo "loop: no 0 dB crossing in 10 Hz .. 1 GHz: ugf_mhz and pm_deg not measured"
  end
  if k180 > 0
    echo "gm_db = $&gmar"
  else
    echo "loop: the phase does not reach -180 deg below 1 GHz: gm_db not measured"
  end
end
.endc
.end
