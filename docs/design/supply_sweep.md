# Supply sweep

Design review G1: how the converter's step and glitch depend on what the integrator gives.
`make supply-sweep` runs the step and glitch benches from `sizing/supply_sweep.toml` (a
configuration that CI does not run: it states its cases as its own corners and the
specification's limits again as its own rows, with the cells of signoff/dac.toml) with
`signoff sim ... --corner CASE -j 1`, four runs at once, one run folder a case and bench under
build/supply_sweep/, and `sizing/crossings.py` copies every figure into the tables below. The
array is the drawn one, extracted (C only); every other block is its schematic, with the macro's
own decoupling (spice/dac_decap.sp, docs/design/supplies.md). The "from" column is signoff's
values.csv, which says "schematic" for these runs.

## Cases

The supply model is benches/supplies.inc: each pair through the package, `lpk` on the supply pin
and on the ground pin with 0.5 ohm each; the SoC's core grid across dvdd/dvss at the pins,
`cgrid` with 0.2 ohm; nothing else on avdd and drvdd but the macro's own decoupling. Each case
is a locked corner with these two parameters set:

| case | corner | cgrid (dvdd) | lpk (every pin) |
|---|---|---|---|
| tt_1p20V_27C_grid0p5n | tt_1p20V_27C | 0.5 nF | 1 nH |
| tt_1p20V_27C_grid1n | tt_1p20V_27C | 1 nF | 1 nH |
| tt_1p20V_27C_grid2n | tt_1p20V_27C | 2 nF (the benches' model) | 1 nH |
| tt_1p20V_27C_pkg2nH | tt_1p20V_27C | 2 nF | 2 nH |
| ff_1p32V_0C_grid0p5n | ff_1p32V_0C | 0.5 nF | 1 nH |
| ff_1p32V_0C_grid1n | ff_1p32V_0C | 1 nF | 1 nH |
| ff_1p32V_0C_grid2n | ff_1p32V_0C | 2 nF (the benches' model) | 1 nH |
| ff_1p32V_0C_pkg2nH | ff_1p32V_0C | 2 nF | 2 nH |

Figures: the step bench's settle_ns (limit 3 ns), feedthrough_lsb (held-code clock feedthrough),
data_kick_lsb, the droop across each pair at its pins (droop_mv for dvdd, avdd_droop_mv,
drv_droop_mv) and the grounds' motion against the board (avss_mv, dvss_mv, drvss_mv, ground_mv
the largest); the glitch bench's area_lsb_ns (limit 2.5 LSB*ns) and cs_lift_mv.

## Figures

<!-- CROSSINGS: written by sizing/crossings.py -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C_grid0p5n | step | settle | step.settle_ns | 2.203 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid0p5n/step, 2026-12-24T05:34:06Z to 2026-12-24T05:41:26Z |
| tt_1p20V_27C_grid0p5n | glitch | glitch | glitch.area_lsb_ns | 0.5011 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid0p5n/glitch, 2026-12-24T05:34:06Z to 2026-12-24T05:39:27Z |
| tt_1p20V_27C_grid1n | step | settle | step.settle_ns | 2.216 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid1n/step, 2026-12-24T05:34:06Z to 2026-12-24T05:41:14Z |
| tt_1p20V_27C_grid1n | glitch | glitch | glitch.area_lsb_ns | 0.4968 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid1n/glitch, 2026-12-24T05:34:06Z to 2026-12-24T05:39:24Z |
| tt_1p20V_27C_grid2n | step | settle | step.settle_ns | 2.222 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid2n/step, 2026-12-24T05:39:24Z to 2026-12-24T05:46:42Z |
| tt_1p20V_27C_grid2n | glitch | glitch | glitch.area_lsb_ns | 0.4953 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_grid2n/glitch, 2026-12-24T05:39:27Z to 2026-12-24T05:44:46Z |
| tt_1p20V_27C_pkg2nH | step | settle | step.settle_ns | 3.7 | <= 3 ns | missed on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_pkg2nH/step, 2026-12-24T05:41:14Z to 2026-12-24T05:47:53Z, exit 1 |
| tt_1p20V_27C_pkg2nH | glitch | glitch | glitch.area_lsb_ns | 0.5027 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_pkg2nH/glitch, 2026-12-24T05:41:26Z to 2026-12-24T05:46:50Z |
| ff_1p32V_0C_grid0p5n | step | settle | step.settle_ns | 2.503 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid0p5n/step, 2026-12-24T05:44:46Z to 2026-12-24T05:51:09Z |
| ff_1p32V_0C_grid0p5n | glitch | glitch | glitch.area_lsb_ns | 0.4157 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid0p5n/glitch, 2026-12-24T05:46:42Z to 2026-12-24T05:51:45Z |
| ff_1p32V_0C_grid1n | step | settle | step.settle_ns | 2.132 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid1n/step, 2026-12-24T05:46:50Z to 2026-12-24T05:53:10Z |
| ff_1p32V_0C_grid1n | glitch | glitch | glitch.area_lsb_ns | 0.4229 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid1n/glitch, 2026-12-24T05:47:53Z to 2026-12-24T05:53:17Z |
| ff_1p32V_0C_grid2n | step | settle | step.settle_ns | 2.507 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid2n/step, 2026-12-24T05:51:09Z to 2026-12-24T05:58:08Z |
| ff_1p32V_0C_grid2n | glitch | glitch | glitch.area_lsb_ns | 0.4214 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_grid2n/glitch, 2026-12-24T05:51:45Z to 2026-12-24T05:57:01Z |
| ff_1p32V_0C_pkg2nH | step | settle | step.settle_ns | 4.194 | <= 3 ns | missed on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_pkg2nH/step, 2026-12-24T05:53:10Z to 2026-12-24T05:59:10Z, exit 1 |
| ff_1p32V_0C_pkg2nH | glitch | glitch | glitch.area_lsb_ns | 0.4182 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_pkg2nH/glitch, 2026-12-24T05:53:17Z to 2026-12-24T05:58:42Z |

Every `name = number` line that each simulation printed (run.log, post.log):

| case | bench | simulation | printed |
|---|---|---|---|
| tt_1p20V_27C_grid0p5n | step | tt_1p20V_27C_grid0p5n | settle_ns = 2.2033; settle_up_ns = 2.20041; settle_down_ns = 2.2033; hold_end_lsb = -0.00289189; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0665472; feedthrough_255_lsb = 0.065508; feedthrough_0_lsb = 0.0665472; data_kick_lsb = 0.143652; droop_mv = 22.9916; avdd_droop_mv = 36.6714; drv_droop_mv = 79.5352; avss_mv = 385.576; dvss_mv = 404.809; drvss_mv = 424.242; ground_mv = 424.242 |
| tt_1p20V_27C_grid0p5n | glitch | tt_1p20V_27C_grid0p5n | area_lsb_ns = 0.501094; area_up_lsb_ns = -0.483203; area_down_lsb_ns = 0.501094; delay_ns = 0.66412; lsb_ua = 23.5393; cs_lift_mv = 19.4778 |
| tt_1p20V_27C_grid1n | step | tt_1p20V_27C_grid1n | settle_ns = 2.2162; settle_up_ns = 2.20224; settle_down_ns = 2.2162; hold_end_lsb = -0.00249832; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0666485; feedthrough_255_lsb = 0.0654258; feedthrough_0_lsb = 0.0666485; data_kick_lsb = 0.143908; droop_mv = 17.0317; avdd_droop_mv = 36.7313; drv_droop_mv = 80.0868; avss_mv = 385.064; dvss_mv = 398.687; drvss_mv = 422.985; ground_mv = 422.985 |
| tt_1p20V_27C_grid1n | glitch | tt_1p20V_27C_grid1n | area_lsb_ns = 0.496781; area_up_lsb_ns = -0.486579; area_down_lsb_ns = 0.496781; delay_ns = 0.664308; lsb_ua = 23.536; cs_lift_mv = 19.4475 |
| tt_1p20V_27C_grid2n | step | tt_1p20V_27C_grid2n | settle_ns = 2.22223; settle_up_ns = 2.22223; settle_down_ns = 2.2037; hold_end_lsb = -0.00222556; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0667257; feedthrough_255_lsb = 0.0653898; feedthrough_0_lsb = 0.0667257; data_kick_lsb = 0.144109; droop_mv = 14.3832; avdd_droop_mv = 38.2315; drv_droop_mv = 80.7023; avss_mv = 381.506; dvss_mv = 404.573; drvss_mv = 432.997; ground_mv = 432.997 |
| tt_1p20V_27C_grid2n | glitch | tt_1p20V_27C_grid2n | area_lsb_ns = 0.495257; area_up_lsb_ns = -0.487224; area_down_lsb_ns = 0.495257; delay_ns = 0.664206; lsb_ua = 23.5361; cs_lift_mv = 19.5229 |
| tt_1p20V_27C_pkg2nH | step | tt_1p20V_27C_pkg2nH | settle_ns = 3.70045; settle_up_ns = 3.69599; settle_down_ns = 3.70045; hold_end_lsb = -0.00149754; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0800373; feedthrough_255_lsb = 0.0800373; feedthrough_0_lsb = 0.0793175; data_kick_lsb = 0.181693; droop_mv = 13.9466; avdd_droop_mv = 29.9226; drv_droop_mv = 93.6551; avss_mv = 339.478; dvss_mv = 445.447; drvss_mv = 445.652; ground_mv = 445.652 |
| tt_1p20V_27C_pkg2nH | glitch | tt_1p20V_27C_pkg2nH | area_lsb_ns = 0.502725; area_up_lsb_ns = -0.495101; area_down_lsb_ns = 0.502725; delay_ns = 0.664089; lsb_ua = 23.5371; cs_lift_mv = 27.1795 |
| ff_1p32V_0C_grid0p5n | step | ff_1p32V_0C_grid0p5n | settle_ns = 2.50334; settle_up_ns = 2.50334; settle_down_ns = 2.13392; hold_end_lsb = -0.00244421; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0866311; feedthrough_255_lsb = 0.0866311; feedthrough_0_lsb = 0.0847892; data_kick_lsb = 0.206817; droop_mv = 31.4308; avdd_droop_mv = 35.9368; drv_droop_mv = 130.087; avss_mv = 339.024; dvss_mv = 467.718; drvss_mv = 478.108; ground_mv = 478.108 |
| ff_1p32V_0C_grid0p5n | glitch | ff_1p32V_0C_grid0p5n | area_lsb_ns = 0.415669; area_up_lsb_ns = -0.399217; area_down_lsb_ns = 0.415669; delay_ns = 0.490614; lsb_ua = 26.2475; cs_lift_mv = 23.9516 |
| ff_1p32V_0C_grid1n | step | ff_1p32V_0C_grid1n | settle_ns = 2.1322; settle_up_ns = 2.13217; settle_down_ns = 2.1322; hold_end_lsb = -0.00198365; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0849894; feedthrough_255_lsb = 0.0838018; feedthrough_0_lsb = 0.0849894; data_kick_lsb = 0.206862; droop_mv = 24.7486; avdd_droop_mv = 35.7519; drv_droop_mv = 130.631; avss_mv = 340.111; dvss_mv = 464.672; drvss_mv = 478.161; ground_mv = 478.161 |
| ff_1p32V_0C_grid1n | glitch | ff_1p32V_0C_grid1n | area_lsb_ns = 0.422904; area_up_lsb_ns = -0.414112; area_down_lsb_ns = 0.422904; delay_ns = 0.490829; lsb_ua = 26.2437; cs_lift_mv = 24.1109 |
| ff_1p32V_0C_grid2n | step | ff_1p32V_0C_grid2n | settle_ns = 2.507; settle_up_ns = 2.507; settle_down_ns = 2.50638; hold_end_lsb = -0.00177072; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0843952; feedthrough_255_lsb = 0.0835234; feedthrough_0_lsb = 0.0843952; data_kick_lsb = 0.20757; droop_mv = 21.4408; avdd_droop_mv = 36.65; drv_droop_mv = 131.024; avss_mv = 338.469; dvss_mv = 466.247; drvss_mv = 482.481; ground_mv = 482.481 |
| ff_1p32V_0C_grid2n | glitch | ff_1p32V_0C_grid2n | area_lsb_ns = 0.421384; area_up_lsb_ns = -0.415241; area_down_lsb_ns = 0.421384; delay_ns = 0.490801; lsb_ua = 26.2437; cs_lift_mv = 24.1293 |
| ff_1p32V_0C_pkg2nH | step | ff_1p32V_0C_pkg2nH | settle_ns = 4.19401; settle_up_ns = 4.18658; settle_down_ns = 4.19401; hold_end_lsb = -0.00128878; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.110001; feedthrough_255_lsb = 0.108404; feedthrough_0_lsb = 0.110001; data_kick_lsb = 0.266027; droop_mv = 21.3578; avdd_droop_mv = 31.6112; drv_droop_mv = 142.272; avss_mv = 268.327; dvss_mv = 453.322; drvss_mv = 468.107; ground_mv = 468.107 |
| ff_1p32V_0C_pkg2nH | glitch | ff_1p32V_0C_pkg2nH | area_lsb_ns = 0.418162; area_up_lsb_ns = -0.418162; area_down_lsb_ns = 0.410046; delay_ns = 0.490892; lsb_ua = 26.2448; cs_lift_mv = 35.2806 |
<!-- /CROSSINGS -->

## What the runs show

From the runs in the table (`make supply-sweep`, 2026-12-24, schematic with the extracted array):

| case | settle | feedthrough | data kick | droop dvdd / avdd / drvdd | ground_mv | glitch | cs lift |
|---|---|---|---|---|---|---|---|
| tt, grid 0.5 nF | 2.203 ns | 0.067 LSB | 0.144 LSB | 23.0 / 36.7 / 79.5 mV | 424 | 0.501 LSB*ns | 19.5 mV |
| tt, grid 1 nF | 2.216 ns | 0.067 LSB | 0.144 LSB | 17.0 / 36.7 / 80.1 mV | 423 | 0.497 LSB*ns | 19.4 mV |
| tt, grid 2 nF | 2.222 ns | 0.067 LSB | 0.144 LSB | 14.4 / 38.2 / 80.7 mV | 433 | 0.495 LSB*ns | 19.5 mV |
| tt, 2 nH package | **3.700 ns** | 0.080 LSB | 0.182 LSB | 13.9 / 29.9 / 93.7 mV | 446 | 0.503 LSB*ns | 27.2 mV |
| ff 0 C, grid 0.5 nF | 2.503 ns | 0.087 LSB | 0.207 LSB | 31.4 / 35.9 / 130.1 mV | 478 | 0.416 LSB*ns | 24.0 mV |
| ff 0 C, grid 1 nF | 2.132 ns | 0.085 LSB | 0.207 LSB | 24.7 / 35.8 / 130.6 mV | 478 | 0.423 LSB*ns | 24.1 mV |
| ff 0 C, grid 2 nF | 2.507 ns | 0.084 LSB | 0.208 LSB | 21.4 / 36.7 / 131.0 mV | 482 | 0.421 LSB*ns | 24.1 mV |
| ff 0 C, 2 nH package | **4.194 ns** | 0.110 LSB | 0.266 LSB | 21.4 / 31.6 / 142.3 mV | 468 | 0.418 LSB*ns | 35.3 mV |

- The core grid's decoupling: from 2 nF down to 0.5 nF, dvdd's droop grows (14.4 to 23.0 mV at
  tt, 21.4 to 31.4 mV at ff 0 C) and nothing else moves: settle, feedthrough, data kick and
  glitch stay within a few per cent. dvdd carries the clock, the decoder and the flip-flops,
  whose supply the outputs see only weakly. The settle figure at ff 0 C (2.50, 2.13, 2.51 ns) is
  not monotonic: it is the last entry into the 0.5 LSB band, and a ring that just touches the
  band's edge moves it by a few hundred ps; all three are within 3 ns.
- The package: with 2 nH on every pin the step settles in 3.70 ns at tt and 4.19 ns at ff 0 C,
  over the 3 ns limit. dac_decap's damping resistors are sized for 1 nH per pin (critical
  damping of the bulk against 2 nH of loop, docs/design/supplies.md); with twice the inductance
  the tanks ring at 1/sqrt(2) of their frequency, under-damped, into the settling window. The
  datasheet therefore requires at most 1 nH (with 0.5 ohm) per supply and ground pin, as the
  benches model; the held-code feedthrough (0.110 LSB) and the glitch stay met at 2 nH.
- The grounds move against the board by 0.42 to 0.48 V for under one cycle after a full-scale
  step in every case (signoff/pending `ground-step`).

Not run: the slow corners (the step settled at 2.55 and 2.38 ns there with the benches' model,
docs/design/supplies.md), mismatch, a package inductance between 1 and 2 nH, and the core grid
below 0.5 nF.
