* startup check: the startup bench's settling arithmetic on waveforms of known answer
* i(vmp) = 0.999 uA x (1 - exp(-(t - tvr)/tau)) after a step at tvr (1 V through 1 kohm onto
* 1 nF, read through 1 Mohm: tau = 0.999 us), plus a constant 1 uA in vmn. Final 1.999 uA; within
* 1% of it after tvr + tau ln(0.999 / (0.01 x 1.999)) = tvr + 3.9075 us. Leaving vmn out would
* give tau ln(100) = 4.60 us, a sign error on vmn tau ln(0.999 / (0.01 x 0.001)) = 11.5 us.
* Case 1: step at 1 ns: expect settle_us 3.9085. Case 2: step at 5 us, counted from 5 us: expect
* late_settle_us 3.9075. Case 3: the same with the drive still rising 5% over the last 7 us: no
* figure.
* The control arithmetic between the marks is a copy of the startup bench's: keep them equal.
.param tvr=1n drift=0
vs s 0 pwl(0 0 {tvr} 0 {tvr+1n} 1)
vd d s pwl(0 0 18u 0 25u {drift})
r1 d x 1k
c1 x 0 1n
vmp x y 0
r2 y 0 1meg
vc 0 z 1
rc z w 1meg
vmn 0 w 0
.control
echo "case 1: expect settle_us 3.9085"
tran 5n 20u 0 20n
* ---- copy of benches/startup.sp from here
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
* ---- to here
echo "case 2: expect late_settle_us 3.9075"
alterparam tvr = 5u
reset
tran 5n 25u 0 20n
* ---- copy of benches/startup.sp from here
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
* ---- to here
echo "case 3: expect no figure"
alterparam drift = 0.05
reset
tran 5n 25u 0 20n
* ---- copy of benches/startup.sp from here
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
* ---- to here
.endc
.end
