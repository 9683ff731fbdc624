* array_sigma: sigma(I)/I of the unit from one run of the 256 dac_unit instances of dac_array
* Run: python3 sizing/sim.py sizing/design/array_sigma.sp --corner ss_1p08V_0C --seed 1
*      python3 sizing/sim.py sizing/design/array_sigma.sp --corner tt_1p20V_27C --seed 1
* With --seed the kit's mismatch sections are loaded (per device: Vt, current factor, W, L), so
* each of the 256 instances draws its own sample. Bias as in array_slots.sp: every cs port at
* 0.5 V, vbp set so the 256 units' mean is 23.53 uA, vbc so that unit (0, 0) sits at Vsd1 =
* Vdsat1 + 50 mV. Each unit's current is M1's drain current; prints mean, sigma/mean (target
* <= 0.7%), the extremes in sigma, and the sum check against the port currents.
.include spice/dac_unit.sp
.include spice/dac_array.sp

Vavdd avdd 0 {vdd}
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xa avdd vbp vbc cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20 dac_array
V1 cs1 0 0.5
V2 cs2 0 0.5
V3 cs3 0 0.5
V4 cs4 0 0.5
V5 cs5 0 0.5
V6 cs6 0 0.5
V7 cs7 0 0.5
V8 cs8 0 0.5
V9 cs9 0 0.5
V10 cs10 0 0.5
V11 cs11 0 0.5
V12 cs12 0 0.5
V13 cs13 0 0.5
V14 cs14 0 0.5
V15 cs15 0 0.5
V16 cs16 0 0.5
V17 cs17 0 0.5
V18 cs18 0 0.5
V19 cs19 0 0.5
V20 cs20 0 0.5

.control
op
repeat 10
  let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
  let vd1 = @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (itot / 256 - 23.53u) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xa.xu_r00_c00.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
if abs(itot / 256 / 23.53u - 1) > 1e-4
  echo "Error: the bias did not converge to 256 x 23.53 uA"
end
if abs(v(avdd) - v(xa.xu_r00_c00.s2) - @n.xa.xu_r00_c00.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the bias did not converge to Vsd1 = Vdsat1 + 50 mV"
end
let itot = i(V1) + i(V2) + i(V3) + i(V4) + i(V5) + i(V6) + i(V7) + i(V8) + i(V9) + i(V10) + i(V11) + i(V12) + i(V13) + i(V14) + i(V15) + i(V16) + i(V17) + i(V18) + i(V19) + i(V20)
let unit = 23.53u
let n = 0
let s1 = 0
let s2 = 0
let imin = 1
let imax = 0
foreach r 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let iu = @n.xa.xu_r{$r}_c{$c}.xm1.nsg13_lv_pmos[ids]
    let iu = abs(iu)
    let n = n + 1
    let s1 = s1 + iu
    let s2 = s2 + iu * iu
    if iu < imin
      let imin = iu
    end
    if iu > imax
      let imax = iu
    end
  end
end
let mean = s1 / n
let sigma_pct = 100 * sqrt(abs((s2 / n - mean * mean) * n / (n - 1))) / mean
let low_sigmas = (imin - mean) / (sigma_pct / 100 * mean)
let high_sigmas = (imax - mean) / (sigma_pct / 100 * mean)
let sum_err_pct = 100 * (s1 - itot) / itot
echo "unit current over the 256 instances (sigma target <= 0.7%):"
print n mean sigma_pct low_sigmas high_sigmas sum_err_pct
if sigma_pct < 0.05
  echo "Error: no mismatch in this run (give sim.py --seed N)"
end
if n < 256
  echo "Error: fewer than 256 units read"
end
.endc
.end
