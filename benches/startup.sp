* startup: dac_top from a supply ramp with every node at 0 (uic), the decoder in reset and the clock stopped, in three power-up orders
.include spice/dac_top.sp
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp
.include benches/supplies.inc

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone. Each
* ramps from 0 in 1 us, the order's late pair from 1 us. up = 1 holds every source at its final
* value from t = 0 (the operating point).
.param up=0 tda=0 tdv=1u tdr=0 tvr=0 trel=3u
vsa sa 0 pwl(0 {up*vdd} 1u {vdd}) td={tda}
xpa sa avdd avss supply_pair
vsd sd 0 pwl(0 {up*dvdd} 1u {dvdd}) td={tdv}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap
vsr sr 0 pwl(0 {up*dvdd} 1u {dvdd}) td={tdr}
xpr sr drvdd drvss supply_pair

* REFERENCE: with the supplies (tvr = 0) or late (absent until tvr), 1 kohm source; vr = 0 is vref
* absent for good
.param vr=0.5
vrs vrs 0 pwl(0 {up*vr} 1u {vr}) td={tvr}
rrs vrs vref 1k

* SYSTEM: rst_n from a 50 ohm source, low through the ramps and released at trel (1 us after the
* last pair is up); the clock stopped low at its 50 ohm source; data and test pins held low
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+50p} {dvdd})
rrst rst_src rst_n 50
rclk clk 0 50
rd0 d0 0 50
rd1 d1 0 50
rd2 d2 0 50
rd3 d3 0 50
rd4 d4 0 50
rd5 d5 0 50
rd6 d6 0 50
rd7 d7 0 50
rte test_en 0 50
rti0 test_idx0 0 50
rti1 test_idx1 0 50
rti2 test_idx2 0 50
rti3 test_idx3 0 50
rti4 test_idx4 0 50

* MACRO
xdut avdd avss dvdd dvss drvdd drvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1
+ test_idx2 test_idx3 test_idx4 outp outn dac_top

* LOADS: ammeters (current into the load) and 25 ohm to the board ground
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25

* OPERATING POINT GUESS: the reset state's logic levels; without them KLU's operating point failed at
* ss 1.08 V 0 C after gmin and source stepping (SPARSE, or KLU with these, gave the same 5.502 mA)
.nodeset v(xdut.rstb)=0 v(xdut.clki)=0 v(xdut.clkb)=0
.nodeset v(xdut.seg0)=0 v(xdut.seg1)=0 v(xdut.seg2)=0 v(xdut.seg3)=0 v(xdut.seg4)=0 v(xdut.seg5)=0 v(xdut.seg6)=0
.nodeset v(xdut.seg7)=0 v(xdut.seg8)=0 v(xdut.seg9)=0 v(xdut.seg10)=0 v(xdut.seg11)=0 v(xdut.seg12)=0
.nodeset v(xdut.seg13)=0 v(xdut.seg14)=0 v(xdut.bin0)=0 v(xdut.bin1)=0 v(xdut.bin2)=0 v(xdut.bin3)=0
* the decoupling banks' nodes, whose one DC path is the damping resistor: without these the
* operating point at ss 1.08 V 0 C failed with a singular matrix at xdut.xdc.ava
.nodeset v(xdut.xdc.ava)={vdd} v(xdut.xdc.avb)={vdd} v(xdut.xdc.drva)={dvdd} v(xdut.xdc.drvb)={dvdd}

* MEASUREMENT: the total array current (outp + outn) against the same circuit's operating point
* (supplies up, vref present, in reset). Orders 1 to 3, vref with the supplies: drvdd before dvdd,
* drvdd after dvdd, avdd after both; settle_us is the worst. Order 4: vref from 5 us in the worst
* order, counted from there. Each runs 13 us from its start, 3 us past the 10 us limit, and has a
* figure only if the current stays in the band through its last 3 us.
* 20 ns maximum step, reltol 1e-4: against 5 ns (reltol 1e-4) and 10 ns (1e-3) at tt the figures moved by at
* most 6 ns; other steps stopped with 'timestep too small' as dvdd passed 0.5 V (docs/notes/startup-maxstep.md).
* charge tolerance under a logic node's charge: at 1e-14 the run at ss 1.08 V 100 C stopped as dvdd
* passed 0.45 V in the avdd-last order (docs/notes/supply-timestep-stop.md)
.option method=gear klu reltol=1e-4 chgtol=1e-15
.control
save vmp#branch vmn#branch xdut.xbias.fb vref
* results live in the constant plot: reset removes the analyses' plots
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
let offs = 1
let k = 1
alterparam up = 1
reset
op
let iref = i(vmp) + i(vmn)
let offs = v(xdut.xbias.fb) - v(vref)
let iop_ma = iref * 1e3
let offs_mv = offs * 1e3
echo "startup: operating point: outp + outn $&iop_ma mA, fb - vref $&offs_mv mV"
if abs(offs) gt 5e-3
  echo "startup: the operating point's loop is off its set point: no figure"
  quit
end
echo "op_ma = $&iop_ma"
* the same with vref absent: where the current goes, however slowly. vref's source is swept from the
* operating point down to 0 V, each point from the last: a fresh operating point at vref = 0 failed
* at ss 1.08 V 0 C, and with the latches as nodesets at tt (docs/notes/supply-timestep-stop.md)
dc vrs 0.5 0 -0.05
let iabs_dc = (i(vmp)[length(i(vmp)) - 1] + i(vmn)[length(i(vmn)) - 1]) * 1e3
let fb_mv = v(xdut.xbias.fb)[length(v(xdut.xbias.fb)) - 1] * 1e3
echo "vref_absent_dc_ma = $&iabs_dc"
echo "startup: operating point with vref absent: fb $&fb_mv mV"
alterparam vr = 0.5
alterparam up = 0
while k le 4
  let tz = 0
  let kord = k
  if k eq 4
    set label = "vref from 5 us"
    let tz = 5e-6
    alterparam tvr = 5u
    let kord = worst
  end
  if k eq 1
    set label = "drvdd before dvdd"
  end
  if k eq 2
    set label = "drvdd after dvdd"
  end
  if k eq 3
    set label = "avdd after dvdd and drvdd"
  end
  if kord eq 1
    alterparam tda = 0
    alterparam tdv = 1u
    alterparam tdr = 0
  end
  if kord eq 2
    alterparam tda = 0
    alterparam tdv = 0
    alterparam tdr = 1u
  end
  if kord eq 3
    alterparam tda = 1u
    alterparam tdv = 0
    alterparam tdr = 0
  end
  reset
  if k eq 4
    tran 10n 18u 0 20n uic
  else
    tran 10n 13u 0 20n uic
  end
  let itot = i(vmp) + i(vmn)
* SETTLING (tests/cases/startup_check.sp runs a copy of this and of the next two sections: keep them equal)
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
* ORDERS AND THE WORST: a missing figure is the worst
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
* VREF LATE: the current with vref absent just before it comes, the settling counted from its start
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
  let k = k + 1
end
.endc
.end
