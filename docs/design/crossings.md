# Corner crossings

The locked corners (signoff/dac.limits.toml) are typical, slow at 1.08 V hot and cold, and fast at
1.32 V cold, with the passives following the transistors. The specification asks, before the
corners count as closed, for each block's shortest bench once at the cases below, outside CI.
`make crossings` runs them from `sizing/crossings.toml` (a configuration that CI does not run:
it states the cases as its own corners and the specification's limits as its own rows, and lists
the same cells as signoff/dac.toml) with `signoff sim ... --corner CASE`, one run folder a case and
bench under build/crossings/, and `sizing/crossings.py` copies every figure into the tables below.
All runs are on the schematic (the cells of signoff/dac.toml; the array is spice/dac_array.sp),
as the "from" column says, which is signoff's values.csv.

## Cases

| case | process | avdd | dvdd | drvdd | temp | res, cap | why |
|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | ss | 1.08 | 1.08 | 1.08 | 0 | wcs | slow and cold, as the locked corner: every bench there, rout's first run there |
| ff_1p08V_100C | ff | 1.08 | 1.08 | 1.08 | 100 | bcs | fast and hot at low supply: most leakage, least gate drive |
| ss_1p32V_100C | ss | 1.32 | 1.32 | 1.32 | 100 | wcs | slow, hot and high |
| ss_bcs_1p08V_100C | ss | 1.08 | 1.08 | 1.08 | 100 | bcs | slow transistors, low rppd and MIM: Rset low gives the most full-scale current through the slowest PMOS at the lowest supply, so the least headroom (design review D4); hot, where Vdsat is largest |
| ss_bcs_1p08V_0C | ss | 1.08 | 1.08 | 1.08 | 0 | bcs | the same, cold, where PMOS abs(Vth) is highest |
| ff_wcs_1p32V_0C | ff | 1.32 | 1.32 | 1.32 | 0 | wcs | fast transistors, high rppd and MIM: the least current (the op-amp's bias and the full scale both come from rppd) into the largest Miller and vbp capacitors, gm/ID highest; the loop factor peaks cold, and the fast corner's phase margin was least at 1.32 V |
| ff_wcs_1p32V_100C | ff | 1.32 | 1.32 | 1.32 | 100 | wcs | the same, hot: least op-amp bias current for the start-up's slew |
| tt_1p08V_drv1p32V_27C | tt | 1.08 | 1.08 | 1.32 | 27 | typical | the drivers' pair above dvdd: the output stages' PMOS gates reach only dvdd, 0.24 V under their source |
| tt_1p32V_drv1p08V_27C | tt | 1.32 | 1.32 | 1.08 | 27 | typical | the drivers' pair below dvdd: the off switches' gates 0.24 V under dvdd, with avdd high |

In the two drivers' pair cases avdd goes with dvdd: the system's core supply feeds both, while
the pair is the macro's own. Only the whole-converter benches (glitch, step) have the pair
(benches/harness.inc: `.param drvdd = {dvdd}`, which a corner's own `drvdd` overrides, since
signoff writes the corner's parameters again at the end of the deck and ngspice keeps the last);
the bias and array benches hold the switch gates on dvdd, so at those two cases they run at
avdd = dvdd = 1.08 V and 1.32 V, typical process. A one-point deck through the harness at
tt_1p08V_drv1p32V_27C printed the sources at dvdd 1.08 V, drvdd 1.32 V, avdd 1.08 V, and at
ss_1p08V_0C (dvdd only) drvdd 1.08 V.

Benches at each case: loop, startup, rout and array (seconds each), and glitch (the latches',
switches' and drivers' shortest bench, about five minutes a run); step at the two drivers' pair
cases. The array bench runs without mismatch (array_dnl: identical units, so its DNL is zero
within the solver's tolerance and shows only that the bias point was found) and with seeds 1 and
2 (array_dnl_mismatch, samples 1 and 2 of the locked rows). Convert and ramp are not run here.

## Figures

<!-- CROSSINGS: written by sizing/crossings.py (make crossings-doc) -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | loop | phase_margin | loop.pm_deg | 78.37 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p08V_0C/loop, 2026-12-23T10:20:58Z to 2026-12-23T10:21:03Z |
| ss_1p08V_0C | startup | startup | startup.settle_us | 2.949 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p08V_0C/startup, 2026-12-23T10:20:58Z to 2026-12-23T10:21:15Z |
| ss_1p08V_0C | rout | rout | rout.rout_mohm | 292.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p08V_0C/rout, 2026-12-23T10:21:03Z to 2026-12-23T10:21:04Z |
| ss_1p08V_0C | array | array_dnl | array.dnl_lsb | 3.504e-11 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T10:21:04Z to 2026-12-23T10:21:13Z |
| ss_1p08V_0C | array | fullscale | array.fullscale_ma | 5.48 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T10:21:04Z to 2026-12-23T10:21:13Z |
| ss_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06774 (sample 1), 0.03905 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T10:21:04Z to 2026-12-23T10:21:13Z |
| ff_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.52 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_1p08V_100C/loop, 2026-12-23T10:21:13Z to 2026-12-23T10:21:18Z |
| ff_1p08V_100C | startup | startup | startup.settle_us | 2.084 | <= 10 us | met on the schematic | schematic | build/crossings/ff_1p08V_100C/startup, 2026-12-23T10:21:15Z to 2026-12-23T10:21:32Z |
| ff_1p08V_100C | rout | rout | rout.rout_mohm | 278.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_1p08V_100C/rout, 2026-12-23T10:21:18Z to 2026-12-23T10:21:19Z |
| ff_1p08V_100C | array | array_dnl | array.dnl_lsb | 3.652e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T10:21:19Z to 2026-12-23T10:21:24Z |
| ff_1p08V_100C | array | fullscale | array.fullscale_ma | 6.572 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T10:21:19Z to 2026-12-23T10:21:24Z |
| ff_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05637 (sample 1), 0.03152 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T10:21:19Z to 2026-12-23T10:21:24Z |
| ss_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.25 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p32V_100C/loop, 2026-12-23T10:21:24Z to 2026-12-23T10:21:29Z |
| ss_1p32V_100C | startup | startup | startup.settle_us | 1.934 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p32V_100C/startup, 2026-12-23T10:21:29Z to 2026-12-23T10:21:46Z |
| ss_1p32V_100C | rout | rout | rout.rout_mohm | 700.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p32V_100C/rout, 2026-12-23T10:21:32Z to 2026-12-23T10:21:33Z |
| ss_1p32V_100C | array | array_dnl | array.dnl_lsb | 5.948e-11 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T10:21:33Z to 2026-12-23T10:21:41Z |
| ss_1p32V_100C | array | fullscale | array.fullscale_ma | 5.382 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T10:21:33Z to 2026-12-23T10:21:41Z |
| ss_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05913 (sample 1), 0.03281 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T10:21:33Z to 2026-12-23T10:21:41Z |
| ss_bcs_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.57 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/loop, 2026-12-23T10:21:41Z to 2026-12-23T10:21:46Z |
| ss_bcs_1p08V_100C | startup | startup | startup.settle_us | 2.824 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/startup, 2026-12-23T10:21:46Z to 2026-12-23T10:22:03Z |
| ss_bcs_1p08V_100C | rout | rout | rout.rout_mohm | 281.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/rout, 2026-12-23T10:21:46Z to 2026-12-23T10:21:48Z |
| ss_bcs_1p08V_100C | array | array_dnl | array.dnl_lsb | 2.47e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T10:21:48Z to 2026-12-23T10:21:56Z |
| ss_bcs_1p08V_100C | array | fullscale | array.fullscale_ma | 6.568 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T10:21:48Z to 2026-12-23T10:21:56Z |
| ss_bcs_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05478 (sample 1), 0.03085 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T10:21:48Z to 2026-12-23T10:21:56Z |
| ss_bcs_1p08V_0C | loop | phase_margin | loop.pm_deg | 75.38 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/loop, 2026-12-23T10:21:56Z to 2026-12-23T10:22:02Z |
| ss_bcs_1p08V_0C | startup | startup | startup.settle_us | 2.448 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/startup, 2026-12-23T10:22:02Z to 2026-12-23T10:22:19Z |
| ss_bcs_1p08V_0C | rout | rout | rout.rout_mohm | 215.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/rout, 2026-12-23T10:22:03Z to 2026-12-23T10:22:04Z |
| ss_bcs_1p08V_0C | array | array_dnl | array.dnl_lsb | 1.916e-11 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T10:22:04Z to 2026-12-23T10:22:13Z |
| ss_bcs_1p08V_0C | array | fullscale | array.fullscale_ma | 6.687 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T10:22:04Z to 2026-12-23T10:22:13Z |
| ss_bcs_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06301 (sample 1), 0.03566 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T10:22:04Z to 2026-12-23T10:22:13Z |
| ff_wcs_1p32V_0C | loop | phase_margin | loop.pm_deg | 81.46 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/loop, 2026-12-23T10:22:13Z to 2026-12-23T10:22:20Z |
| ff_wcs_1p32V_0C | startup | startup | startup.settle_us | 1.883 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/startup, 2026-12-23T10:22:19Z to 2026-12-23T10:22:37Z |
| ff_wcs_1p32V_0C | rout | rout | rout.rout_mohm | 481.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/rout, 2026-12-23T10:22:20Z to 2026-12-23T10:22:21Z |
| ff_wcs_1p32V_0C | array | array_dnl | array.dnl_lsb | 3.326e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T10:22:21Z to 2026-12-23T10:22:31Z |
| ff_wcs_1p32V_0C | array | fullscale | array.fullscale_ma | 5.484 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T10:22:21Z to 2026-12-23T10:22:31Z |
| ff_wcs_1p32V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06982 (sample 1), 0.04024 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T10:22:21Z to 2026-12-23T10:22:31Z |
| ff_wcs_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.64 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/loop, 2026-12-23T10:22:31Z to 2026-12-23T10:22:36Z |
| ff_wcs_1p32V_100C | startup | startup | startup.settle_us | 2.131 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/startup, 2026-12-23T10:22:36Z to 2026-12-23T10:22:55Z |
| ff_wcs_1p32V_100C | rout | rout | rout.rout_mohm | 532.6 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/rout, 2026-12-23T10:22:37Z to 2026-12-23T10:22:38Z |
| ff_wcs_1p32V_100C | array | array_dnl | array.dnl_lsb | 3.982e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T10:22:38Z to 2026-12-23T10:22:43Z |
| ff_wcs_1p32V_100C | array | fullscale | array.fullscale_ma | 5.385 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T10:22:38Z to 2026-12-23T10:22:43Z |
| ff_wcs_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.06072 (sample 1), 0.0335 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T10:22:38Z to 2026-12-23T10:22:43Z |
| tt_1p08V_drv1p32V_27C | loop | phase_margin | loop.pm_deg | 77.54 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/loop, 2026-12-23T10:22:43Z to 2026-12-23T10:22:49Z |
| tt_1p08V_drv1p32V_27C | startup | startup | startup.settle_us | 2.446 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/startup, 2026-12-23T10:22:49Z to 2026-12-23T10:23:06Z |
| tt_1p08V_drv1p32V_27C | rout | rout | rout.rout_mohm | 304 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/rout, 2026-12-23T10:22:55Z to 2026-12-23T10:22:56Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl | array.dnl_lsb | 2.293e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T10:22:56Z to 2026-12-23T10:23:05Z |
| tt_1p08V_drv1p32V_27C | array | fullscale | array.fullscale_ma | 6.001 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T10:22:56Z to 2026-12-23T10:23:05Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06343 (sample 1), 0.03576 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T10:22:56Z to 2026-12-23T10:23:05Z |
| tt_1p32V_drv1p08V_27C | loop | phase_margin | loop.pm_deg | 79.46 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/loop, 2026-12-23T10:23:05Z to 2026-12-23T10:23:11Z |
| tt_1p32V_drv1p08V_27C | startup | startup | startup.settle_us | 1.741 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/startup, 2026-12-23T10:23:06Z to 2026-12-23T10:23:23Z |
| tt_1p32V_drv1p08V_27C | rout | rout | rout.rout_mohm | 505.4 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/rout, 2026-12-23T10:23:11Z to 2026-12-23T10:23:11Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl | array.dnl_lsb | 2.276e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T10:23:11Z to 2026-12-23T10:23:21Z |
| tt_1p32V_drv1p08V_27C | array | fullscale | array.fullscale_ma | 6.002 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T10:23:11Z to 2026-12-23T10:23:21Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06399 (sample 1), 0.03605 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T10:23:11Z to 2026-12-23T10:23:21Z |
| ss_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6679 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p08V_0C/glitch, 2026-12-23T10:23:34Z to 2026-12-23T10:28:24Z |
| ff_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4794 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_1p08V_100C/glitch, 2026-12-23T10:23:34Z to 2026-12-23T10:27:45Z |
| ss_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.5375 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p32V_100C/glitch, 2026-12-23T10:27:45Z to 2026-12-23T10:32:35Z |
| ss_bcs_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.6472 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/glitch, 2026-12-23T10:28:24Z to 2026-12-23T10:33:08Z |
| ss_bcs_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6471 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/glitch, 2026-12-23T10:32:35Z to 2026-12-23T10:37:29Z |
| ff_wcs_1p32V_0C | glitch | glitch | glitch.area_lsb_ns | 0.4605 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/glitch, 2026-12-23T10:33:08Z to 2026-12-23T10:37:41Z |
| ff_wcs_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4503 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/glitch, 2026-12-23T10:37:29Z to 2026-12-23T10:42:47Z |
| tt_1p08V_drv1p32V_27C | glitch | glitch | glitch.area_lsb_ns | 0.6255 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/glitch, 2026-12-23T10:37:41Z to 2026-12-23T10:41:50Z |
| tt_1p32V_drv1p08V_27C | glitch | glitch | glitch.area_lsb_ns | 0.4267 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/glitch, 2026-12-23T10:41:50Z to 2026-12-23T10:45:50Z |
| tt_1p08V_drv1p32V_27C | step | settle | step.settle_ns | 2.504 | <= 3 ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/step, 2026-12-23T10:42:47Z to 2026-12-23T10:46:37Z |
| tt_1p32V_drv1p08V_27C | step | settle | step.settle_ns | no value | <= 3 ns | not measured | - | build/crossings/tt_1p32V_drv1p08V_27C/step, 2026-12-23T10:45:50Z to 2026-12-23T10:51:02Z, exit 1 |

Every `name = number` line that each simulation printed (run.log, post.log):

| case | bench | simulation | printed |
|---|---|---|---|
| ss_1p08V_0C | loop | ss_1p08V_0C | ugf_mhz = 0.372193; pm_deg = 78.3663; gm_db = 51.8565 |
| ss_1p08V_0C | startup | ss_1p08V_0C | settle_us = 2.94948; late_settle_us = 3.23511 |
| ss_1p08V_0C | rout | ss_1p08V_0C | rout_mohm = 292.694 |
| ss_1p08V_0C | array | ss_1p08V_0C | vbp_v = 4.9458682633e-01; vbc_v = 3.1185839351e-01; dnl_lsb = 3.50431e-11; dnl_worst_code = 56; inl_lsb = 3.4504e-11; inl_worst_code = 252; fullscale_ma = 5.48009; lsb_ua = 21.4905 |
| ss_1p08V_0C | array | ss_1p08V_0C_sample_1 | vbp_v = 4.9466042435e-01; vbc_v = 3.1391935022e-01; dnl_lsb = 0.0677437; dnl_worst_code = 192; inl_lsb = 0.0971384; inl_worst_code = 210; fullscale_ma = 5.4737; lsb_ua = 21.4655 |
| ss_1p08V_0C | array | ss_1p08V_0C_sample_2 | vbp_v = 4.9531512412e-01; vbc_v = 3.1201427741e-01; dnl_lsb = 0.039046; dnl_worst_code = 176; inl_lsb = 0.0647978; inl_worst_code = 204; fullscale_ma = 5.44361; lsb_ua = 21.3475 |
| ff_1p08V_100C | loop | ff_1p08V_100C | ugf_mhz = 0.374428; pm_deg = 77.5212; gm_db = 50.0097 |
| ff_1p08V_100C | startup | ff_1p08V_100C | settle_us = 2.08367; late_settle_us = 3.36158 |
| ff_1p08V_100C | rout | ff_1p08V_100C | rout_mohm = 278.87 |
| ff_1p08V_100C | array | ff_1p08V_100C | vbp_v = 6.0835271801e-01; vbc_v = 3.6859730522e-01; dnl_lsb = 3.6517e-10; dnl_worst_code = 64; inl_lsb = 3.42341e-10; inl_worst_code = 15; fullscale_ma = 6.57237; lsb_ua = 25.774 |
| ff_1p08V_100C | array | ff_1p08V_100C_sample_1 | vbp_v = 6.0844503783e-01; vbc_v = 3.7054566726e-01; dnl_lsb = 0.0563732; dnl_worst_code = 192; inl_lsb = 0.081743; inl_worst_code = 211; fullscale_ma = 6.56611; lsb_ua = 25.7495 |
| ff_1p08V_100C | array | ff_1p08V_100C_sample_2 | vbp_v = 6.0915958939e-01; vbc_v = 3.6894506583e-01; dnl_lsb = 0.0315166; dnl_worst_code = 240; inl_lsb = 0.0520453; inl_worst_code = 204; fullscale_ma = 6.53273; lsb_ua = 25.6186 |
| ss_1p32V_100C | loop | ss_1p32V_100C | ugf_mhz = 0.302709; pm_deg = 81.2532; gm_db = 52.0105 |
| ss_1p32V_100C | startup | ss_1p32V_100C | settle_us = 1.93371; late_settle_us = 3.68968 |
| ss_1p32V_100C | rout | ss_1p32V_100C | rout_mohm = 700.733 |
| ss_1p32V_100C | array | ss_1p32V_100C | vbp_v = 7.7083458857e-01; vbc_v = 5.3678629967e-01; dnl_lsb = 5.94829e-11; dnl_worst_code = 192; inl_lsb = 6.96723e-11; inl_worst_code = 6; fullscale_ma = 5.38238; lsb_ua = 21.1074 |
| ss_1p32V_100C | array | ss_1p32V_100C_sample_1 | vbp_v = 7.7093123068e-01; vbc_v = 5.3872835367e-01; dnl_lsb = 0.0591262; dnl_worst_code = 192; inl_lsb = 0.0852874; inl_worst_code = 210; fullscale_ma = 5.37687; lsb_ua = 21.0858 |
| ss_1p32V_100C | array | ss_1p32V_100C_sample_2 | vbp_v = 7.7161234049e-01; vbc_v = 5.3711290859e-01; dnl_lsb = 0.0328071; dnl_worst_code = 240; inl_lsb = 0.0547652; inl_worst_code = 204; fullscale_ma = 5.34956; lsb_ua = 20.9787 |
| ss_bcs_1p08V_100C | loop | ss_bcs_1p08V_100C | ugf_mhz = 0.312938; pm_deg = 77.5736; gm_db = 48.4483 |
| ss_bcs_1p08V_100C | startup | ss_bcs_1p08V_100C | settle_us = 2.82385; late_settle_us = 3.59107 |
| ss_bcs_1p08V_100C | rout | ss_bcs_1p08V_100C | rout_mohm = 281.911 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C | vbp_v = 5.0625485984e-01; vbc_v = 2.7047568411e-01; dnl_lsb = 2.46966e-10; dnl_worst_code = 40; inl_lsb = 2.31733e-10; inl_worst_code = 11; fullscale_ma = 6.56785; lsb_ua = 25.7563 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C_sample_1 | vbp_v = 5.0635161127e-01; vbc_v = 2.7236268148e-01; dnl_lsb = 0.0547787; dnl_worst_code = 192; inl_lsb = 0.0798544; inl_worst_code = 211; fullscale_ma = 6.56153; lsb_ua = 25.7315 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C_sample_2 | vbp_v = 5.0707669988e-01; vbc_v = 2.7083654518e-01; dnl_lsb = 0.030847; dnl_worst_code = 240; inl_lsb = 0.0504725; inl_worst_code = 204; fullscale_ma = 6.52888; lsb_ua = 25.6035 |
| ss_bcs_1p08V_0C | loop | ss_bcs_1p08V_0C | ugf_mhz = 0.472562; pm_deg = 75.3806; gm_db = 50.2593 |
| ss_bcs_1p08V_0C | startup | ss_bcs_1p08V_0C | settle_us = 2.44805; late_settle_us = 2.62371 |
| ss_bcs_1p08V_0C | rout | ss_bcs_1p08V_0C | rout_mohm = 215.914 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C | vbp_v = 4.7431199204e-01; vbc_v = 2.7759565583e-01; dnl_lsb = 1.916e-11; dnl_worst_code = 128; inl_lsb = 1.90141e-11; inl_worst_code = 254; fullscale_ma = 6.68699; lsb_ua = 26.2235 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C_sample_1 | vbp_v = 4.7439190123e-01; vbc_v = 2.7966869830e-01; dnl_lsb = 0.063012; dnl_worst_code = 192; inl_lsb = 0.0908017; inl_worst_code = 210; fullscale_ma = 6.67968; lsb_ua = 26.1948 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C_sample_2 | vbp_v = 4.7507623772e-01; vbc_v = 2.7777065299e-01; dnl_lsb = 0.0356619; dnl_worst_code = 176; inl_lsb = 0.0597415; inl_worst_code = 204; fullscale_ma = 6.64414; lsb_ua = 26.0555 |
| ff_wcs_1p32V_0C | loop | ff_wcs_1p32V_0C | ugf_mhz = 0.553568; pm_deg = 81.4644; gm_db = 47.5721 |
| ff_wcs_1p32V_0C | startup | ff_wcs_1p32V_0C | settle_us = 1.88327; late_settle_us = 2.59415 |
| ff_wcs_1p32V_0C | rout | ff_wcs_1p32V_0C | rout_mohm = 481.662 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C | vbp_v = 8.3262385015e-01; vbc_v = 6.3031916376e-01; dnl_lsb = 3.32628e-10; dnl_worst_code = 96; inl_lsb = 3.11834e-10; inl_worst_code = 15; fullscale_ma = 5.48374; lsb_ua = 21.5049 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C_sample_1 | vbp_v = 8.3270621008e-01; vbc_v = 6.3251634955e-01; dnl_lsb = 0.069816; dnl_worst_code = 192; inl_lsb = 0.0993106; inl_worst_code = 210; fullscale_ma = 5.47714; lsb_ua = 21.479 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C_sample_2 | vbp_v = 8.3334092065e-01; vbc_v = 6.3043334824e-01; dnl_lsb = 0.0402366; dnl_worst_code = 176; inl_lsb = 0.066433; inl_worst_code = 204; fullscale_ma = 5.44694; lsb_ua = 21.3606 |
| ff_wcs_1p32V_100C | loop | ff_wcs_1p32V_100C | ugf_mhz = 0.354992; pm_deg = 81.6382; gm_db = 50.2948 |
| ff_wcs_1p32V_100C | startup | ff_wcs_1p32V_100C | settle_us = 2.13149; late_settle_us = 3.54744 |
| ff_wcs_1p32V_100C | rout | ff_wcs_1p32V_100C | rout_mohm = 532.592 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C | vbp_v = 8.7227912419e-01; vbc_v = 6.3651932945e-01; dnl_lsb = 3.98193e-10; dnl_worst_code = 192; inl_lsb = 3.73285e-10; inl_worst_code = 15; fullscale_ma = 5.38462; lsb_ua = 21.1161 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C_sample_1 | vbp_v = 8.7237383169e-01; vbc_v = 6.3849895800e-01; dnl_lsb = 0.0607176; dnl_worst_code = 192; inl_lsb = 0.0873043; inl_worst_code = 210; fullscale_ma = 5.37913; lsb_ua = 21.0946 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C_sample_2 | vbp_v = 8.7304944490e-01; vbc_v = 6.3683616325e-01; dnl_lsb = 0.0334976; dnl_worst_code = 240; inl_lsb = 0.0563819; inl_worst_code = 204; fullscale_ma = 5.35118; lsb_ua = 20.985 |
| tt_1p08V_drv1p32V_27C | loop | tt_1p08V_drv1p32V_27C | ugf_mhz = 0.406364; pm_deg = 77.5401; gm_db = 51.1543 |
| tt_1p08V_drv1p32V_27C | startup | tt_1p08V_drv1p32V_27C | settle_us = 2.44589; late_settle_us = 3.08714 |
| tt_1p08V_drv1p32V_27C | rout | tt_1p08V_drv1p32V_27C | rout_mohm = 304.034 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C | vbp_v = 5.4012112288e-01; vbc_v = 3.3714911798e-01; dnl_lsb = 2.29285e-10; dnl_worst_code = 48; inl_lsb = 2.31783e-10; inl_worst_code = 14; fullscale_ma = 6.00144; lsb_ua = 23.535 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C_sample_1 | vbp_v = 5.4020268182e-01; vbc_v = 3.3920478552e-01; dnl_lsb = 0.0634324; dnl_worst_code = 192; inl_lsb = 0.091208; inl_worst_code = 210; fullscale_ma = 5.99493; lsb_ua = 23.5095 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C_sample_2 | vbp_v = 5.4087868618e-01; vbc_v = 3.3735401468e-01; dnl_lsb = 0.0357622; dnl_worst_code = 176; inl_lsb = 0.0599399; inl_worst_code = 204; fullscale_ma = 5.96285; lsb_ua = 23.3837 |
| tt_1p32V_drv1p08V_27C | loop | tt_1p32V_drv1p08V_27C | ugf_mhz = 0.500874; pm_deg = 79.4639; gm_db = 49.2154 |
| tt_1p32V_drv1p08V_27C | startup | tt_1p32V_drv1p08V_27C | settle_us = 1.74103; late_settle_us = 2.60242 |
| tt_1p32V_drv1p08V_27C | rout | tt_1p32V_drv1p08V_27C | rout_mohm = 505.384 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C | vbp_v = 7.8053652173e-01; vbc_v = 5.6302714023e-01; dnl_lsb = 2.27624e-10; dnl_worst_code = 168; inl_lsb = 2.24475e-10; inl_worst_code = 243; fullscale_ma = 6.00152; lsb_ua = 23.5354 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C_sample_1 | vbp_v = 7.8062437867e-01; vbc_v = 5.6514530955e-01; dnl_lsb = 0.063992; dnl_worst_code = 192; inl_lsb = 0.091658; inl_worst_code = 210; fullscale_ma = 5.99488; lsb_ua = 23.5093 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C_sample_2 | vbp_v = 7.8128623673e-01; vbc_v = 5.6321719960e-01; dnl_lsb = 0.0360471; dnl_worst_code = 176; inl_lsb = 0.0601686; inl_worst_code = 204; fullscale_ma = 5.96321; lsb_ua = 23.3851 |
| ss_1p08V_0C | glitch | ss_1p08V_0C | area_lsb_ns = 0.667914; area_up_lsb_ns = -0.659691; area_down_lsb_ns = 0.667914; delay_ns = 0.936045; lsb_ua = 21.4914; cs_lift_mv = 24.8999 |
| ff_1p08V_100C | glitch | ff_1p08V_100C | area_lsb_ns = 0.479396; area_up_lsb_ns = -0.470743; area_down_lsb_ns = 0.479396; delay_ns = 0.634805; lsb_ua = 25.7756; cs_lift_mv = 20.4524 |
| ss_1p32V_100C | glitch | ss_1p32V_100C | area_lsb_ns = 0.537461; area_up_lsb_ns = -0.537461; area_down_lsb_ns = 0.53719; delay_ns = 0.677117; lsb_ua = 21.1079; cs_lift_mv = 27.0231 |
| ss_bcs_1p08V_100C | glitch | ss_bcs_1p08V_100C | area_lsb_ns = 0.64719; area_up_lsb_ns = -0.636992; area_down_lsb_ns = 0.64719; delay_ns = 0.923469; lsb_ua = 25.7576; cs_lift_mv = 28.6855 |
| ss_bcs_1p08V_0C | glitch | ss_bcs_1p08V_0C | area_lsb_ns = 0.647065; area_up_lsb_ns = -0.638933; area_down_lsb_ns = 0.647065; delay_ns = 0.919314; lsb_ua = 26.2248; cs_lift_mv = 27.2307 |
| ff_wcs_1p32V_0C | glitch | ff_wcs_1p32V_0C | area_lsb_ns = 0.460517; area_up_lsb_ns = -0.452092; area_down_lsb_ns = 0.460517; delay_ns = 0.482134; lsb_ua = 21.5055; cs_lift_mv = 32.2463 |
| ff_wcs_1p32V_100C | glitch | ff_wcs_1p32V_100C | area_lsb_ns = 0.450328; area_up_lsb_ns = -0.450328; area_down_lsb_ns = 0.449856; delay_ns = 0.511867; lsb_ua = 21.1168; cs_lift_mv = 29.3876 |
| tt_1p08V_drv1p32V_27C | glitch | tt_1p08V_drv1p32V_27C | area_lsb_ns = 0.625505; area_up_lsb_ns = -0.614983; area_down_lsb_ns = 0.625505; delay_ns = 0.757801; lsb_ua = 23.5362; cs_lift_mv = 22.1218 |
| tt_1p32V_drv1p08V_27C | glitch | tt_1p32V_drv1p08V_27C | area_lsb_ns = 0.426676; area_up_lsb_ns = -0.424545; area_down_lsb_ns = 0.426676; delay_ns = 0.563138; lsb_ua = 23.5361; cs_lift_mv = 31.9906 |
| tt_1p08V_drv1p32V_27C | step | tt_1p08V_drv1p32V_27C | settle_ns = 2.50372; settle_up_ns = 2.49434; settle_down_ns = 2.50372; hold_end_lsb = -0.00196782; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.389712; feedthrough_255_lsb = 0.389712; feedthrough_0_lsb = 0.0496502; droop_mv = 12.496; avdd_droop_mv = 4.98733; drv_droop_mv = 24.4152; ground_mv = 389.925 |
| tt_1p32V_drv1p08V_27C | step | tt_1p32V_drv1p08V_27C | post.log: post step: can't measure: settled only 4.879 ns before the end of the window: too short to tell; in the window's second half the output still strays 1.15 x the band |
<!-- /CROSSINGS -->
