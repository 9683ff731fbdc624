* startup check: the startup bench's settling arithmetic on waveforms of known answer
* i(vmp) = a x D x (1 - exp(-(t - tvr)/tau)) after a 1 ns step of height D at tvr (1 kohm onto 1 nF, read
* through 1 Mohm: a = 0.999001, tau = 0.999001 us), plus a constant 1 uA in vmn. The operating point
* (up = 1, D = 1) is 1.999001 uA. The band's lower edge 0.99 x 1.999001 uA is crossed at
* tvr + 0.5 ns + tau ln(a D / (a D - 0.979011)): D 1 -> tvr + 3.9081 us, D 1.005 (ends at 1.0025 of the
* operating point) -> tvr + 3.6903 us, D 0.99 (ends at 0.995) -> tvr + 4.5900 us. D 1.04002 ends 2% high,
* D 0.95998 2% low: no figure. Leaving vmn out would give tau ln(100) = 4.60 us; with vmn's sign swapped
* the current would end at 0 and no figure would print. A run of 20 us: D 1 at tvr 13.2 us enters the
* band at 17.108 us, 2.89 us before the end (no figure); at tvr 13.0 us at 16.908 us, 3.09 us before the
* end (its figure). A run of 12.9 us is under 3 us past the 10 us limit: no figure; the late case
* stopped at 4.5 us, before its reading at 4.9 us: no figure.
* Each case runs orders 1 to 3 (or the late case alone) through copies of the bench's sections, which
* the marks enclose: keep them equal.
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
let st3 = -1
let rt1 = 0
let rt2 = 0
let rt3 = 0
let worst = 0
let iabs = -1
let k = 1
let kmax = 3
let c = 1
let d1 = 1
let d2 = 1
let d3 = 1
let t1 = 1e-9
let t2 = 1e-9
let t3 = 1e-9
let tstop = 20e-6
alterparam up = 1
reset
op
let iref = i(vmp) + i(vmn)
let iop_ua = iref * 1e6
echo "check: operating point $&iop_ua uA (expect 1.999001)"
alterparam up = 0
while c le 13
  let k = 1
  let kmax = 3
  let t1 = 1e-9
  let t2 = 1e-9
  let t3 = 1e-9
  let tstop = 20e-6
  if c eq 1
    echo "case 1: expect settle_us 3.9091 (order 1: D 1), settle_drvdd_last_us and settle_avdd_last_us 3.6913 (D 1.005), final_op_ratio 1.0000, worst order 1"
    let d1 = 1
    let d2 = 1.005
    let d3 = 1.005
  end
  if c eq 2
    echo "case 2: expect late_settle_us 3.9081 (D 1 from 5 us, counted from there), vref_absent_ma 0.001"
    let k = 4
    let kmax = 4
    let d1 = 1
  end
  if c eq 3
    echo "case 3: expect no figure (orders 1 and 3 end 2% high, order 2 2% low)"
    let d1 = 1.04002
    let d2 = 0.95998
    let d3 = 1.04002
  end
  if c eq 4
    echo "case 4: expect settle_us 3.9091 (order 2: D 1), settle_drvdd_first_us and settle_avdd_last_us 3.6913, worst order 2"
    let d1 = 1.005
    let d2 = 1
    let d3 = 1.005
  end
  if c eq 5
    echo "case 5: expect settle_us 3.9091 (order 3: D 1), settle_drvdd_first_us and settle_drvdd_last_us 3.6913, worst order 3"
    let d1 = 1.005
    let d2 = 1.005
    let d3 = 1
  end
  if c eq 6
    echo "case 6: expect settle_us 4.5910 (order 1: D 0.99, ends 0.5% low), 3.9091, 3.6913, final_op_ratio 0.9950, worst order 1"
    let d1 = 0.99
    let d2 = 1
    let d3 = 1.005
  end
  if c eq 7
    echo "case 7: expect settle_us 4.5910 (order 3: D 0.99), 3.6913, 3.9091, final_op_ratio 0.9950, worst order 3"
    let d1 = 1.005
    let d2 = 1
    let d3 = 0.99
  end
  if c eq 8
    echo "case 8: expect settle_us 4.5910 (order 2: D 0.99), 3.9091, 3.6913, final_op_ratio 0.9950, worst order 2"
    let d1 = 1
    let d2 = 0.99
    let d3 = 1.005
  end
  if c eq 9
    echo "case 9: expect settle_drvdd_first_us and settle_avdd_last_us 3.9091 (order 2 ends 2% high): no settle_us, worst order 2"
    let d1 = 1
    let d2 = 1.04002
    let d3 = 1
  end
  if c eq 10
    echo "case 10: expect settle_drvdd_first_us and settle_drvdd_last_us 3.9091 (order 3 ends 2% high): no settle_us, worst order 3"
    let d1 = 1
    let d2 = 1
    let d3 = 1.04002
  end
  if c eq 11
    echo "case 11: expect no figure for order 1 (enters at 17.108 us of 20), settle_drvdd_last_us 16.908, settle_avdd_last_us 3.9091: no settle_us, worst order 1"
    let d1 = 1
    let d2 = 1
    let d3 = 1
    let t1 = 13.2e-6
    let t2 = 13.0e-6
  end
  if c eq 12
    echo "case 12: expect no figure (runs of 12.9 us)"
    let d1 = 1
    let d2 = 1
    let d3 = 1
    let tstop = 12.9e-6
  end
  if c eq 13
    echo "case 13: expect no figure (the late case's run stops at 4.5 us, before vref comes)"
    let k = 4
    let kmax = 4
    let d1 = 1
    let tstop = 4.5e-6
  end
  while k le kmax
    let tz = 0
    set label = "order $&k"
    alterparam tvr = $&t1
    alterparam drv = $&d1
    if k eq 2
      alterparam tvr = $&t2
      alterparam drv = $&d2
    end
    if k eq 3
      alterparam tvr = $&t3
      alterparam drv = $&d3
    end
    if k eq 4
      let tz = 5e-6
      alterparam tvr = 5u
    end
    reset
    tran 5n $&tstop 0 20n uic
    let itot = i(vmp) + i(vmn)
* ---- copy of benches/startup.sp from here
  let tt = time
  let n = length(itot)
  let ts = -1
  let ratio = itot[n-1] / iref
  let err = abs(itot / iref - 1) - 0.01
  let out = err gt 0
  let span = (tt[n-1] - tz) / 1e-6
  let held = out * (tt ge (tt[n-1] - 3e-6))
  if span lt 12.999
    echo "startup: $label: the run ends $&span us from its start, under 3 us past the 10 us limit: no figure"
  else
    if vecmax(held) gt 0
      echo "startup: $label: the current is outside 1% of the operating point's within the last 3 us: no figure"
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
  end
  if k eq 3
    let st3 = ts
    let rt3 = ratio
    if ts ge 0
      echo "settle_avdd_last_us = $&ts"
    end
    let worst = 1
    let sw = st1
    let rw = rt1
    if sw ge 0
      if st2 lt 0
        let worst = 2
      end
      if st2 gt sw
        let worst = 2
      end
    end
    if worst eq 2
      let sw = st2
      let rw = rt2
    end
    if sw ge 0
      if st3 lt 0
        let worst = 3
      end
      if st3 gt sw
        let worst = 3
      end
    end
    if worst eq 3
      let sw = st3
      let rw = rt3
    end
    if st1 lt 0
      echo "startup: drvdd before dvdd gave no figure: settle_us not printed"
    end
    if st2 lt 0
      echo "startup: drvdd after dvdd gave no figure: settle_us not printed"
    end
    if st3 lt 0
      echo "startup: avdd after dvdd and drvdd gave no figure: settle_us not printed"
    end
    if st1 ge 0
      if st2 ge 0
        if st3 ge 0
          echo "settle_us = $&sw"
          echo "final_op_ratio = $&rw"
        end
      end
    end
    echo "startup: the worst order is $&worst (1 drvdd before dvdd, 2 drvdd after dvdd, 3 avdd last)"
  end
* ---- to here
* ---- copy of benches/startup.sp from here
  if k eq 4
    if tt[n-1] lt 4.9e-6
      echo "startup: $label: the run ends before 4.9 us: no reading with vref absent"
    else
      let idx = vector(n)
      let j = vecmax((tt lt 4.9e-6) * idx) + 1
      let i0 = vecmax((tt lt 3.9e-6) * idx) + 1
      let iabs = itot[j] * 1e3
      let dabs = (itot[j] - itot[i0]) * 1e3
      echo "vref_absent_ma = $&iabs"
      echo "startup: with vref absent the current moved $&dabs mA from 3.9 to 4.9 us"
    end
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
