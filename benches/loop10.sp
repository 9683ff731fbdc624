* loop10: phase margin of the 10-bit's full-scale current loop (Tian probe between vdrv and vbp), array load at mid code
.include spice/dac10_unit.sp
.include spice/dac10_switch.sp
.include spice/dac10_opamp.sp
.include spice/dac10_ref.sp
.include spice/dac10_casbias.sp
.include spice/dac10_bias.sp

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone
.include benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN AND TIAN PROBE
* vprobe (0 V) opens the loop between the op-amp output vdrv and the gate line vbp; iprobe injects at vbp
xbias avdd avss vref vdrv vbp vbc dac10_bias
vprobe vdrv vbp dc 0 ac 0
iprobe vbp 0 dc 0 ac 0

* ARRAY AT MID CODE 512 (segments 0..15 to outp; segments 16..30, the five bits and the spare to outn):
* its 1024 units as two copies of dac10_unit with m, their gates, cascodes and switches at their own bias;
* without mismatch the units are equal, so m copies load vbp and vbc as the 1024 instances of an array
* netlist do (its wiring is not in it)
xuon avdd vbp vbc cson dac10_unit m=512
xuoff avdd vbp vbc csoff dac10_unit m=512
xson cson dvss dvdd outp outn dac10_switch wt=512
xsoff csoff dvdd dvss outp outn dac10_switch wt=512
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
