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

<!-- CROSSINGS: written by sizing/crossings.py (make crossings-doc) -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| ss_1p08V_0C | loop | phase_margin | loop.pm_deg | 78.54 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p08V_0C/loop, 2026-12-23T12:38:56Z to 2026-12-23T12:39:11Z |
| ss_1p08V_0C | startup | startup | startup.settle_us | 2.929 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p08V_0C/startup, 2026-12-23T12:38:56Z to 2026-12-23T12:39:26Z |
| ss_1p08V_0C | rout | rout | rout.rout_mohm | 292.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p08V_0C/rout, 2026-12-23T12:39:11Z to 2026-12-23T12:39:12Z |
| ss_1p08V_0C | array | array_dnl | array.dnl_lsb | 3.562e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T12:39:12Z to 2026-12-23T12:39:31Z |
| ss_1p08V_0C | array | fullscale | array.fullscale_ma | 5.48 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T12:39:12Z to 2026-12-23T12:39:31Z |
| ss_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06846 (sample 1), 0.05536 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p08V_0C/array, 2026-12-23T12:39:12Z to 2026-12-23T12:39:31Z |
| ff_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.69 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_1p08V_100C/loop, 2026-12-23T12:39:26Z to 2026-12-23T12:39:44Z |
| ff_1p08V_100C | startup | startup | startup.settle_us | 2.066 | <= 10 us | met on the schematic | schematic | build/crossings/ff_1p08V_100C/startup, 2026-12-23T12:39:31Z to 2026-12-23T12:40:04Z |
| ff_1p08V_100C | rout | rout | rout.rout_mohm | 278.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_1p08V_100C/rout, 2026-12-23T12:39:44Z to 2026-12-23T12:39:44Z |
| ff_1p08V_100C | array | array_dnl | array.dnl_lsb | 3.247e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T12:39:44Z to 2026-12-23T12:39:59Z |
| ff_1p08V_100C | array | fullscale | array.fullscale_ma | 6.572 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T12:39:44Z to 2026-12-23T12:39:59Z |
| ff_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05362 (sample 1), 0.04972 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_1p08V_100C/array, 2026-12-23T12:39:44Z to 2026-12-23T12:39:59Z |
| ss_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.37 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_1p32V_100C/loop, 2026-12-23T12:39:59Z to 2026-12-23T12:40:16Z |
| ss_1p32V_100C | startup | startup | startup.settle_us | 1.911 | <= 10 us | met on the schematic | schematic | build/crossings/ss_1p32V_100C/startup, 2026-12-23T12:40:04Z to 2026-12-23T12:40:35Z |
| ss_1p32V_100C | rout | rout | rout.rout_mohm | 700.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_1p32V_100C/rout, 2026-12-23T12:40:16Z to 2026-12-23T12:40:17Z |
| ss_1p32V_100C | array | array_dnl | array.dnl_lsb | 3.389e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T12:40:17Z to 2026-12-23T12:40:33Z |
| ss_1p32V_100C | array | fullscale | array.fullscale_ma | 5.382 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T12:40:17Z to 2026-12-23T12:40:33Z |
| ss_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05694 (sample 1), 0.0513 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_1p32V_100C/array, 2026-12-23T12:40:17Z to 2026-12-23T12:40:33Z |
| ss_bcs_1p08V_100C | loop | phase_margin | loop.pm_deg | 77.72 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/loop, 2026-12-23T12:40:33Z to 2026-12-23T12:40:52Z |
| ss_bcs_1p08V_100C | startup | startup | startup.settle_us | 2.814 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/startup, 2026-12-23T12:40:35Z to 2026-12-23T12:41:06Z |
| ss_bcs_1p08V_100C | rout | rout | rout.rout_mohm | 281.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/rout, 2026-12-23T12:40:52Z to 2026-12-23T12:40:53Z |
| ss_bcs_1p08V_100C | array | array_dnl | array.dnl_lsb | 2.875e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T12:40:53Z to 2026-12-23T12:41:12Z |
| ss_bcs_1p08V_100C | array | fullscale | array.fullscale_ma | 6.568 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T12:40:53Z to 2026-12-23T12:41:12Z |
| ss_bcs_1p08V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05176 (sample 1), 0.04897 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/array, 2026-12-23T12:40:53Z to 2026-12-23T12:41:12Z |
| ss_bcs_1p08V_0C | loop | phase_margin | loop.pm_deg | 75.59 | >= 55 deg | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/loop, 2026-12-23T12:41:06Z to 2026-12-23T12:41:27Z |
| ss_bcs_1p08V_0C | startup | startup | startup.settle_us | 2.43 | <= 10 us | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/startup, 2026-12-23T12:41:12Z to 2026-12-23T12:41:48Z |
| ss_bcs_1p08V_0C | rout | rout | rout.rout_mohm | 215.9 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/rout, 2026-12-23T12:41:27Z to 2026-12-23T12:41:28Z |
| ss_bcs_1p08V_0C | array | array_dnl | array.dnl_lsb | 3e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T12:41:28Z to 2026-12-23T12:41:47Z |
| ss_bcs_1p08V_0C | array | fullscale | array.fullscale_ma | 6.687 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T12:41:28Z to 2026-12-23T12:41:47Z |
| ss_bcs_1p08V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.06251 (sample 1), 0.05282 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/array, 2026-12-23T12:41:28Z to 2026-12-23T12:41:47Z |
| ff_wcs_1p32V_0C | loop | phase_margin | loop.pm_deg | 81.69 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/loop, 2026-12-23T12:41:47Z to 2026-12-23T12:42:05Z |
| ff_wcs_1p32V_0C | startup | startup | startup.settle_us | 1.883 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/startup, 2026-12-23T12:41:48Z to 2026-12-23T12:42:18Z |
| ff_wcs_1p32V_0C | rout | rout | rout.rout_mohm | 481.7 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/rout, 2026-12-23T12:42:05Z to 2026-12-23T12:42:06Z |
| ff_wcs_1p32V_0C | array | array_dnl | array.dnl_lsb | 2.509e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T12:42:06Z to 2026-12-23T12:42:26Z |
| ff_wcs_1p32V_0C | array | fullscale | array.fullscale_ma | 5.484 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T12:42:06Z to 2026-12-23T12:42:26Z |
| ff_wcs_1p32V_0C | array | array_dnl_mismatch | array.dnl_lsb | 0.07059 (sample 1), 0.05617 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/array, 2026-12-23T12:42:06Z to 2026-12-23T12:42:26Z |
| ff_wcs_1p32V_100C | loop | phase_margin | loop.pm_deg | 81.79 | >= 55 deg | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/loop, 2026-12-23T12:42:18Z to 2026-12-23T12:42:33Z |
| ff_wcs_1p32V_100C | startup | startup | startup.settle_us | 2.139 | <= 10 us | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/startup, 2026-12-23T12:42:26Z to 2026-12-23T12:42:57Z |
| ff_wcs_1p32V_100C | rout | rout | rout.rout_mohm | 532.6 | >= 2 MOhm | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/rout, 2026-12-23T12:42:33Z to 2026-12-23T12:42:34Z |
| ff_wcs_1p32V_100C | array | array_dnl | array.dnl_lsb | 1.07e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T12:42:34Z to 2026-12-23T12:42:49Z |
| ff_wcs_1p32V_100C | array | fullscale | array.fullscale_ma | 5.385 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T12:42:34Z to 2026-12-23T12:42:49Z |
| ff_wcs_1p32V_100C | array | array_dnl_mismatch | array.dnl_lsb | 0.05886 (sample 1), 0.052 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/array, 2026-12-23T12:42:34Z to 2026-12-23T12:42:49Z |
| tt_1p08V_drv1p32V_27C | loop | phase_margin | loop.pm_deg | 77.73 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/loop, 2026-12-23T12:42:49Z to 2026-12-23T12:43:05Z |
| tt_1p08V_drv1p32V_27C | startup | startup | startup.settle_us | 2.423 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/startup, 2026-12-23T12:42:57Z to 2026-12-23T12:43:29Z |
| tt_1p08V_drv1p32V_27C | rout | rout | rout.rout_mohm | 304 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/rout, 2026-12-23T12:43:05Z to 2026-12-23T12:43:06Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl | array.dnl_lsb | 1.28e-10 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T12:43:06Z to 2026-12-23T12:43:25Z |
| tt_1p08V_drv1p32V_27C | array | fullscale | array.fullscale_ma | 6.001 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T12:43:06Z to 2026-12-23T12:43:25Z |
| tt_1p08V_drv1p32V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06283 (sample 1), 0.05307 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/array, 2026-12-23T12:43:06Z to 2026-12-23T12:43:25Z |
| tt_1p32V_drv1p08V_27C | loop | phase_margin | loop.pm_deg | 79.66 | >= 55 deg | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/loop, 2026-12-23T12:43:26Z to 2026-12-23T12:43:45Z |
| tt_1p32V_drv1p08V_27C | startup | startup | startup.settle_us | 1.735 | <= 10 us | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/startup, 2026-12-23T12:43:29Z to 2026-12-23T12:44:04Z |
| tt_1p32V_drv1p08V_27C | rout | rout | rout.rout_mohm | 505.4 | >= 2 MOhm | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/rout, 2026-12-23T12:43:45Z to 2026-12-23T12:43:46Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl | array.dnl_lsb | 3.2e-11 | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T12:43:46Z to 2026-12-23T12:44:10Z |
| tt_1p32V_drv1p08V_27C | array | fullscale | array.fullscale_ma | 6.002 | >= 5.1 and <= 6.9 mA | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T12:43:46Z to 2026-12-23T12:44:10Z |
| tt_1p32V_drv1p08V_27C | array | array_dnl_mismatch | array.dnl_lsb | 0.06324 (sample 1), 0.05339 (sample 2) | <= 0.5 LSB | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/array, 2026-12-23T12:43:46Z to 2026-12-23T12:44:10Z |
| ss_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6553 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p08V_0C/glitch, 2026-12-23T11:37:17Z to 2026-12-23T11:42:26Z |
| ff_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4753 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_1p08V_100C/glitch, 2026-12-23T11:37:17Z to 2026-12-23T11:41:19Z |
| ss_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.5337 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_1p32V_100C/glitch, 2026-12-23T11:41:19Z to 2026-12-23T11:46:08Z |
| ss_bcs_1p08V_100C | glitch | glitch | glitch.area_lsb_ns | 0.6417 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_100C/glitch, 2026-12-23T11:42:26Z to 2026-12-23T11:48:14Z |
| ss_bcs_1p08V_0C | glitch | glitch | glitch.area_lsb_ns | 0.6391 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ss_bcs_1p08V_0C/glitch, 2026-12-23T11:46:08Z to 2026-12-23T11:51:14Z |
| ff_wcs_1p32V_0C | glitch | glitch | glitch.area_lsb_ns | 0.4421 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_0C/glitch, 2026-12-23T11:48:14Z to 2026-12-23T11:52:52Z |
| ff_wcs_1p32V_100C | glitch | glitch | glitch.area_lsb_ns | 0.4417 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/ff_wcs_1p32V_100C/glitch, 2026-12-23T11:51:14Z to 2026-12-23T11:56:46Z |
| tt_1p08V_drv1p32V_27C | glitch | glitch | glitch.area_lsb_ns | 0.6076 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/glitch, 2026-12-23T11:52:52Z to 2026-12-23T11:58:30Z |
| tt_1p32V_drv1p08V_27C | glitch | glitch | glitch.area_lsb_ns | 0.4212 | <= 2.5 LSB*ns | met on the schematic | schematic | build/crossings/tt_1p32V_drv1p08V_27C/glitch, 2026-12-23T11:56:46Z to 2026-12-23T12:01:32Z |
| tt_1p08V_drv1p32V_27C | step | settle | step.settle_ns | 2.142 | <= 3 ns | met on the schematic | schematic | build/crossings/tt_1p08V_drv1p32V_27C/step, 2026-12-23T11:58:30Z to 2026-12-23T12:04:39Z |
| tt_1p32V_drv1p08V_27C | step | settle | step.settle_ns | no value | <= 3 ns | not measured | - | build/crossings/tt_1p32V_drv1p08V_27C/step, 2026-12-23T12:01:32Z to 2026-12-23T12:08:16Z, exit 1 |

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
| ss_1p08V_0C | glitch | ss_1p08V_0C | area_lsb_ns = 0.65531; area_up_lsb_ns = -0.645709; area_down_lsb_ns = 0.65531; delay_ns = 0.9446; lsb_ua = 21.4916; cs_lift_mv = 19.5811 |
| ff_1p08V_100C | glitch | ff_1p08V_100C | area_lsb_ns = 0.475251; area_up_lsb_ns = -0.468493; area_down_lsb_ns = 0.475251; delay_ns = 0.639412; lsb_ua = 25.7758; cs_lift_mv = 17.1019 |
| ss_1p32V_100C | glitch | ss_1p32V_100C | area_lsb_ns = 0.533705; area_up_lsb_ns = -0.524604; area_down_lsb_ns = 0.533705; delay_ns = 0.681423; lsb_ua = 21.1081; cs_lift_mv = 22.6349 |
| ss_bcs_1p08V_100C | glitch | ss_bcs_1p08V_100C | area_lsb_ns = 0.641721; area_up_lsb_ns = -0.630486; area_down_lsb_ns = 0.641721; delay_ns = 0.931653; lsb_ua = 25.7578; cs_lift_mv = 20.8537 |
| ss_bcs_1p08V_0C | glitch | ss_bcs_1p08V_0C | area_lsb_ns = 0.639147; area_up_lsb_ns = -0.631162; area_down_lsb_ns = 0.639147; delay_ns = 0.928631; lsb_ua = 26.225; cs_lift_mv = 19.523 |
| ff_wcs_1p32V_0C | glitch | ff_wcs_1p32V_0C | area_lsb_ns = 0.442076; area_up_lsb_ns = -0.436088; area_down_lsb_ns = 0.442076; delay_ns = 0.488098; lsb_ua = 21.5057; cs_lift_mv = 23.7458 |
| ff_wcs_1p32V_100C | glitch | ff_wcs_1p32V_100C | area_lsb_ns = 0.441706; area_up_lsb_ns = -0.441706; area_down_lsb_ns = 0.439767; delay_ns = 0.516393; lsb_ua = 21.117; cs_lift_mv = 20.6719 |
| tt_1p08V_drv1p32V_27C | glitch | tt_1p08V_drv1p32V_27C | area_lsb_ns = 0.607553; area_up_lsb_ns = -0.597639; area_down_lsb_ns = 0.607553; delay_ns = 0.763022; lsb_ua = 23.5364; cs_lift_mv = 18.5129 |
| tt_1p32V_drv1p08V_27C | glitch | tt_1p32V_drv1p08V_27C | area_lsb_ns = 0.421178; area_up_lsb_ns = -0.412272; area_down_lsb_ns = 0.421178; delay_ns = 0.569356; lsb_ua = 23.5363; cs_lift_mv = 25.3833 |
| tt_1p08V_drv1p32V_27C | step | tt_1p08V_drv1p32V_27C | settle_ns = 2.1424; settle_up_ns = 2.13777; settle_down_ns = 2.1424; hold_end_lsb = -0.00188312; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0557075; feedthrough_255_lsb = 0.0557075; feedthrough_0_lsb = 0.0539914; data_kick_lsb = 0.410504; droop_mv = 12.5466; avdd_droop_mv = 5.47591; drv_droop_mv = 24.5278; ground_mv = 367.875 |
| tt_1p32V_drv1p08V_27C | step | tt_1p32V_drv1p08V_27C | post.log: post step: can't measure: settled only 4.874 ns before the end of the window: too short to tell; in the window's second half the output still strays 1.23 x the band |
<!-- /CROSSINGS -->

## Readings

State of the tree: the working tree at each run's time (column run, UTC, 2026-12-23): the bias
and array benches 12:39 to 12:44, glitch and step 11:37 to 12:08, all after the last change to
spice/ (spice/dac_unit.sp, 11:30) and with the array extracted at 11:37 from that unit.

Met at every case: phase margin (least 75.6 deg, ss_bcs_1p08V_0C), start-up (longest 2.93 us,
ss_1p08V_0C), Rout (least 216 MOhm, ss_bcs_1p08V_0C), full scale (5.38 to 6.69 mA), array DNL
with seeds 1 and 2 (largest 0.071 LSB, ff_wcs_1p32V_0C), glitch (largest 0.655 LSB*ns,
ss_1p08V_0C; cs lift at most 25.4 mV), and the step at tt_1p08V_drv1p32V_27C (2.14 ns, drvdd
droop 24.5 mV).

Not measured: the step at tt_1p32V_drv1p08V_27C. The up step settles, then leaves the 0.5 LSB
band 4.87 ns before the window's end: 0.617 LSB (1.23 x the band) 0.1 ns after the launching
edge at which the data pins change from 255 to 0, while the output code is still 255. The cycle
before it, with the data unchanged, moves 0.077 LSB. The same kick is 0.411 LSB at
tt_1p08V_drv1p32V_27C (data_kick_lsb), so it grows with dvdd, and the data inputs' buffers and
the decoder on dvdd are the likely source; the drivers' pair is not the cause. Two runs on the
tree of 11:19 (array schematic in the first, extracted in the second, spice/dac_unit.sp not yet
saved at 11:30) gave the same miss with no crossing: `signoff sim sizing/crossings.toml step
--corner tt_1p32V_drv1p08V_27C --at drvdd=1.32` (build/crossings/ref/tt_1p32V_step) 1.22 x the
band, and `signoff sim signoff/dac.toml step --corner ff_1p32V_0C` (build/crossings/ref/
ff_1p32V_0C_step) 1.43 x; at tt_1p32V_drv1p08V_27C on that tree it was 1.15 x. The ground pins
swing up to 0.49 V against the board ground within 10 ns of the step's edges at 1.32 V (0.37 V at
1.08 V, ground_mv; no limit).

Design-time probe, not a bench: sizing/design/unit_headroom.sp sets the unit current to
23.53 uA at every corner; with ss transistors and bcs resistors the loop sets 25.76 uA at 100 C
(6.568 mA / 255, the array bench at ss_bcs_1p08V_100C). A copy of the deck with that current,
run in build/crossings/headroom/ with the corner's models, gave a rule R1 margin of 52.7 mV
(60 mV required; 69.0 mV at 23.53 uA at the same corner) and 80.4 mV at ss_bcs_1p08V_0C
(26.22 uA).
