* startup: the bias chain and the array from a supply ramp, every node at 0 (uic)
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp

* SUPPLIES: each pair through the package, decoupled across the pair at its pins; the switch
* gates sit on dvdd and dvss here (drvdd and drvss in dac_top, at dvdd's level)
.include benches/supplies.inc
vsa sa 0 pwl(0 0 1u {vdd})
xpa sa avdd avss supply_pair
vsd sd 0 pwl(0 0 1u {dvdd})
xpd sd dvdd dvss supply_pair

* REFERENCE: case 1 ramps with the supplies (tvr ~ 0); case 2 starts at tvr = 5 us
.param tvr=1n
vrs vrs 0 pwl(0 0 {tvr} 0 {tvr+1u} 0.5)
rrs vrs vref 1k

* BIAS CHAIN (vdrv and vbp one net, as in dac_top), ARRAY AT MID CODE 128
xbias avdd avss vref vbp vbp vbc dac_bias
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
* AMMETERS AND LOADS
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25


* MEASUREMENT: the total array current into 1% of its final value (the mean of the last 2 us)
* sizing/design/bias_startup_check.sp runs a copy of this arithmetic on waveforms of known answer: keep the two equal
.control
save vmp#branch vmn#branch vbp vbc vref
* CASE 1: vref with the supplies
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
* CASE 2: vref from 5 us, late_settle_us counted from there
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
