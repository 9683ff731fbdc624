* loop: phase margin of the full-scale current loop (Tian probe between vdrv and vbp), full array load
* The bias chain (dac_bias) drives the whole array at mid code 128: segments 0..7 (slots cs3, cs4,
* cs5, cs2, cs6, cs12, cs13, cs7 as dac_top wires them) to outp, the rest and the spare to outn,
* the switch gates held by the package-fed digital supply. Supplies through the package model:
* 0.5 ohm + 1 nH in avdd and in dvdd (grounds on the chip grid), 2 nF + 0.2 ohm decoupling across each pair at the pins. vref
* 0.5 V through 1 kohm. Outputs: 25 ohm per side to the board ground.
* The probe: vprobe (0 V) opens the loop between the op-amp output vdrv and the gate line vbp;
* iprobe draws current out of vbp. Two ac runs (voltage, then current injection) give the loop
* gain T = 1 / (2 (i1 v2 - v1 i2) + v1 + i2) - 1, with v = v(vdrv) and i = i(vprobe) (Tian),
* positive for negative feedback. Figures: ugf_mhz (first 0 dB crossing), pm_deg (180 + phase
* there), gm_db (-|T| in dB where the phase first reaches -180 deg after the crossing; printed
* only if the sweep reaches it). A figure that is not found is not printed (the row then fails);
* nor is any figure when the loop gain's phase at 10 Hz is not within +-90 deg (positive feedback).
* sizing/design/bias_tian_check.sp runs the same arithmetic on a loop of known gain.
.include spice/dac_unit.sp
.include spice/dac_array.sp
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

* ---- bias chain, probe, array at mid code
xbias avdd avss vref vdrv vbp vbc dac_bias
vprobe vdrv vbp dc 0 ac 0
iprobe vbp 0 dc 0 ac 0
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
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
