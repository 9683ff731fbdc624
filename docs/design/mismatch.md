# Mismatch of the array with its bias chain (make mismatch)

`make mismatch` runs the array bench (`benches/array.sp`: dac_array with dac_bias and the 20
switches, one operating point, every slot into outp through its own ammeter, package model on
both supply pairs) with the kit's mismatch models at 30 fixed seeds, at tt_1p20V_27C and at
ss_1p08V_0C (`signoff sim signoff/dac_array.toml array -j 2 --samples 30 --corner NAME`), then
`python3 -m measure.spread` on the 30 runs: mean, sigma (n - 1) and mean +- 3 sigma of the
static DNL and INL (endpoint LSB, measure/array.py) and the full scale (255 units into outp).
It is outside make check: 4 min 43 s on 2 cores for both corners.

## Run of this round (extracted array, schematic bias chain and switches)

dac_array from its layout (`signoff/dac_array.toml`, `layout` key, parasitics c: the runs say
"Extracted netlists"); bias chain with eight reference replicas and the L 4 um op-amp mirror
load (docs/design/bias.md).

| corner | figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | dnl_lsb | 0.0661 | 0.0212 | 0.0024 | 0.130 | 0.0264 | 0.116 |
| tt_1p20V_27C | inl_lsb | 0.0813 | 0.0258 | 0.0039 | 0.159 | 0.0354 | 0.140 |
| tt_1p20V_27C | fullscale_ma | 5.992 | 0.0236 | **5.921** | **6.063** | 5.948 | 6.036 |
| ss_1p08V_0C | dnl_lsb | 0.0710 | 0.0228 | 0.0026 | 0.139 | 0.0282 | 0.125 |
| ss_1p08V_0C | inl_lsb | 0.0871 | 0.0279 | 0.0034 | 0.171 | 0.0380 | 0.151 |
| ss_1p08V_0C | fullscale_ma | 5.471 | 0.0219 | 5.406 | 5.537 | 5.430 | 5.513 |

Full scale at tt, 3 sigma: 5.921 to 6.063 mA, inside the fullscale_tt window of 5.88 to 6.12 mA
(2%) with 41 uA (0.7%) to spare on the low side. At ss 0 C the corner window (5.1 to 6.9 mA)
holds. DNL, 3 sigma 0.13 to 0.14 LSB against the array_dnl limit of 0.5 LSB; the worst of the 60
samples is 0.125 LSB.

## First run (schematic array, four replicas, L 2 um mirror load)

Before the layout existed and before the bias change below (`layout = ""`: "met on the
schematic"):

| corner | figure | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|
| tt_1p20V_27C | dnl_lsb | 0.0620 | 0.0186 | 0.0064 | 0.118 |
| tt_1p20V_27C | inl_lsb | 0.0806 | 0.0206 | 0.0189 | 0.142 |
| tt_1p20V_27C | fullscale_ma | 5.994 | 0.0331 | **5.894** | **6.093** |
| ss_1p08V_0C | dnl_lsb | 0.0672 | 0.0193 | 0.0095 | 0.125 |
| ss_1p08V_0C | inl_lsb | 0.0886 | 0.0267 | 0.0086 | 0.169 |
| ss_1p08V_0C | fullscale_ma | 5.473 | 0.0302 | 5.382 | 5.563 |

Full scale at tt was inside the window by 14 uA (0.24%) at 3 sigma. Its sigma, 0.55%, is the
op-amp's input offset (input pair 13 um2, mirror load 1.8 um2: ~1.9 mV, 0.39% of vref, an
estimate from the kit's coefficients) with the four replicas against the array's mean (0.6% /
sqrt(4) = 0.3%). Eight replicas (0.21%) and a mirror load four times the area (L 4 um) took the
sigma to 0.39% in the run above. The two runs differ in the array's netlist as well (schematic,
then extracted), which does not enter the full scale's spread: the array's own mean over 256
units moves it by 0.6% / 16 = 0.04%.

## Spread of vbc (the cascode bias)

sigma of vbc over the same 30 seeds (the bench prints vbc_v): 2.02 mV at tt, 1.91 mV at ss 0 C,
against 1.49 mV from the kit's coefficients for XMD, XMP and the NMOS mirror alone; vbc also
follows the loop's own spread. M1 sits 57 mV over Vdsat at ss 0 C nominal (bias_op.sp), so
3 sigma of vbc leaves it 51 mV.
