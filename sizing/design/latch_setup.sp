* dac_latch setup and hold time: the data edge swept against clk falling by bisection
.include spice/dac_latch.sp
.include spice/dac_switch.sp
.include sg13g2_stdcell.spice
.param sup={dvdd}
.param te=8.5n
.param osr=0.6n osf=0.6n ohr=0.6n ohf=0.6n posr=0.6n posf=0.6n pohr=0.6n pohf=0.6n
vdd dvdd 0 {sup}
vdb dvdb 0 {sup}
vss dvss 0 0
vout outp 0 0.1
voun outn 0 0.1
* CLOCK: 200 MHz; launching edges (clk falling) at about 3.5 ns, the previous state, and 8.5 ns, the edge under test
vck ck_src 0 pulse(0 {sup} 1n 50p 50p 2.45n 5n)
Xckb clk ck_src dvdb dvss sg13g2_buf_4
vrst rst_src 0 pwl(0 0 1.95n 0 2.0n {sup})
Xrb1 rst_b rst_src dvdb dvss sg13g2_inv_1
Xrb2 rst_n rst_b dvdb dvss sg13g2_inv_1
* SLICE: d through a decoder output cell
.subckt slice ds clk rst_n outp outn dvdd dvss dvdb
Xdrv d ds dvdb dvss sg13g2_buf_1
XL d clk rst_n gp gn dvdd dvss dvdd dvss dac_latch wt=1
XS cs gp gn outp outn dac_switch wt=1
Ics dvdd cs 23.53u
.ends
* DATA: setup, d moves osr (osf) before the edge; hold, d moves at 5.5 ns and returns ohr (ohf)
* after it; p..: the same under the push-out rule; rr, rf: the references, 2.2 ns before
vsr dsr 0 pwl(0 0 {te-osr-25p} 0 {te-osr+25p} {sup})
vsf dsf 0 pwl(0 {sup} {te-osf-25p} {sup} {te-osf+25p} 0)
vhr dhr 0 pwl(0 {sup} 5.475n {sup} 5.525n 0 {te+ohr-25p} 0 {te+ohr+25p} {sup})
vhf dhf 0 pwl(0 0 5.475n 0 5.525n {sup} {te+ohf-25p} {sup} {te+ohf+25p} 0)
vpsr dpsr 0 pwl(0 0 {te-posr-25p} 0 {te-posr+25p} {sup})
vpsf dpsf 0 pwl(0 {sup} {te-posf-25p} {sup} {te-posf+25p} 0)
vphr dphr 0 pwl(0 {sup} 5.475n {sup} 5.525n 0 {te+pohr-25p} 0 {te+pohr+25p} {sup})
vphf dphf 0 pwl(0 0 5.475n 0 5.525n {sup} {te+pohf-25p} {sup} {te+pohf+25p} 0)
vrr drr 0 pwl(0 0 {te-2.225n} 0 {te-2.175n} {sup})
vrf drf 0 pwl(0 {sup} {te-2.225n} {sup} {te-2.175n} 0)
Xsr dsr clk rst_n outp outn dvdd dvss dvdb slice
Xsf dsf clk rst_n outp outn dvdd dvss dvdb slice
Xhr dhr clk rst_n outp outn dvdd dvss dvdb slice
Xhf dhf clk rst_n outp outn dvdd dvss dvdb slice
Xpsr dpsr clk rst_n outp outn dvdd dvss dvdb slice
Xpsf dpsf clk rst_n outp outn dvdd dvss dvdb slice
Xphr dphr clk rst_n outp outn dvdd dvss dvdb slice
Xphf dphf clk rst_n outp outn dvdd dvss dvdb slice
Xrr drr clk rst_n outp outn dvdd dvss dvdb slice
Xrf drf clk rst_n outp outn dvdd dvss dvdb slice
.save v(clk) v(dvdd) v(xsr.d) v(xsr.gp) v(xsr.gn) v(xsf.d) v(xsf.gp) v(xsf.gn) v(xhr.d) v(xhr.gp) v(xhr.gn)
+ v(xhf.d) v(xhf.gp) v(xhf.gn) v(xpsr.d) v(xpsr.gp) v(xpsr.gn) v(xpsf.d) v(xpsf.gp) v(xpsf.gn)
+ v(xphr.d) v(xphr.gp) v(xphr.gn) v(xphf.d) v(xphf.gp) v(xphf.gn) v(xrr.gp) v(xrr.gn) v(xrf.gp) v(xrf.gn)
.option method=gear reltol=1e-4
.control
* BISECTION: pass ends start at 0.6 ns, fail ends at -0.3 ns
let p_sr = 0.6e-9
let p_sf = 0.6e-9
let p_hr = 0.6e-9
let p_hf = 0.6e-9
let p_psr = 0.6e-9
let p_psf = 0.6e-9
let p_phr = 0.6e-9
let p_phf = 0.6e-9
let f_sr = -0.3e-9
let f_sf = -0.3e-9
let f_hr = -0.3e-9
let f_hf = -0.3e-9
let f_psr = -0.3e-9
let f_psf = -0.3e-9
let f_phr = -0.3e-9
let f_phf = -0.3e-9
let run = 0
while run < 9
  if run < 8
    let m_sr = (p_sr + f_sr) / 2
    let m_sf = (p_sf + f_sf) / 2
    let m_hr = (p_hr + f_hr) / 2
    let m_hf = (p_hf + f_hf) / 2
    let m_psr = (p_psr + f_psr) / 2
    let m_psf = (p_psf + f_psf) / 2
    let m_phr = (p_phr + f_phr) / 2
    let m_phf = (p_phf + f_phf) / 2
  else
    * one step past each passing end, so that the last run does not sit within the solver's
    * noise of the boundary
    let m_sr = 2 * p_sr - f_sr
    let m_sf = 2 * p_sf - f_sf
    let m_hr = 2 * p_hr - f_hr
    let m_hf = 2 * p_hf - f_hf
    let m_psr = 2 * p_psr - f_psr
    let m_psf = 2 * p_psf - f_psf
    let m_phr = 2 * p_phr - f_phr
    let m_phf = 2 * p_phf - f_phf
  end
  alterparam osr = $&m_sr
  alterparam osf = $&m_sf
  alterparam ohr = $&m_hr
  alterparam ohf = $&m_hf
  alterparam posr = $&m_psr
  alterparam posf = $&m_psf
  alterparam pohr = $&m_phr
  alterparam pohf = $&m_phf
  reset
  tran 1p 11.2n 0 20p
  let vdd = v(dvdd)[0]
  let half = vdd / 2
  meas tran tck when v(clk)=$&half fall=2
  * STATES AT 11 ns, when the decoder next moves: 1 = gp low and gn high, 0 = gp high and gn low,
  * each within 10% of its rail; setup takes the new state, hold keeps the state of 5.5 ns
  meas tran sr_gp find v(xsr.gp) at=11n
  meas tran sr_gn find v(xsr.gn) at=11n
  meas tran sf_gp find v(xsf.gp) at=11n
  meas tran sf_gn find v(xsf.gn) at=11n
  meas tran hr_gp find v(xhr.gp) at=11n
  meas tran hr_gn find v(xhr.gn) at=11n
  meas tran hf_gp find v(xhf.gp) at=11n
  meas tran hf_gn find v(xhf.gn) at=11n
  meas tran psr_gp find v(xpsr.gp) at=11n
  meas tran psr_gn find v(xpsr.gn) at=11n
  meas tran psf_gp find v(xpsf.gp) at=11n
  meas tran psf_gn find v(xpsf.gn) at=11n
  meas tran phr_gp find v(xphr.gp) at=11n
  meas tran phr_gn find v(xphr.gn) at=11n
  meas tran phf_gp find v(xphf.gp) at=11n
  meas tran phf_gn find v(xphf.gn) at=11n
  let ok_sr = (sr_gp lt 0.1*vdd) and (sr_gn gt 0.9*vdd)
  let ok_sf = (sf_gp gt 0.9*vdd) and (sf_gn lt 0.1*vdd)
  let ok_hr = (hr_gp gt 0.9*vdd) and (hr_gn lt 0.1*vdd)
  let ok_hf = (hf_gp lt 0.1*vdd) and (hf_gn gt 0.9*vdd)
  let ok_psr = (psr_gp lt 0.1*vdd) and (psr_gn gt 0.9*vdd)
  let ok_psf = (psf_gp gt 0.9*vdd) and (psf_gn lt 0.1*vdd)
  let ok_phr = (phr_gp gt 0.9*vdd) and (phr_gn lt 0.1*vdd)
  let ok_phf = (phf_gp lt 0.1*vdd) and (phf_gn gt 0.9*vdd)
  * PUSH-OUT: the gp/gn crossing at most 10% later than the reference's of the same direction; a
  * crossing is measured only where the latch took its state (so that it exists)
  meas tran x_rr when v(xrr.gp)=v(xrr.gn) from=8.4n to=11n
  meas tran x_rf when v(xrf.gp)=v(xrf.gn) from=8.4n to=11n
  let d_rr = x_rr - tck
  let d_rf = x_rf - tck
  if ok_psr
    meas tran x_psr when v(xpsr.gp)=v(xpsr.gn) from=8.4n to=11n
    let ok_psr = (x_psr - tck) le (1.1 * d_rr)
  end
  if ok_psf
    meas tran x_psf when v(xpsf.gp)=v(xpsf.gn) from=8.4n to=11n
    let ok_psf = (x_psf - tck) le (1.1 * d_rf)
  end
  if ok_phr
    meas tran x_phr when v(xphr.gp)=v(xphr.gn) from=8.4n to=11n
    let ok_phr = (x_phr - tck) le (1.1 * d_rf)
  end
  if ok_phf
    meas tran x_phf when v(xphf.gp)=v(xphf.gn) from=8.4n to=11n
    let ok_phf = (x_phf - tck) le (1.1 * d_rr)
  end
  if run < 8
    if ok_sr
      let p_sr = m_sr
    else
      let f_sr = m_sr
    end
    if ok_sf
      let p_sf = m_sf
    else
      let f_sf = m_sf
    end
    if ok_hr
      let p_hr = m_hr
    else
      let f_hr = m_hr
    end
    if ok_hf
      let p_hf = m_hf
    else
      let f_hf = m_hf
    end
    if ok_psr
      let p_psr = m_psr
    else
      let f_psr = m_psr
    end
    if ok_psf
      let p_psf = m_psf
    else
      let f_psf = m_psf
    end
    if ok_phr
      let p_phr = m_phr
    else
      let f_phr = m_phr
    end
    if ok_phf
      let p_phf = m_phf
    else
      let f_phf = m_phf
    end
    echo run $&run: pass sr $&ok_sr sf $&ok_sf hr $&ok_hr hf $&ok_hf psr $&ok_psr psf $&ok_psf phr $&ok_phr phf $&ok_phf
    destroy all
  end
  let run = run + 1
end
* LAST RUN, ONE STEP PAST THE PASSING ENDS: the data edges at the latch pins
echo last run: pass sr $&ok_sr sf $&ok_sf hr $&ok_hr hf $&ok_hf psr $&ok_psr psf $&ok_psf phr $&ok_phr phf $&ok_phf
let final_wrong = 8 - ok_sr - ok_sf - ok_hr - ok_hf - ok_psr - ok_psf - ok_phr - ok_phf
* a fail end never moved was never simulated: the boundary may lie outside the bracket
let unbracketed = (f_sr eq -0.3e-9) + (f_sf eq -0.3e-9) + (f_hr eq -0.3e-9) + (f_hf eq -0.3e-9)
let unbracketed = unbracketed + (f_psr eq -0.3e-9) + (f_psf eq -0.3e-9) + (f_phr eq -0.3e-9) + (f_phf eq -0.3e-9)
meas tran t_sr when v(xsr.d)=$&half cross=1 from=7n
meas tran t_sf when v(xsf.d)=$&half cross=1 from=7n
meas tran t_hr when v(xhr.d)=$&half cross=1 from=7n
meas tran t_hf when v(xhf.d)=$&half cross=1 from=7n
meas tran t_psr when v(xpsr.d)=$&half cross=1 from=7n
meas tran t_psf when v(xpsf.d)=$&half cross=1 from=7n
meas tran t_phr when v(xphr.d)=$&half cross=1 from=7n
meas tran t_phf when v(xphf.d)=$&half cross=1 from=7n
* TIMES at the latch pins, 50%: setup = clk - d, hold = d - clk
let setup_rise_capture_ps = (tck - t_sr) * 1e12
let setup_fall_capture_ps = (tck - t_sf) * 1e12
let hold_rise_capture_ps = (t_hr - tck) * 1e12
let hold_fall_capture_ps = (t_hf - tck) * 1e12
let setup_rise_ps = (tck - t_psr) * 1e12
let setup_fall_ps = (tck - t_psf) * 1e12
let hold_rise_ps = (t_phr - tck) * 1e12
let hold_fall_ps = (t_phf - tck) * 1e12
let ref_rise_ps = d_rr * 1e12
let ref_fall_ps = d_rf * 1e12
let setup_ps = setup_rise_ps
if setup_fall_ps > setup_ps
  let setup_ps = setup_fall_ps
end
let hold_ps = hold_rise_ps
if hold_fall_ps > hold_ps
  let hold_ps = hold_fall_ps
end
let step_ps = (p_sr - f_sr) * 1e12
echo bisection step = $&step_ps ps
echo fail ends, s: sr $&f_sr sf $&f_sf hr $&f_hr hf $&f_hf psr $&f_psr psf $&f_psf phr $&f_phr phf $&f_phf
echo ref_rise_ps = $&ref_rise_ps
echo ref_fall_ps = $&ref_fall_ps
echo setup_rise_capture_ps = $&setup_rise_capture_ps
echo setup_fall_capture_ps = $&setup_fall_capture_ps
echo hold_rise_capture_ps = $&hold_rise_capture_ps
echo hold_fall_capture_ps = $&hold_fall_capture_ps
echo setup_rise_ps = $&setup_rise_ps
echo setup_fall_ps = $&setup_fall_ps
echo hold_rise_ps = $&hold_rise_ps
echo hold_fall_ps = $&hold_fall_ps
echo setup_ps = $&setup_ps
echo hold_ps = $&hold_ps
echo final_wrong = $&final_wrong
echo unbracketed = $&unbracketed
.endc
.end
