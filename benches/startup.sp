* startup: the bias chain, the array and the 19 latches with their switches from a supply ramp, every node at 0 (uic), in both power-up orders
.include spice/dac_unit.sp
.include spice/dac_array.sp
.include spice/dac_switch.sp
.include spice/dac_latch.sp
.include spice/dac_slice.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
.include spice/dac_decap.sp
.include benches/supplies.inc

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone. Each
* ramps from 0 in 1 us; avdd with the first pair, the second pair from 1 us. up = 1 holds every
* source at its final value from t = 0 (the operating point).
.param up=0 tdv=1u tdr=0 tvr=0 trel=3u
vsa sa 0 pwl(0 {up*vdd} 1u {vdd})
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

* SYSTEM: rst_n from a 50 ohm source on the board, low through the ramps and released at trel
* (1 us after the last supply is up); the clock stopped low at its 50 ohm source
vrst rst_src 0 pwl(0 0 {trel} 0 {trel+50p} {dvdd})
rrst rst_src rst_n 50
rclk clk 0 50

* CLOCK AND RESET BUFFERS, as in dac_top
xbclk0 clki clk dvdd dvss sg13g2_buf_2
xbclk clkb clki dvdd dvss sg13g2_buf_16
xbrst rstb rst_n dvdd dvss sg13g2_buf_2
xcwclk clkb dvss cparasitic c=60f
xcwrst rstb dvss cparasitic c=60f
* the decoder's outputs in reset: low from a cell on dvdd
xdlo dlo dvss dvdd dvss sg13g2_buf_2

* SLICES on dac_top's slots: 15 segments of weight 16, the binary bits, the spare to outn
xsl_seg0 dlo clkb rstb cs3 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg1 dlo clkb rstb cs4 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg2 dlo clkb rstb cs5 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg3 dlo clkb rstb cs2 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg4 dlo clkb rstb cs6 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg5 dlo clkb rstb cs12 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg6 dlo clkb rstb cs13 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg7 dlo clkb rstb cs7 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg8 dlo clkb rstb cs1 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg9 dlo clkb rstb cs8 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg10 dlo clkb rstb cs11 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg11 dlo clkb rstb cs14 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg12 dlo clkb rstb cs9 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg13 dlo clkb rstb cs15 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_seg14 dlo clkb rstb cs10 outp outn dvdd dvss drvdd drvss dac_slice wt=16
xsl_bin0 dlo clkb rstb cs16 outp outn dvdd dvss drvdd drvss dac_slice wt=1
xsl_bin1 dlo clkb rstb cs17 outp outn dvdd dvss drvdd drvss dac_slice wt=2
xsl_bin2 dlo clkb rstb cs18 outp outn dvdd dvss drvdd drvss dac_slice wt=4
xsl_bin3 dlo clkb rstb cs19 outp outn dvdd dvss drvdd drvss dac_slice wt=8
xs_spare cs20 dvdd dvss outp outn dac_switch wt=1

* ARRAY AND CURRENT LOOP (vdrv and vbp one net, as in dac_top)
xarr avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ dac_array
xbias avdd avss vref vbp vbp vbc dac_bias

* OUTPUT WIRING, GROUND TIE AND DECOUPLING, as in dac_top
xcwop outp avss cparasitic c=150f
xcwon outn avss cparasitic c=150f
xrgt drvss avss avss rppd w=20u l=0.5u b=0
xdc avdd avss dvdd dvss drvdd drvss dac_decap

* AMMETERS AND LOADS
vmp outp outpr 0
vmn outn outnr 0
rlp outpr 0 25
rln outnr 0 25

* MEASUREMENT: the total array current (outp + outn) against the same circuit's operating point
* (supplies up, vref present, in reset). Cases 1 and 2: vref with the supplies, drvdd before dvdd
* and after; settle_us is the worse. Case 3: vref from 5 us in the worse order, counted from there.
* 5 ns maximum step: 1 ns moved settle_us by 0.3 and 3.5 ns of its 2.24 and 1.89 us at tt, at 4 x the time per us.
.option method=gear klu
.control
save vmp#branch vmn#branch xbias.fb vref
* results live in the constant plot: reset removes the analyses' plots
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
let offs = 1
let k = 1
alterparam up = 1
reset
op
let iref = i(vmp) + i(vmn)
let offs = v(xbias.fb) - v(vref)
let iop_ma = iref * 1e3
let offs_mv = offs * 1e3
echo "startup: operating point: outp + outn $&iop_ma mA, fb - vref $&offs_mv mV"
if abs(offs) gt 5e-3
  echo "startup: the operating point's loop is off its set point: no figure"
  quit
end
echo "op_ma = $&iop_ma"
* the same with vref absent: where the current goes, however slowly
alterparam vr = 0
reset
op
let iabs_dc = (i(vmp) + i(vmn)) * 1e3
let fb_mv = v(xbias.fb) * 1e3
echo "vref_absent_dc_ma = $&iabs_dc"
echo "startup: operating point with vref absent: fb $&fb_mv mV"
alterparam vr = 0.5
while k le 3
  let tz = 0
  if k eq 1
    set label = "drvdd before dvdd"
    alterparam up = 0
    alterparam tdv = 1u
    alterparam tdr = 0
  end
  if k eq 2
    set label = "drvdd after dvdd"
    alterparam tdv = 0
    alterparam tdr = 1u
  end
  if k eq 3
    set label = "vref from 5 us"
    let tz = 5e-6
    alterparam tvr = 5u
    if worse eq 1
      alterparam tdv = 1u
      alterparam tdr = 0
    end
  end
  reset
  if k eq 3
    tran 10n 12u 0 5n uic
  else
    tran 10n 10u 0 5n uic
  end
  let itot = i(vmp) + i(vmn)
* SETTLING (sizing/design/bias_startup_check.sp runs a copy of this and of the next two sections: keep them equal)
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
* ORDERS AND THE WORSE: a missing figure is the worse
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
* VREF LATE: the current with vref absent just before it comes, the settling counted from its start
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
  let k = k + 1
end
.endc
.end
