* startup: the bias chain and the array from a supply ramp, every node at 0 (uic)
* dac_bias (vdrv and vbp joined as in dac_top) and the whole array at mid code 128 (segments 0..7
* to outp, the rest and the spare to outn). avdd and dvdd ramp from 0 to {vdd}, {dvdd} in 1 us
* through the package model (0.5 ohm + 1 nH, 2 nF + 0.2 ohm at the pins); vref 0.5 V through
* 1 kohm. Case 1: vref ramps with the supplies (0 to 0.5 V in 1 us). Case 2: vref stays at 0
* until 5 us (avdd long up), then ramps in 1 us.
* The figure is judged on the total array current i(vmp) + i(vmn) (outp + outn): settle_us is
* the time after which it stays within 1% of its final value; late_settle_us is the same for
* case 2, counted from the start of vref's ramp (5 us). The final value is the mean of the last
* 2 us of the run (18 us after the ramp it waits for); if the current moves by more than 0.2%
* there, no figure is printed (the row then fails). The search walks back from the end to the
* last point outside the band and interpolates the crossing.
* sizing/design/bias_startup_check.sp runs the same arithmetic on waveforms of known answer.
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* ---- supplies: avdd and dvdd through the package; avss and dvss on the chip's ground grid
* (the board ground, as in benches/harness.inc)
vsa sa 0 pwl(0 0 1u {vdd})
rpa sa sa1 0.5
lpa sa1 avdd 1n
vsas avss 0 0
rda avdd da1 0.2
cda da1 avss 2n
vsd sd 0 pwl(0 0 1u {dvdd})
rpd sd sd1 0.5
lpd sd1 dvdd 1n
vsds dvss 0 0
rdd dvdd dd1 0.2
cdd dd1 dvss 2n

* ---- reference: case 1 ramps with the supplies (tvr ~ 0); case 2 starts at tvr = 5 us
.param tvr=1n
vrs vrs 0 pwl(0 0 {tvr} 0 {tvr+1u} 0.5)
rrs vrs vref 1k

* ---- bias chain (vdrv and vbp one net, as in dac_top), array at mid code
xbias avdd avss vref vbp vbp vbc dac_bias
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
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25


.control
save vmp#branch vmn#branch vbp vbc vref
* ---- case 1
tran 5n 20u 0 20n uic
let itot = i(vmp) + i(vmn)
let tt = time
let n = length(itot)
let tend = tt[n-1]
let k2 = n - 1
while tt[k2] > tend - 2e-6
  let k2 = k2 - 1
end
let tail = itot[k2,n-1]
let fin = mean(tail)
let dev = vecmax(abs(tail / fin - 1))
let err = abs(itot / fin - 1) - 0.01
let k = n - 1
while k > 0
  if err[k] > 0
    break
  end
  let k = k - 1
end
let fin_ma = fin * 1e3
echo "startup: case 1: final array current $&fin_ma mA (256 units), spread over the last 2 us $&dev"
if dev > 0.002
  echo "startup: case 1: the current still moves in the last 2 us: settle_us not measured"
else
  if err[k] > 0
    let fr = err[k] / (err[k] - err[k+1])
    let ts = tt[k] + fr * (tt[k+1] - tt[k])
    let settle_us = (ts - 0) / 1e-6
    echo "settle_us = $&settle_us"
  else
    echo "startup: case 1: the current never left the band: settle_us not measured"
  end
end
let j = 0
* ---- case 2: vref late
alterparam tvr = 5u
reset
tran 5n 25u 0 20n uic
let tt = time
let itot = i(vmp) + i(vmn)
let j = 0
while tt[j] < 4.9e-6
  let j = j + 1
end
let iabs_ma = itot[j] * 1e3
echo "startup: array current with vref absent (4.9 us) $&iabs_ma mA"
let itot = i(vmp) + i(vmn)
let tt = time
let n = length(itot)
let tend = tt[n-1]
let k2 = n - 1
while tt[k2] > tend - 2e-6
  let k2 = k2 - 1
end
let tail = itot[k2,n-1]
let fin = mean(tail)
let dev = vecmax(abs(tail / fin - 1))
let err = abs(itot / fin - 1) - 0.01
let k = n - 1
while k > 0
  if err[k] > 0
    break
  end
  let k = k - 1
end
let fin_ma = fin * 1e3
echo "startup: case 2: final array current $&fin_ma mA (256 units), spread over the last 2 us $&dev"
if dev > 0.002
  echo "startup: case 2: the current still moves in the last 2 us: late_settle_us not measured"
else
  if err[k] > 0
    let fr = err[k] / (err[k] - err[k+1])
    let ts = tt[k] + fr * (tt[k+1] - tt[k])
    let late_settle_us = (ts - 5e-6) / 1e-6
    echo "late_settle_us = $&late_settle_us"
  else
    echo "startup: case 2: the current never left the band: late_settle_us not measured"
  end
end
.endc
.end
