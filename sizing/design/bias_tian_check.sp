* Tian probe check: the loop bench's arithmetic on loops of known gain
* Case 1: T = 100 / ((1 + s/w1)(1 + s/w2)(1 + s/w3)), poles at 1 kHz, 200 kHz and 2 MHz, negative
* feedback: crossover 90.934 kHz, phase margin 63.58 deg, gain margin 26.90 dB (from the transfer
* function, numerically). Case 2: the same loop with a DC gain of 0.5: no 0 dB crossing, so no
* ugf_mhz or pm_deg may be printed. Case 3: case 1 with the sign swapped (positive feedback): no
* figure may be printed.
* The control arithmetic between the marks is a copy of the loop bench's (there v = v(vdrv), here
* v = v(c)): keep the two equal.
.param a0=100 sg=-1
ga 0 a b 0 {a0/100k}
ra a 0 100k
ca a 0 {1/(2*3.14159265*1e3*100k)}
eb c1 0 a 0 {sg}
rb c1 c2 1k
cb c2 0 {1/(2*3.14159265*200e3*1k)}
e3 c3 0 c2 0 1
r3 c3 c 1k
c3 c 0 {1/(2*3.14159265*2e6*1k)}
* driving side c, loaded side b: the probe between them
vprobe c b dc 0 ac 0
iprobe b 0 dc 0 ac 0
cl b 0 1f
.control
echo "case 1: expect ugf_mhz 0.090934, pm_deg 63.58, gm_db 26.90"
* ---- copy of benches/loop.sp from here
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10 1g
set pv = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
set pc = $curplot
let v1 = {$pv}.v(c)
let i1 = {$pv}.i(vprobe)
let v2 = {$pc}.v(c)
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
* ---- to here
echo "case 2: expect no ugf_mhz and no pm_deg"
alterparam a0 = 0.5
reset
* ---- copy of benches/loop.sp from here
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10 1g
set pv = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
set pc = $curplot
let v1 = {$pv}.v(c)
let i1 = {$pv}.i(vprobe)
let v2 = {$pc}.v(c)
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
* ---- to here
echo "case 3: expect no figure"
alterparam a0 = 100
alterparam sg = 1
reset
* ---- copy of benches/loop.sp from here
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 10 1g
set pv = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10 1g
set pc = $curplot
let v1 = {$pv}.v(c)
let i1 = {$pv}.i(vprobe)
let v2 = {$pc}.v(c)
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
* ---- to here
.endc
.end
