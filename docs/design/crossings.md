# Corner crossings

The locked corners (signoff/dac.limits.toml) are typical, slow at 1.08 V hot and cold, and fast at
1.32 V cold, with the passives following the transistors. The specification asks, before the
corners count as closed, for each block's shortest bench once at the cases below, outside CI.
`make crossings` runs them from `sizing/crossings.toml` (a configuration that CI does not run:
it states the cases as its own corners and the specification's limits as its own rows, and lists
the same cells as signoff/dac.toml) with `signoff sim ... --corner CASE`, one run folder a case and
bench under build/crossings/, and `sizing/crossings.py` copies every figure into the tables below.
The cells are those of signoff/dac.toml: the array is the drawn one, extracted
(build/extracted/dac_array_sim.spice, which each run's cells.spice names "extracted by the
project"; it does not enter rout, whose deck has one unit), and every other block is its
schematic. The "from" column is signoff's values.csv, which says "schematic" for these runs.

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

<!-- CROSSINGS: written by sizing/crossings.py -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | loop | phase_margin | loop.pm_deg | 78.54 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p08V_0C/loop, 2026-12-23T17:36:41Z to 2026-12-23T17:37:01Z |
| ss_1p08V_0C | startup | startup | startup.settle_us | 2.929 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p08V_0C/startup, 2026-12-23T17:36:41Z to 2026-12-23T17:37:21Z |
| ss_1p08V_0C | rout | rout | rout.rout_mohm | 292.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p08V_0C/rout, 2026-12-23T17:37:01Z to 2026-12-23T17:37:02Z |
| ss_1p08V_0C | array | array_dnl | array.dnl_lsb | 3.562e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T17:37:02Z to 2026-12-23T17:37:26Z |
| ss_1p08V_0C | array | fullscale | array.fullscale_ma | 5.48 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T17:37:02Z to 2026-12-23T17:37:26Z |
| ss_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06846 (sample 1), 0.05536 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T17:37:02Z to 2026-12-23T17:37:26Z |
| ff_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.69 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_1p08V_100C/loop, 2026-12-23T17:37:21Z to 2026-12-23T17:37:40Z |
| ff_1p08V_100C | startup | startup | startup.settle_us | 2.066 | <= 10 us | met on the schematic | schematic | build/crossings/ff_1p08V_100C/startup, 2026-12-23T17:37:26Z to 2026-12-23T17:38:01Z |
| ff_1p08V_100C | rout | rout | rout.rout_mohm | 278.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_1p08V_100C/rout, 2026-12-23T17:37:40Z to 2026-12-23T17:37:41Z |
| ff_1p08V_100C | array | array_dnl | array.dnl_lsb | 3.247e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T17:37:41Z to 2026-12-23T17:37:59Z |
| ff_1p08V_100C | array | fullscale | array.fullscale_ma | 6.572 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T17:37:41Z to 2026-12-23T17:37:59Z |
| ff_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05362 (sample 1), 0.04972 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T17:37:41Z to 2026-12-23T17:37:59Z |
| ss_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.37 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p32V_100C/loop, 2026-12-23T17:37:59Z to 2026-12-23T17:38:18Z |
| ss_1p32V_100C | startup | startup | startup.settle_us | 1.911 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p32V_100C/startup, 2026-12-23T17:38:01Z to 2026-12-23T17:38:40Z |
| ss_1p32V_100C | rout | rout | rout.rout_mohm | 700.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p32V_100C/rout, 2026-12-23T17:38:18Z to 2026-12-23T17:38:19Z |
| ss_1p32V_100C | array | array_dnl | array.dnl_lsb | 3.389e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T17:38:19Z to 2026-12-23T17:38:38Z |
| ss_1p32V_100C | array | fullscale | array.fullscale_ma | 5.382 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T17:38:19Z to 2026-12-23T17:38:38Z |
| ss_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05694 (sample 1), 0.0513 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T17:38:19Z to 2026-12-23T17:38:38Z |
| ss_bcs_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.72 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/loop, 2026-12-23T17:38:38Z to 2026-12-23T17:38:58Z |
| ss_bcs_1p08V_100C | startup | startup | startup.settle_us | 2.814 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/startup, 2026-12-23T17:38:40Z to 2026-12-23T17:39:15Z |
| ss_bcs_1p08V_100C | rout | rout | rout.rout_mohm | 281.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/rout, 2026-12-23T17:38:58Z to 2026-12-23T17:38:59Z |
| ss_bcs_1p08V_100C | array | array_dnl | array.dnl_lsb | 2.875e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T17:38:59Z to 2026-12-23T17:39:21Z |
| ss_bcs_1p08V_100C | array | fullscale | array.fullscale_ma | 6.568 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T17:38:59Z to 2026-12-23T17:39:21Z |
| ss_bcs_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05176 (sample 1), 0.04897 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T17:38:59Z to 2026-12-23T17:39:21Z |
| ss_bcs_1p08V_0C | loop | phase_margin | loop.pm_deg | 75.59 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/loop, 2026-12-23T17:39:15Z to 2026-12-23T17:39:41Z |
| ss_bcs_1p08V_0C | startup | startup | startup.settle_us | 2.43 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/startup, 2026-12-23T17:39:21Z to 2026-12-23T17:39:58Z |
| ss_bcs_1p08V_0C | rout | rout | rout.rout_mohm | 215.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/rout, 2026-12-23T17:39:41Z to 2026-12-23T17:39:42Z |
| ss_bcs_1p08V_0C | array | array_dnl | array.dnl_lsb | 3e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T17:39:42Z to 2026-12-23T17:40:06Z |
| ss_bcs_1p08V_0C | array | fullscale | array.fullscale_ma | 6.687 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T17:39:42Z to 2026-12-23T17:40:06Z |
| ss_bcs_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06251 (sample 1), 0.05282 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T17:39:42Z to 2026-12-23T17:40:06Z |
| ff_wcs_1p32V_0C | loop | phase_margin | loop.pm_deg | 81.69 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/loop, 2026-12-23T17:39:58Z to 2026-12-23T17:40:18Z |
| ff_wcs_1p32V_0C | startup | startup | startup.settle_us | 1.883 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/startup, 2026-12-23T17:40:06Z to 2026-12-23T17:40:42Z |
| ff_wcs_1p32V_0C | rout | rout | rout.rout_mohm | 481.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/rout, 2026-12-23T17:40:18Z to 2026-12-23T17:40:19Z |
| ff_wcs_1p32V_0C | array | array_dnl | array.dnl_lsb | 2.509e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T17:40:19Z to 2026-12-23T17:40:43Z |
| ff_wcs_1p32V_0C | array | fullscale | array.fullscale_ma | 5.484 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T17:40:19Z to 2026-12-23T17:40:43Z |
| ff_wcs_1p32V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.07059 (sample 1), 0.05617 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T17:40:19Z to 2026-12-23T17:40:43Z |
| ff_wcs_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.79 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/loop, 2026-12-23T17:40:42Z to 2026-12-23T17:41:01Z |
| ff_wcs_1p32V_100C | startup | startup | startup.settle_us | 2.139 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/startup, 2026-12-23T17:40:43Z to 2026-12-23T17:41:22Z |
| ff_wcs_1p32V_100C | rout | rout | rout.rout_mohm | 532.6 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/rout, 2026-12-23T17:41:01Z to 2026-12-23T17:41:02Z |
| ff_wcs_1p32V_100C | array | array_dnl | array.dnl_lsb | 1.07e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T17:41:02Z to 2026-12-23T17:41:21Z |
| ff_wcs_1p32V_100C | array | fullscale | array.fullscale_ma | 5.385 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T17:41:02Z to 2026-12-23T17:41:21Z |
| ff_wcs_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05886 (sample 1), 0.052 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T17:41:02Z to 2026-12-23T17:41:21Z |
| tt_1p08V_drv1p32V_27C | loop | phase_margin | loop.pm_deg | 77.73 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/loop, 2026-12-23T17:41:21Z to 2026-12-23T17:41:43Z |
| tt_1p08V_drv1p32V_27C | startup | startup | startup.settle_us | 2.423 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/startup, 2026-12-23T17:41:22Z to 2026-12-23T17:42:06Z |
| tt_1p08V_drv1p32V_27C | rout | rout | rout.rout_mohm | 304 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/rout, 2026-12-23T17:41:43Z to 2026-12-23T17:41:44Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl | array.dnl_lsb | 1.28e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T17:41:44Z to 2026-12-23T17:42:08Z |
| tt_1p08V_drv1p32V_27C | array | fullscale | array.fullscale_ma | 6.001 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T17:41:44Z to 2026-12-23T17:42:08Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06283 (sample 1), 0.05307 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T17:41:44Z to 2026-12-23T17:42:08Z |
| tt_1p32V_drv1p08V_27C | loop | phase_margin | loop.pm_deg | 79.66 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/loop, 2026-12-23T17:42:06Z to 2026-12-23T17:42:28Z |
| tt_1p32V_drv1p08V_27C | startup | startup | startup.settle_us | 1.735 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/startup, 2026-12-23T17:42:08Z to 2026-12-23T17:42:45Z |
| tt_1p32V_drv1p08V_27C | rout | rout | rout.rout_mohm | 505.4 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/rout, 2026-12-23T17:42:28Z to 2026-12-23T17:42:30Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl | array.dnl_lsb | 3.2e-11 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T17:42:30Z to 2026-12-23T17:42:54Z |
| tt_1p32V_drv1p08V_27C | array | fullscale | array.fullscale_ma | 6.002 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T17:42:30Z to 2026-12-23T17:42:54Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06324 (sample 1), 0.05339 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T17:42:30Z to 2026-12-23T17:42:54Z |
| ss_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6553 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p08V_0C/glitch, 2026-12-23T17:42:54Z to 2026-12-23T17:50:34Z |
| ff_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4751 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_1p08V_100C/glitch, 2026-12-23T17:42:54Z to 2026-12-23T17:49:49Z |
| ss_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.5336 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p32V_100C/glitch, 2026-12-23T17:49:49Z to 2026-12-23T17:56:56Z |
| ss_bcs_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.6416 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/glitch, 2026-12-23T17:50:34Z to 2026-12-23T17:57:26Z |
| ss_bcs_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6392 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/glitch, 2026-12-23T17:56:56Z to 2026-12-23T18:04:01Z |
| ff_wcs_1p32V_0C | glitch | glitch | glitch.area_lsb_ns | 0.443 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/glitch, 2026-12-23T17:57:26Z to 2026-12-23T18:09:33Z |
| ff_wcs_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4409 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/glitch, 2026-12-23T18:04:01Z to 2026-12-23T18:11:06Z |
| tt_1p08V_drv1p32V_27C | glitch | glitch | glitch.area_lsb_ns | 0.608 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/glitch, 2026-12-23T18:09:33Z to 2026-12-23T18:13:58Z |
| tt_1p32V_drv1p08V_27C | glitch | glitch | glitch.area_lsb_ns | 0.4202 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/glitch, 2026-12-23T18:11:06Z to 2026-12-23T18:15:27Z |
| tt_1p08V_drv1p32V_27C | step | settle | step.settle_ns | 2.139 | <= 3 ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/step, 2026-12-23T18:13:59Z to 2026-12-23T18:18:11Z |
| tt_1p32V_drv1p08V_27C | step | settle | step.settle_ns | 2.035 | <= 3 ns | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/step, 2026-12-23T18:15:27Z to 2026-12-23T18:21:47Z |

Every `name = number` line that each simulation printed (run.log, post.log):

| case | bench | simulation | printed |
|---|---|---|---|
| ss_1p08V_0C | loop | ss_1p08V_0C | ugf_mhz = 0.372158; pm_deg = 78.5404; gm_db = 51.742 |
| ss_1p08V_0C | startup | ss_1p08V_0C | settle_us = 2.92868; late_settle_us = 3.2384 |
| ss_1p08V_0C | rout | ss_1p08V_0C | rout_mohm = 292.694 |
| ss_1p08V_0C | array | ss_1p08V_0C | vbp_v = 4.9458684674e-01; vbc_v = 3.1185756992e-01; dnl_lsb = 3.562e-10; dnl_worst_code = 16; inl_lsb = 3.33955e-10; inl_worst_code = 240; fullscale_ma = 5.48009; lsb_ua = 21.4905 |
| ss_1p08V_0C | array | ss_1p08V_0C_sample_1 | vbp_v = 4.9466144869e-01; vbc_v = 3.1391945440e-01; dnl_lsb = 0.0684573; dnl_worst_code = 96; inl_lsb = 0.0601622; inl_worst_code = 144; fullscale_ma = 5.47181; lsb_ua = 21.4581 |
| ss_1p08V_0C | array | ss_1p08V_0C_sample_2 | vbp_v = 4.9531639805e-01; vbc_v = 3.1201461425e-01; dnl_lsb = 0.0553558; dnl_worst_code = 192; inl_lsb = 0.0817236; inl_worst_code = 200; fullscale_ma = 5.44125; lsb_ua = 21.3382 |
| ff_1p08V_100C | loop | ff_1p08V_100C | ugf_mhz = 0.374381; pm_deg = 77.6947; gm_db = 49.8733 |
| ff_1p08V_100C | startup | ff_1p08V_100C | settle_us = 2.06562; late_settle_us = 3.36467 |
| ff_1p08V_100C | rout | ff_1p08V_100C | rout_mohm = 278.87 |
| ff_1p08V_100C | array | ff_1p08V_100C | vbp_v = 6.0835292502e-01; vbc_v = 3.6858417052e-01; dnl_lsb = 3.24713e-10; dnl_worst_code = 168; inl_lsb = 1.92014e-10; inl_worst_code = 8; fullscale_ma = 6.57238; lsb_ua = 25.774 |
| ff_1p08V_100C | array | ff_1p08V_100C_sample_1 | vbp_v = 6.0844622684e-01; vbc_v = 3.7053348518e-01; dnl_lsb = 0.0536245; dnl_worst_code = 96; inl_lsb = 0.0525793; inl_worst_code = 148; fullscale_ma = 6.56426; lsb_ua = 25.7422 |
| ff_1p08V_100C | array | ff_1p08V_100C_sample_2 | vbp_v = 6.0916079803e-01; vbc_v = 3.6893290758e-01; dnl_lsb = 0.0497175; dnl_worst_code = 192; inl_lsb = 0.0678995; inl_worst_code = 200; fullscale_ma = 6.53089; lsb_ua = 25.6113 |
| ss_1p32V_100C | loop | ss_1p32V_100C | ugf_mhz = 0.302648; pm_deg = 81.3725; gm_db = 51.918 |
| ss_1p32V_100C | startup | ss_1p32V_100C | settle_us = 1.91098; late_settle_us = 3.69223 |
| ss_1p32V_100C | rout | ss_1p32V_100C | rout_mohm = 700.733 |
| ss_1p32V_100C | array | ss_1p32V_100C | vbp_v = 7.7083460610e-01; vbc_v = 5.3678516311e-01; dnl_lsb = 3.38908e-10; dnl_worst_code = 192; inl_lsb = 3.17707e-10; inl_worst_code = 15; fullscale_ma = 5.38238; lsb_ua = 21.1074 |
| ss_1p32V_100C | array | ss_1p32V_100C_sample_1 | vbp_v = 7.7092861857e-01; vbc_v = 5.3871895989e-01; dnl_lsb = 0.0569442; dnl_worst_code = 96; inl_lsb = 0.0545446; inl_worst_code = 148; fullscale_ma = 5.37532; lsb_ua = 21.0797 |
| ss_1p32V_100C | array | ss_1p32V_100C_sample_2 | vbp_v = 7.7160995479e-01; vbc_v = 5.3710238266e-01; dnl_lsb = 0.051297; dnl_worst_code = 192; inl_lsb = 0.0709089; inl_worst_code = 200; fullscale_ma = 5.34791; lsb_ua = 20.9722 |
| ss_bcs_1p08V_100C | loop | ss_bcs_1p08V_100C | ugf_mhz = 0.312904; pm_deg = 77.7152; gm_db = 48.3561 |
| ss_bcs_1p08V_100C | startup | ss_bcs_1p08V_100C | settle_us = 2.81417; late_settle_us = 3.59485 |
| ss_bcs_1p08V_100C | rout | ss_bcs_1p08V_100C | rout_mohm = 281.911 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C | vbp_v = 5.0619052786e-01; vbc_v = 2.7037139463e-01; dnl_lsb = 2.87459e-10; dnl_worst_code = 16; inl_lsb = 2.85183e-10; inl_worst_code = 241; fullscale_ma = 6.56786; lsb_ua = 25.7563 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C_sample_1 | vbp_v = 5.0635260983e-01; vbc_v = 2.7236194642e-01; dnl_lsb = 0.051759; dnl_worst_code = 96; inl_lsb = 0.0515683; inl_worst_code = 148; fullscale_ma = 6.55969; lsb_ua = 25.7243 |
| ss_bcs_1p08V_100C | array | ss_bcs_1p08V_100C_sample_2 | vbp_v = 5.0707768564e-01; vbc_v = 2.7083580259e-01; dnl_lsb = 0.0489686; dnl_worst_code = 192; inl_lsb = 0.0662146; inl_worst_code = 200; fullscale_ma = 6.52713; lsb_ua = 25.5966 |
| ss_bcs_1p08V_0C | loop | ss_bcs_1p08V_0C | ugf_mhz = 0.47252; pm_deg = 75.5861; gm_db = 50.1229 |
| ss_bcs_1p08V_0C | startup | ss_bcs_1p08V_0C | settle_us = 2.42975; late_settle_us = 2.62662 |
| ss_bcs_1p08V_0C | rout | ss_bcs_1p08V_0C | rout_mohm = 215.914 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C | vbp_v = 4.7431505285e-01; vbc_v = 2.7759432144e-01; dnl_lsb = 2.99986e-10; dnl_worst_code = 24; inl_lsb = 1.88125e-10; inl_worst_code = 8; fullscale_ma = 6.68699; lsb_ua = 26.2235 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C_sample_1 | vbp_v = 4.7439306771e-01; vbc_v = 2.7966891953e-01; dnl_lsb = 0.0625089; dnl_worst_code = 96; inl_lsb = 0.056715; inl_worst_code = 144; fullscale_ma = 6.67752; lsb_ua = 26.1864 |
| ss_bcs_1p08V_0C | array | ss_bcs_1p08V_0C_sample_2 | vbp_v = 4.7507759825e-01; vbc_v = 2.7777105659e-01; dnl_lsb = 0.052821; dnl_worst_code = 192; inl_lsb = 0.0761119; inl_worst_code = 200; fullscale_ma = 6.64164; lsb_ua = 26.0456 |
| ff_wcs_1p32V_0C | loop | ff_wcs_1p32V_0C | ugf_mhz = 0.55345; pm_deg = 81.6918; gm_db = 47.4406 |
| ff_wcs_1p32V_0C | startup | ff_wcs_1p32V_0C | settle_us = 1.88285; late_settle_us = 2.59639 |
| ff_wcs_1p32V_0C | rout | ff_wcs_1p32V_0C | rout_mohm = 481.662 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C | vbp_v = 8.3262393987e-01; vbc_v = 6.3031450046e-01; dnl_lsb = 2.50937e-10; dnl_worst_code = 112; inl_lsb = 2.53664e-10; inl_worst_code = 241; fullscale_ma = 5.48374; lsb_ua = 21.5049 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C_sample_1 | vbp_v = 8.3270730558e-01; vbc_v = 6.3251264841e-01; dnl_lsb = 0.070588; dnl_worst_code = 96; inl_lsb = 0.0615679; inl_worst_code = 144; fullscale_ma = 5.47525; lsb_ua = 21.4716 |
| ff_wcs_1p32V_0C | array | ff_wcs_1p32V_0C_sample_2 | vbp_v = 8.3334231017e-01; vbc_v = 6.3042992773e-01; dnl_lsb = 0.0561665; dnl_worst_code = 192; inl_lsb = 0.0833052; inl_worst_code = 200; fullscale_ma = 5.4445; lsb_ua = 21.351 |
| ff_wcs_1p32V_100C | loop | ff_wcs_1p32V_100C | ugf_mhz = 0.354917; pm_deg = 81.7879; gm_db = 50.1826 |
| ff_wcs_1p32V_100C | startup | ff_wcs_1p32V_100C | settle_us = 2.13862; late_settle_us = 3.54912 |
| ff_wcs_1p32V_100C | rout | ff_wcs_1p32V_100C | rout_mohm = 532.592 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C | vbp_v = 8.7227920838e-01; vbc_v = 6.3651262195e-01; dnl_lsb = 1.0698e-10; dnl_worst_code = 96; inl_lsb = 1.03632e-10; inl_worst_code = 7; fullscale_ma = 5.38462; lsb_ua = 21.1162 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C_sample_1 | vbp_v = 8.7237477117e-01; vbc_v = 6.3849311417e-01; dnl_lsb = 0.058857; dnl_worst_code = 96; inl_lsb = 0.0555146; inl_worst_code = 148; fullscale_ma = 5.37752; lsb_ua = 21.0883 |
| ff_wcs_1p32V_100C | array | ff_wcs_1p32V_100C_sample_2 | vbp_v = 8.7305048719e-01; vbc_v = 6.3683039227e-01; dnl_lsb = 0.0519968; dnl_worst_code = 192; inl_lsb = 0.0726443; inl_worst_code = 200; fullscale_ma = 5.3494; lsb_ua = 20.978 |
| tt_1p08V_drv1p32V_27C | loop | tt_1p08V_drv1p32V_27C | ugf_mhz = 0.406317; pm_deg = 77.7289; gm_db = 51.0259 |
| tt_1p08V_drv1p32V_27C | startup | tt_1p08V_drv1p32V_27C | settle_us = 2.42293; late_settle_us = 3.09049 |
| tt_1p08V_drv1p32V_27C | rout | tt_1p08V_drv1p32V_27C | rout_mohm = 304.034 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C | vbp_v = 5.4012118729e-01; vbc_v = 3.3714605103e-01; dnl_lsb = 1.27981e-10; dnl_worst_code = 88; inl_lsb = 1.23972e-10; inl_worst_code = 7; fullscale_ma = 6.00144; lsb_ua = 23.5351 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C_sample_1 | vbp_v = 5.4020376638e-01; vbc_v = 3.3920266318e-01; dnl_lsb = 0.0628276; dnl_worst_code = 96; inl_lsb = 0.057107; inl_worst_code = 144; fullscale_ma = 5.99301; lsb_ua = 23.502 |
| tt_1p08V_drv1p32V_27C | array | tt_1p08V_drv1p32V_27C_sample_2 | vbp_v = 5.4087994919e-01; vbc_v = 3.3735206713e-01; dnl_lsb = 0.0530725; dnl_worst_code = 192; inl_lsb = 0.0763727; inl_worst_code = 200; fullscale_ma = 5.96061; lsb_ua = 23.375 |
| tt_1p32V_drv1p08V_27C | loop | tt_1p32V_drv1p08V_27C | ugf_mhz = 0.500751; pm_deg = 79.6578; gm_db = 49.0958 |
| tt_1p32V_drv1p08V_27C | startup | tt_1p32V_drv1p08V_27C | settle_us = 1.73477; late_settle_us = 2.60469 |
| tt_1p32V_drv1p08V_27C | rout | tt_1p32V_drv1p08V_27C | rout_mohm = 505.384 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C | vbp_v = 7.8053656120e-01; vbc_v = 5.6302497148e-01; dnl_lsb = 3.20033e-11; dnl_worst_code = 88; inl_lsb = 3.14926e-11; inl_worst_code = 3; fullscale_ma = 6.00153; lsb_ua = 23.5354 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C_sample_1 | vbp_v = 7.8062543298e-01; vbc_v = 5.6514407260e-01; dnl_lsb = 0.0632369; dnl_worst_code = 96; inl_lsb = 0.0575764; inl_worst_code = 144; fullscale_ma = 5.99298; lsb_ua = 23.5019 |
| tt_1p32V_drv1p08V_27C | array | tt_1p32V_drv1p08V_27C_sample_2 | vbp_v = 7.8128748723e-01; vbc_v = 5.6321614546e-01; dnl_lsb = 0.0533876; dnl_worst_code = 192; inl_lsb = 0.0765713; inl_worst_code = 200; fullscale_ma = 5.96094; lsb_ua = 23.3763 |
| ss_1p08V_0C | glitch | ss_1p08V_0C | area_lsb_ns = 0.655348; area_up_lsb_ns = -0.645774; area_down_lsb_ns = 0.655348; delay_ns = 0.94454; lsb_ua = 21.4916; cs_lift_mv = 19.6107 |
| ff_1p08V_100C | glitch | ff_1p08V_100C | area_lsb_ns = 0.475114; area_up_lsb_ns = -0.468489; area_down_lsb_ns = 0.475114; delay_ns = 0.639383; lsb_ua = 25.7758; cs_lift_mv = 17.1523 |
| ss_1p32V_100C | glitch | ss_1p32V_100C | area_lsb_ns = 0.533576; area_up_lsb_ns = -0.524036; area_down_lsb_ns = 0.533576; delay_ns = 0.681403; lsb_ua = 21.1081; cs_lift_mv = 22.6543 |
| ss_bcs_1p08V_100C | glitch | ss_bcs_1p08V_100C | area_lsb_ns = 0.641648; area_up_lsb_ns = -0.630393; area_down_lsb_ns = 0.641648; delay_ns = 0.931646; lsb_ua = 25.7578; cs_lift_mv = 20.861 |
| ss_bcs_1p08V_0C | glitch | ss_bcs_1p08V_0C | area_lsb_ns = 0.639212; area_up_lsb_ns = -0.631316; area_down_lsb_ns = 0.639212; delay_ns = 0.928626; lsb_ua = 26.225; cs_lift_mv = 19.57 |
| ff_wcs_1p32V_0C | glitch | ff_wcs_1p32V_0C | area_lsb_ns = 0.442982; area_up_lsb_ns = -0.435317; area_down_lsb_ns = 0.442982; delay_ns = 0.488103; lsb_ua = 21.5057; cs_lift_mv = 23.9042 |
| ff_wcs_1p32V_100C | glitch | ff_wcs_1p32V_100C | area_lsb_ns = 0.440933; area_up_lsb_ns = -0.440933; area_down_lsb_ns = 0.439896; delay_ns = 0.516336; lsb_ua = 21.117; cs_lift_mv = 20.7293 |
| tt_1p08V_drv1p32V_27C | glitch | tt_1p08V_drv1p32V_27C | area_lsb_ns = 0.608035; area_up_lsb_ns = -0.599977; area_down_lsb_ns = 0.608035; delay_ns = 0.763092; lsb_ua = 23.5364; cs_lift_mv = 18.5371 |
| tt_1p32V_drv1p08V_27C | glitch | tt_1p32V_drv1p08V_27C | area_lsb_ns = 0.420205; area_up_lsb_ns = -0.414955; area_down_lsb_ns = 0.420205; delay_ns = 0.569342; lsb_ua = 23.5363; cs_lift_mv = 25.4346 |
| tt_1p08V_drv1p32V_27C | step | tt_1p08V_drv1p32V_27C | settle_ns = 2.13885; settle_up_ns = 2.12949; settle_down_ns = 2.13885; hold_end_lsb = -0.00205602; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0562331; feedthrough_255_lsb = 0.0562331; feedthrough_0_lsb = 0.0538881; data_kick_lsb = 0.103477; droop_mv = 12.5453; avdd_droop_mv = 5.54062; drv_droop_mv = 24.5354; ground_mv = 370.991 |
| tt_1p32V_drv1p08V_27C | step | tt_1p32V_drv1p08V_27C | settle_ns = 2.03546; settle_up_ns = 2.02971; settle_down_ns = 2.03546; hold_end_lsb = -0.00225844; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0792843; feedthrough_255_lsb = 0.0779598; feedthrough_0_lsb = 0.0792843; data_kick_lsb = 0.191923; droop_mv = 18.9749; avdd_droop_mv = 6.71625; drv_droop_mv = 16.9363; ground_mv = 487.507 |
<!-- /CROSSINGS -->

## Readings

State of the tree: the working tree at each run's time (column run, UTC, 2026-12-23, 17:42 to
18:22), with the data pins' receiver dac_din (spice/dac_din.sp) and the latch and switch of each
slot as one dac_slice, and the array extracted at 16:59 from the unit of 11:30.

Met at every case: phase margin (least 75.6 deg, ss_bcs_1p08V_0C), start-up (longest 2.93 us,
ss_1p08V_0C), Rout (least 216 MOhm, ss_bcs_1p08V_0C), full scale (5.38 to 6.69 mA), array DNL
with seeds 1 and 2 (largest 0.071 LSB, ff_wcs_1p32V_0C), glitch (largest 0.655 LSB*ns,
ss_1p08V_0C), and the step at both drivers' pair cases: 2.14 ns at tt_1p08V_drv1p32V_27C (data
kick 0.10 LSB, drvdd droop 24.5 mV) and 2.04 ns at tt_1p32V_drv1p08V_27C (data kick 0.19 LSB).
The latter gave no figure in the run of 12:08, before dac_din: with a sg13g2_buf_1 on each data
pin, the pins changing from 255 to 0 kicked the held 255 by 0.617 LSB (1.23 x the band), 0.1 ns
after the launching edge (docs/notes/top-pin-charge.md). The ground pins swing up to 0.49 V
against the board ground within 10 ns of the step's edges at 1.32 V (0.37 V at 1.08 V,
ground_mv; no limit; signoff/pending ground-step).

Design-time probe, not a bench: sizing/design/unit_headroom.sp sets the unit current to
23.53 uA at every corner; with ss transistors and bcs resistors the loop sets 25.76 uA at 100 C
(6.568 mA / 255, the array bench at ss_bcs_1p08V_100C). A copy of the deck with that current,
run in build/crossings/headroom/ with the corner's models, gave a rule R1 margin of 52.7 mV
(60 mV required; 69.0 mV at 23.53 uA at the same corner) and 80.4 mV at ss_bcs_1p08V_0C
(26.22 uA).
