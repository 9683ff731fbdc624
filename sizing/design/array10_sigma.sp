* array10_sigma: sigma(I)/I of dac10_unit from one run of 1024 separate instances
* Run: python3 sizing/sim.py sizing/design/array10_sigma.sp --corner ss_1p08V_0C --seed 1
*      python3 sizing/sim.py sizing/design/array10_sigma.sp --corner tt_1p20V_27C --seed 1
* array_sigma.sp's method on the 10-bit's unit: with --seed the kit's mismatch sections are loaded
* (per device: Vt, current factor, W, L), so each instance draws its own sample. The 1024 instances
* sit in groups of four, five levels deep (xa.x<a>.x<b>.x<c>.x<d>.x<e>), every drain at 0.5 V
* (about the switch Vsg); vbp set so the 1024 units' mean is 5.865 uA, vbc so that the first unit
* sits at Vsd1 = Vdsat1 + 50 mV. Each unit's current is its M1's drain current; prints mean,
* sigma/mean (limit 1.0%), the extremes in sigma, and the sum check against the drain source.
.include spice/dac10_unit.sp

* GROUPS OF FOUR
.subckt u4 avdd vbp vbc d
X0 avdd vbp vbc d dac10_unit
X1 avdd vbp vbc d dac10_unit
X2 avdd vbp vbc d dac10_unit
X3 avdd vbp vbc d dac10_unit
.ends u4
.subckt u16 avdd vbp vbc d
X0 avdd vbp vbc d u4
X1 avdd vbp vbc d u4
X2 avdd vbp vbc d u4
X3 avdd vbp vbc d u4
.ends u16
.subckt u64 avdd vbp vbc d
X0 avdd vbp vbc d u16
X1 avdd vbp vbc d u16
X2 avdd vbp vbc d u16
X3 avdd vbp vbc d u16
.ends u64
.subckt u256 avdd vbp vbc d
X0 avdd vbp vbc d u64
X1 avdd vbp vbc d u64
X2 avdd vbp vbc d u64
X3 avdd vbp vbc d u64
.ends u256
.subckt u1024 avdd vbp vbc d
X0 avdd vbp vbc d u256
X1 avdd vbp vbc d u256
X2 avdd vbp vbc d u256
X3 avdd vbp vbc d u256
.ends u1024

Vavdd avdd 0 {vdd}
Vvbp vbp 0 {vdd-0.6}
Vvbc vbc 0 {vdd-0.85}
Xa avdd vbp vbc cs u1024
Vcs cs 0 0.5

.control
op
repeat 10
  let vd1 = @n.xa.x0.x0.x0.x0.x0.xm1.nsg13_lv_pmos[vdss]
  let gm1 = @n.xa.x0.x0.x0.x0.x0.xm1.nsg13_lv_pmos[gm]
  let nvbp = v(vbp) + (i(Vcs) / 1024 - 5.8651u) / gm1
  let nvbc = v(vbc) + (v(avdd) - vd1 - 0.05) - v(xa.x0.x0.x0.x0.x0.s2)
  alter Vvbp dc = nvbp
  alter Vvbc dc = nvbc
  op
end
if abs(i(Vcs) / 1024 / 5.8651u - 1) > 1e-4
  echo "Error: the bias did not converge to 1024 x 5.865 uA"
end
if abs(v(avdd) - v(xa.x0.x0.x0.x0.x0.s2) - @n.xa.x0.x0.x0.x0.x0.xm1.nsg13_lv_pmos[vdss] - 0.05) > 1e-4
  echo "Error: the bias did not converge to Vsd1 = Vdsat1 + 50 mV"
end
let itot = i(Vcs)
let n = 0
let s1 = 0
let s2 = 0
let imin = 1
let imax = 0
foreach a 0 1 2 3
  foreach b 0 1 2 3
    foreach c 0 1 2 3
      foreach d 0 1 2 3
        foreach e 0 1 2 3
          let iu = abs(@n.xa.x{$a}.x{$b}.x{$c}.x{$d}.x{$e}.xm1.nsg13_lv_pmos[ids])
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
    end
  end
end
let mean = s1 / n
let sigma_pct = 100 * sqrt(abs((s2 / n - mean * mean) * n / (n - 1))) / mean
let low_sigmas = (imin - mean) / (sigma_pct / 100 * mean)
let high_sigmas = (imax - mean) / (sigma_pct / 100 * mean)
let sum_err_pct = 100 * (s1 - itot) / itot
echo "unit current over the 1024 instances (limit 1.0%):"
print n mean sigma_pct low_sigmas high_sigmas sum_err_pct
if sigma_pct < 0.05
  echo "Error: no mismatch in this run (give sim.py --seed N)"
end
if n < 1024
  echo "Error: fewer than 1024 units read"
end
.endc
.end
