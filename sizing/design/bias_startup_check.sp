* startup check: the startup bench's settling arithmetic on waveforms of known answer
* i(vmp) = a x D x (1 - exp(-(t - tvr)/tau)) after a 1 ns step of height D at tvr (1 kohm onto 1 nF, read
* through 1 Mohm: a = 0.999001, tau = 0.999001 us), plus a constant 1 uA in vmn. The operating point
* (up = 1, D = 1) is 1.999001 uA. The band's lower edge 0.99 x 1.999001 uA is crossed at
* tvr + 0.5 ns + tau ln(a D / (a D - 0.979011)): D 1 -> 3.9091 us, D 1.005 (ends at 1.0025 of the
* operating point) -> 3.6913 us, D 0.99 (ends at 0.995) -> 4.5910 us. D 1.04002 ends 2% high, D 0.95998
* 2% low: no figure. Leaving vmn out would give tau ln(100) = 4.60 us; with vmn's sign swapped
* the current would end at 0 and no figure would print.
* Each case runs order 1 then order 2 (or the late case alone) through copies of the bench's
* sections, which the marks enclose: keep them equal.
.param up=0 tvr=1n drv=1
vs s 0 pwl(0 {up} 1n {up+(1-up)*drv}) td={tvr}
r1 s x 1k
c1 x 0 1n
vmp x y 0
r2 y 0 1meg
vc 0 z 1
rc z w 1meg
vmn 0 w 0
.control
let iref = 0
let tz = 0
let ts = -1
let ratio = 0
let st1 = -1
let st2 = -1
let rt1 = 0
let rt2 = 0
let worse = 0
let iabs = -1
let k = 1
let kmax = 2
let c = 1
let d1 = 1
let d2 = 1
alterparam up = 1
reset
op
let iref = i(vmp) + i(vmn)
let iop_ua = iref * 1e6
echo "check: operating point $&iop_ua uA (expect 1.999001)"
alterparam up = 0
while c le 6
  let k = 1
  let kmax = 2
  if c eq 1
    echo "case 1: expect settle_us 3.9091 (order 1: D 1), settle_drvdd_last_us 3.6913 (D 1.005), final_op_ratio 1.0000, worse order 1"
    let d1 = 1
    let d2 = 1.005
  end
  if c eq 2
    echo "case 2: expect late_settle_us 3.9076 (D 1 from 5 us, counted from there), vref_absent_ma 0.001"
    let k = 3
    let kmax = 3
    let d1 = 1
  end
  if c eq 3
    echo "case 3: expect no figure (order 1 ends 2% high, order 2 2% low)"
    let d1 = 1.04002
    let d2 = 0.95998
  end
  if c eq 4
    echo "case 4: expect settle_us 3.9091 (order 2: D 1), settle_drvdd_first_us 3.6913 (D 1.005), final_op_ratio 1.0000, worse order 2"
    let d1 = 1.005
    let d2 = 1
  end
  if c eq 5
    echo "case 5: expect settle_us 4.5910 (order 1: D 0.99, ends 0.5% low), settle_drvdd_last_us 3.9091, final_op_ratio 0.9950, worse order 1"
    let d1 = 0.99
    let d2 = 1
  end
  if c eq 6
    echo "case 6: expect settle_drvdd_first_us 3.9091 alone (order 2 ends 2% high): no settle_us"
    let d1 = 1
    let d2 = 1.04002
  end
  while k le kmax
    let tz = 0
    set label = "order $&k"
    alterparam tvr = 1n
    alterparam drv = $&d1
    if k eq 2
      alterparam drv = $&d2
    end
    if k eq 3
      let tz = 5e-6
      alterparam tvr = 5u
    end
    reset
    tran 5n 20u 0 20n uic
    let itot = i(vmp) + i(vmn)
* ---- copy of benches/startup.sp from here
  let tt = time
  let n = length(itot)
  let ts = -1
  let ratio = itot[n-1] / iref
  let err = abs(itot / iref - 1) - 0.01
  let out = err gt 0
  if err[n-1] gt 0
    echo "startup: $label: the current ends at $&ratio of the operating point's, outside 1%: no figure"
  else
    if vecmax(out) eq 0
      echo "startup: $label: the current never left 1% of the operating point's: no figure"
    else
      let idx = vector(n)
      let kl = vecmax(out * idx)
      let fr = err[kl] / (err[kl] - err[kl+1])
      let ts = (tt[kl] + fr * (tt[kl+1] - tt[kl]) - tz) / 1e-6
    end
  end
  echo "startup: $label: final current / operating point's $&ratio"
* ---- to here
* ---- copy of benches/startup.sp from here
  if k eq 1
    let st1 = ts
    let rt1 = ratio
    if ts ge 0
      echo "settle_drvdd_first_us = $&ts"
    end
  end
  if k eq 2
    let st2 = ts
    let rt2 = ratio
    if ts ge 0
      echo "settle_drvdd_last_us = $&ts"
    end
    let worse = 2
    if st1 lt 0
      let worse = 1
    end
    if st2 ge 0
      if st1 gt st2
        let worse = 1
      end
    end
    if st1 lt 0
      echo "startup: drvdd before dvdd gave no figure: settle_us not printed"
    end
    if st2 lt 0
      echo "startup: drvdd after dvdd gave no figure: settle_us not printed"
    end
    if st1 ge 0
      if st2 ge 0
        let sw = st1
        let rw = rt1
        if worse eq 2
          let sw = st2
          let rw = rt2
        end
        echo "settle_us = $&sw"
        echo "final_op_ratio = $&rw"
      end
    end
    echo "startup: the worse order is $&worse (1 drvdd before dvdd, 2 after)"
  end
* ---- to here
* ---- copy of benches/startup.sp from here
  if k eq 3
    let idx = vector(n)
    let j = vecmax((tt lt 4.9e-6) * idx) + 1
    let i0 = vecmax((tt lt 3.9e-6) * idx) + 1
    let iabs = itot[j] * 1e3
    let dabs = (itot[j] - itot[i0]) * 1e3
    echo "vref_absent_ma = $&iabs"
    echo "startup: with vref absent the current moved $&dabs mA from 3.9 to 4.9 us"
    if ts ge 0
      echo "late_settle_us = $&ts"
    end
  end
* ---- to here
    let k = k + 1
  end
  let c = c + 1
end
.endc
.end
