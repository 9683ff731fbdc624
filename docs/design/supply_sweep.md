# Supply sweep

Design review G1 and H5: how the converter's step and glitch depend on the package the integrator
gives. `make supply-sweep` runs the step and glitch benches from `sizing/supply_sweep.toml` (a
configuration that CI does not run: it states its cases as its own corners and the
specification's limits again as its own rows, with the cells of signoff/dac.toml) with
`signoff sim ... --corner CASE -j 1`, six runs at once, one run folder a case and bench under
build/supply_sweep/, and `sizing/crossings.py` copies every figure into the tables below. The
array is the drawn one, extracted (C only); every other block is its schematic, with the macro's
own decoupling (spice/dac_decap.sp as it stood then: 1 um bulk on the kit's rf cards, since replaced
by the quasi-static cards with the rf cards' resistance in series, docs/design/supplies.md; avdd 369 pF behind 2.5 ohm,
drvdd 1.48 nF behind 1.25 ohm; docs/design/supplies.md). The "from" column is signoff's
values.csv, which says "schematic" for these runs.

## Cases

The supply model is benches/supplies.inc: each pair through the package, `rpk` and `lpk` on the
supply pin and the same on the ground pin; the SoC's core grid across dvdd/dvss at the pins,
2 nF with 0.2 ohm; nothing else on avdd and drvdd but the macro's own decoupling. The window that
the datasheet states is 0 to 0.5 ohm and 0.5 to 1 nH a pin; each case is a locked corner at one
corner of that window, and one case at typical lies outside it, at 2 nH:

| case | corner | rpk (every pin) | lpk (every pin) |
|---|---|---|---|
| CORNER_r0_l0p5n | tt_1p20V_27C, ss_1p08V_100C, ff_1p32V_0C | 0 (1e-12 ohm in ngspice) | 0.5 nH |
| CORNER_r0_l1n | same three | 0 | 1 nH |
| CORNER_r0p5_l0p5n | same three | 0.5 ohm | 0.5 nH |
| CORNER_r0p5_l1n | same three | 0.5 ohm | 1 nH (the benches' model) |
| tt_1p20V_27C_r0p5_l2n | tt_1p20V_27C | 0.5 ohm | 2 nH, outside the window |

Figures: the step bench's settle_ns (limit 3 ns), feedthrough_lsb (held-code clock feedthrough),
data_kick_lsb, the droop across each pair at its pins (droop_mv for dvdd, avdd_droop_mv,
drv_droop_mv) and the grounds' motion against the board (avss_mv, dvss_mv, drvss_mv, ground_mv
the largest); the glitch bench's area_lsb_ns (limit 2.5 LSB*ns) and cs_lift_mv.

## Figures

<!-- CROSSINGS: written by sizing/crossings.py -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C_r0_l0p5n | step | settle | step.settle_ns | 2.481 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0_l0p5n/step, 2026-12-24T15:56:31Z to 2026-12-24T16:06:46Z |
| tt_1p20V_27C_r0_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.4855 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0_l0p5n/glitch, 2026-12-24T15:56:31Z to 2026-12-24T16:04:20Z |
| tt_1p20V_27C_r0_l1n | step | settle | step.settle_ns | 2.198 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0_l1n/step, 2026-12-24T15:56:31Z to 2026-12-24T16:07:10Z |
| tt_1p20V_27C_r0_l1n | glitch | glitch | glitch.area_lsb_ns | 0.4913 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0_l1n/glitch, 2026-12-24T15:56:31Z to 2026-12-24T16:04:07Z |
| tt_1p20V_27C_r0p5_l0p5n | step | settle | step.settle_ns | 2.046 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l0p5n/step, 2026-12-24T15:56:31Z to 2026-12-24T16:05:56Z |
| tt_1p20V_27C_r0p5_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.4874 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l0p5n/glitch, 2026-12-24T15:56:31Z to 2026-12-24T16:03:57Z |
| tt_1p20V_27C_r0p5_l1n | step | settle | step.settle_ns | 2.001 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l1n/step, 2026-12-24T16:03:57Z to 2026-12-24T16:17:05Z |
| tt_1p20V_27C_r0p5_l1n | glitch | glitch | glitch.area_lsb_ns | 0.4946 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l1n/glitch, 2026-12-24T16:04:07Z to 2026-12-24T16:14:34Z |
| ss_1p08V_100C_r0_l0p5n | step | settle | step.settle_ns | 2.12 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0_l0p5n/step, 2026-12-24T16:04:20Z to 2026-12-24T16:17:03Z |
| ss_1p08V_100C_r0_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.6728 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0_l0p5n/glitch, 2026-12-24T16:05:56Z to 2026-12-24T16:16:54Z |
| ss_1p08V_100C_r0_l1n | step | settle | step.settle_ns | 2.523 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0_l1n/step, 2026-12-24T16:06:46Z to 2026-12-24T16:19:41Z |
| ss_1p08V_100C_r0_l1n | glitch | glitch | glitch.area_lsb_ns | 0.6623 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0_l1n/glitch, 2026-12-24T16:07:10Z to 2026-12-24T16:17:34Z |
| ss_1p08V_100C_r0p5_l0p5n | step | settle | step.settle_ns | 2.14 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0p5_l0p5n/step, 2026-12-24T16:14:34Z to 2026-12-24T16:27:45Z |
| ss_1p08V_100C_r0p5_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.6695 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0p5_l0p5n/glitch, 2026-12-24T16:16:54Z to 2026-12-24T16:28:49Z |
| ss_1p08V_100C_r0p5_l1n | step | settle | step.settle_ns | 2.444 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0p5_l1n/step, 2026-12-24T16:17:03Z to 2026-12-24T16:31:38Z |
| ss_1p08V_100C_r0p5_l1n | glitch | glitch | glitch.area_lsb_ns | 0.6649 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ss_1p08V_100C_r0p5_l1n/glitch, 2026-12-24T16:17:05Z to 2026-12-24T16:28:45Z |
| ff_1p32V_0C_r0_l0p5n | step | settle | step.settle_ns | 2.572 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0_l0p5n/step, 2026-12-24T16:17:34Z to 2026-12-24T16:32:26Z |
| ff_1p32V_0C_r0_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.4046 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0_l0p5n/glitch, 2026-12-24T16:19:41Z to 2026-12-24T16:32:24Z |
| ff_1p32V_0C_r0_l1n | step | settle | step.settle_ns | 2.499 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0_l1n/step, 2026-12-24T16:27:45Z to 2026-12-24T16:40:42Z |
| ff_1p32V_0C_r0_l1n | glitch | glitch | glitch.area_lsb_ns | 0.413 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0_l1n/glitch, 2026-12-24T16:28:45Z to 2026-12-24T16:40:52Z |
| ff_1p32V_0C_r0p5_l0p5n | step | settle | step.settle_ns | 1.868 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0p5_l0p5n/step, 2026-12-24T16:28:49Z to 2026-12-24T16:42:45Z |
| ff_1p32V_0C_r0p5_l0p5n | glitch | glitch | glitch.area_lsb_ns | 0.4036 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0p5_l0p5n/glitch, 2026-12-24T16:31:38Z to 2026-12-24T16:43:52Z |
| ff_1p32V_0C_r0p5_l1n | step | settle | step.settle_ns | 2.221 | <= 3 ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0p5_l1n/step, 2026-12-24T16:32:25Z to 2026-12-24T16:44:47Z |
| ff_1p32V_0C_r0p5_l1n | glitch | glitch | glitch.area_lsb_ns | 0.4223 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/ff_1p32V_0C_r0p5_l1n/glitch, 2026-12-24T16:32:26Z to 2026-12-24T16:43:56Z |
| tt_1p20V_27C_r0p5_l2n | step | settle | step.settle_ns | 3.894 | <= 3 ns | missed on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l2n/step, 2026-12-24T16:40:42Z to 2026-12-24T16:51:40Z, exit 1 |
| tt_1p20V_27C_r0p5_l2n | glitch | glitch | glitch.area_lsb_ns | 0.5028 | <= 2.5 LSB*ns | met on the schematic | schematic | build/supply_sweep/tt_1p20V_27C_r0p5_l2n/glitch, 2026-12-24T16:40:52Z to 2026-12-24T16:50:22Z |

Every `name = number` line that each simulation printed (run.log, post.log):

| case | bench | simulation | printed |
|---|---|---|---|
| tt_1p20V_27C_r0_l0p5n | step | tt_1p20V_27C_r0_l0p5n | settle_ns = 2.48132; settle_up_ns = 2.48132; settle_down_ns = 2.47885; hold_end_lsb = -0.00267064; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0507638; feedthrough_255_lsb = 0.0507638; feedthrough_0_lsb = 0.0489155; data_kick_lsb = 0.129204; droop_mv = 14.6718; avdd_droop_mv = 66.4569; drv_droop_mv = 64.2041; avss_mv = 353.029; dvss_mv = 290.393; drvss_mv = 324.641; ground_mv = 353.029 |
| tt_1p20V_27C_r0_l0p5n | glitch | tt_1p20V_27C_r0_l0p5n | area_lsb_ns = 0.485456; area_up_lsb_ns = -0.47703; area_down_lsb_ns = 0.485456; delay_ns = 0.663845; lsb_ua = 23.5448; cs_lift_mv = 21.4355 |
| tt_1p20V_27C_r0_l1n | step | tt_1p20V_27C_r0_l1n | settle_ns = 2.19801; settle_up_ns = 2.19258; settle_down_ns = 2.19801; hold_end_lsb = -0.00254795; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0680627; feedthrough_255_lsb = 0.0665881; feedthrough_0_lsb = 0.0680627; data_kick_lsb = 0.144191; droop_mv = 14.3424; avdd_droop_mv = 55.4093; drv_droop_mv = 75.1417; avss_mv = 390.71; dvss_mv = 421.318; drvss_mv = 440.662; ground_mv = 440.662 |
| tt_1p20V_27C_r0_l1n | glitch | tt_1p20V_27C_r0_l1n | area_lsb_ns = 0.491298; area_up_lsb_ns = -0.488457; area_down_lsb_ns = 0.491298; delay_ns = 0.663927; lsb_ua = 23.5396; cs_lift_mv = 19.4176 |
| tt_1p20V_27C_r0p5_l0p5n | step | tt_1p20V_27C_r0p5_l0p5n | settle_ns = 2.04619; settle_up_ns = 2.04619; settle_down_ns = 2.04154; hold_end_lsb = -0.00269413; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0465038; feedthrough_255_lsb = 0.0465038; feedthrough_0_lsb = 0.0454356; data_kick_lsb = 0.1297; droop_mv = 14.5965; avdd_droop_mv = 66.5737; drv_droop_mv = 64.889; avss_mv = 337.321; dvss_mv = 284.679; drvss_mv = 315.483; ground_mv = 337.321 |
| tt_1p20V_27C_r0p5_l0p5n | glitch | tt_1p20V_27C_r0p5_l0p5n | area_lsb_ns = 0.48742; area_up_lsb_ns = -0.479279; area_down_lsb_ns = 0.48742; delay_ns = 0.663837; lsb_ua = 23.5363; cs_lift_mv = 20.7275 |
| tt_1p20V_27C_r0p5_l1n | step | tt_1p20V_27C_r0p5_l1n | settle_ns = 2.00093; settle_up_ns = 1.9954; settle_down_ns = 2.00093; hold_end_lsb = -0.00255316; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0665629; feedthrough_255_lsb = 0.0655094; feedthrough_0_lsb = 0.0665629; data_kick_lsb = 0.143226; droop_mv = 14.4037; avdd_droop_mv = 55.421; drv_droop_mv = 75.3462; avss_mv = 382.801; dvss_mv = 404.79; drvss_mv = 436.359; ground_mv = 436.359 |
| tt_1p20V_27C_r0p5_l1n | glitch | tt_1p20V_27C_r0p5_l1n | area_lsb_ns = 0.49458; area_up_lsb_ns = -0.488093; area_down_lsb_ns = 0.49458; delay_ns = 0.663587; lsb_ua = 23.5361; cs_lift_mv = 22.1518 |
| ss_1p08V_100C_r0_l0p5n | step | ss_1p08V_100C_r0_l0p5n | settle_ns = 2.11953; settle_up_ns = 2.11953; settle_down_ns = 2.11676; hold_end_lsb = -0.00210034; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0351499; feedthrough_255_lsb = 0.034385; feedthrough_0_lsb = 0.0351499; data_kick_lsb = 0.0912697; droop_mv = 9.23277; avdd_droop_mv = 56.2318; drv_droop_mv = 53.5097; avss_mv = 174.534; dvss_mv = 180.738; drvss_mv = 161.634; ground_mv = 180.738 |
| ss_1p08V_100C_r0_l0p5n | glitch | ss_1p08V_100C_r0_l0p5n | area_lsb_ns = 0.672761; area_up_lsb_ns = -0.650267; area_down_lsb_ns = 0.672761; delay_ns = 0.979565; lsb_ua = 21.112; cs_lift_mv = 24.0534 |
| ss_1p08V_100C_r0_l1n | step | ss_1p08V_100C_r0_l1n | settle_ns = 2.52292; settle_up_ns = 2.52101; settle_down_ns = 2.52292; hold_end_lsb = -0.0028324; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.048722; feedthrough_255_lsb = 0.0471805; feedthrough_0_lsb = 0.048722; data_kick_lsb = 0.0981622; droop_mv = 9.22376; avdd_droop_mv = 53.7111; drv_droop_mv = 44.1358; avss_mv = 259.384; dvss_mv = 243.67; drvss_mv = 259.471; ground_mv = 259.471 |
| ss_1p08V_100C_r0_l1n | glitch | ss_1p08V_100C_r0_l1n | area_lsb_ns = 0.662331; area_up_lsb_ns = -0.64977; area_down_lsb_ns = 0.662331; delay_ns = 0.979083; lsb_ua = 21.1082; cs_lift_mv = 22.9151 |
| ss_1p08V_100C_r0p5_l0p5n | step | ss_1p08V_100C_r0p5_l0p5n | settle_ns = 2.13951; settle_up_ns = 2.13951; settle_down_ns = 2.1326; hold_end_lsb = -0.00221623; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0344202; feedthrough_255_lsb = 0.0334794; feedthrough_0_lsb = 0.0344202; data_kick_lsb = 0.0902995; droop_mv = 9.23123; avdd_droop_mv = 53.6108; drv_droop_mv = 52.8488; avss_mv = 162.355; dvss_mv = 165.699; drvss_mv = 155.76; ground_mv = 165.699 |
| ss_1p08V_100C_r0p5_l0p5n | glitch | ss_1p08V_100C_r0p5_l0p5n | area_lsb_ns = 0.669528; area_up_lsb_ns = -0.65178; area_down_lsb_ns = 0.669528; delay_ns = 0.979759; lsb_ua = 21.1059; cs_lift_mv = 23.74 |
| ss_1p08V_100C_r0p5_l1n | step | ss_1p08V_100C_r0p5_l1n | settle_ns = 2.44404; settle_up_ns = 2.44404; settle_down_ns = 2.44156; hold_end_lsb = -0.00272818; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0487795; feedthrough_255_lsb = 0.048169; feedthrough_0_lsb = 0.0487795; data_kick_lsb = 0.0963466; droop_mv = 9.25122; avdd_droop_mv = 51.4865; drv_droop_mv = 44.5846; avss_mv = 248.12; dvss_mv = 241.524; drvss_mv = 255.527; ground_mv = 255.527 |
| ss_1p08V_100C_r0p5_l1n | glitch | ss_1p08V_100C_r0p5_l1n | area_lsb_ns = 0.664891; area_up_lsb_ns = -0.648372; area_down_lsb_ns = 0.664891; delay_ns = 0.979231; lsb_ua = 21.1057; cs_lift_mv = 22.3723 |
| ff_1p32V_0C_r0_l0p5n | step | ff_1p32V_0C_r0_l0p5n | settle_ns = 2.57168; settle_up_ns = 2.57008; settle_down_ns = 2.57168; hold_end_lsb = -0.00271099; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0629655; feedthrough_255_lsb = 0.0624874; feedthrough_0_lsb = 0.0629655; data_kick_lsb = 0.178697; droop_mv = 22.0885; avdd_droop_mv = 64.7182; drv_droop_mv = 108.14; avss_mv = 427.57; dvss_mv = 474.73; drvss_mv = 462.932; ground_mv = 474.73 |
| ff_1p32V_0C_r0_l0p5n | glitch | ff_1p32V_0C_r0_l0p5n | area_lsb_ns = 0.404605; area_up_lsb_ns = -0.394629; area_down_lsb_ns = 0.404605; delay_ns = 0.491194; lsb_ua = 26.2555; cs_lift_mv = 24.0742 |
| ff_1p32V_0C_r0_l1n | step | ff_1p32V_0C_r0_l1n | settle_ns = 2.49902; settle_up_ns = 2.47548; settle_down_ns = 2.49902; hold_end_lsb = -0.00161762; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0925327; feedthrough_255_lsb = 0.0911376; feedthrough_0_lsb = 0.0925327; data_kick_lsb = 0.212032; droop_mv = 21.7527; avdd_droop_mv = 52.38; drv_droop_mv = 123.893; avss_mv = 356.171; dvss_mv = 439.081; drvss_mv = 473.856; ground_mv = 473.856 |
| ff_1p32V_0C_r0_l1n | glitch | ff_1p32V_0C_r0_l1n | area_lsb_ns = 0.412986; area_up_lsb_ns = -0.412986; area_down_lsb_ns = 0.407354; delay_ns = 0.491282; lsb_ua = 26.2483; cs_lift_mv = 24.3907 |
| ff_1p32V_0C_r0p5_l0p5n | step | ff_1p32V_0C_r0p5_l0p5n | settle_ns = 1.86826; settle_up_ns = 1.86634; settle_down_ns = 1.86826; hold_end_lsb = -0.00285999; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0617216; feedthrough_255_lsb = 0.0617216; feedthrough_0_lsb = 0.0608622; data_kick_lsb = 0.169467; droop_mv = 22.1876; avdd_droop_mv = 63.3119; drv_droop_mv = 109.979; avss_mv = 411.62; dvss_mv = 446.202; drvss_mv = 448.628; ground_mv = 448.628 |
| ff_1p32V_0C_r0p5_l0p5n | glitch | ff_1p32V_0C_r0p5_l0p5n | area_lsb_ns = 0.403584; area_up_lsb_ns = -0.403302; area_down_lsb_ns = 0.403584; delay_ns = 0.490211; lsb_ua = 26.2439; cs_lift_mv = 23.2776 |
| ff_1p32V_0C_r0p5_l1n | step | ff_1p32V_0C_r0p5_l1n | settle_ns = 2.22094; settle_up_ns = 2.22094; settle_down_ns = 2.07407; hold_end_lsb = -0.00182628; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0898289; feedthrough_255_lsb = 0.089007; feedthrough_0_lsb = 0.0898289; data_kick_lsb = 0.210136; droop_mv = 21.7098; avdd_droop_mv = 51.8214; drv_droop_mv = 124.416; avss_mv = 345.157; dvss_mv = 431.624; drvss_mv = 462.776; ground_mv = 462.776 |
| ff_1p32V_0C_r0p5_l1n | glitch | ff_1p32V_0C_r0p5_l1n | area_lsb_ns = 0.422307; area_up_lsb_ns = -0.41619; area_down_lsb_ns = 0.422307; delay_ns = 0.48973; lsb_ua = 26.2437; cs_lift_mv = 23.959 |
| tt_1p20V_27C_r0p5_l2n | step | tt_1p20V_27C_r0p5_l2n | settle_ns = 3.89361; settle_up_ns = 3.89361; settle_down_ns = 3.63862; hold_end_lsb = -0.0013281; up_edge_ns = 22.5251; down_edge_ns = 122.525; feedthrough_lsb = 0.0863252; feedthrough_255_lsb = 0.0846508; feedthrough_0_lsb = 0.0863252; data_kick_lsb = 0.178597; droop_mv = 14.0741; avdd_droop_mv = 46.1971; drv_droop_mv = 88.429; avss_mv = 342.591; dvss_mv = 411.826; drvss_mv = 434.557; ground_mv = 434.557 |
| tt_1p20V_27C_r0p5_l2n | glitch | tt_1p20V_27C_r0p5_l2n | area_lsb_ns = 0.502752; area_up_lsb_ns = -0.495512; area_down_lsb_ns = 0.502752; delay_ns = 0.664319; lsb_ua = 23.5366; cs_lift_mv = 26.8573 |
<!-- /CROSSINGS -->

## What the runs show

From the runs in the table (`make supply-sweep`, 2026-12-24, 16:00 to 16:52 UTC, schematic with the
extracted array):

| case | settle | feedthrough | data kick | droop dvdd / avdd / drvdd | ground_mv | glitch |
|---|---|---|---|---|---|---|
| tt, 0 ohm, 0.5 nH | 2.481 ns | 0.051 LSB | 0.129 LSB | 14.7 / 66.5 / 64.2 mV | 353 | 0.485 LSB*ns |
| tt, 0 ohm, 1 nH | 2.198 ns | 0.068 LSB | 0.144 LSB | 14.3 / 55.4 / 75.1 mV | 441 | 0.491 LSB*ns |
| tt, 0.5 ohm, 0.5 nH | 2.046 ns | 0.047 LSB | 0.130 LSB | 14.6 / 66.6 / 64.9 mV | 337 | 0.487 LSB*ns |
| tt, 0.5 ohm, 1 nH | 2.001 ns | 0.067 LSB | 0.143 LSB | 14.4 / 55.4 / 75.3 mV | 436 | 0.495 LSB*ns |
| ss 100 C, 0 ohm, 0.5 nH | 2.120 ns | 0.035 LSB | 0.091 LSB | 9.2 / 56.2 / 53.5 mV | 181 | 0.673 LSB*ns |
| ss 100 C, 0 ohm, 1 nH | 2.523 ns | 0.049 LSB | 0.098 LSB | 9.2 / 53.7 / 44.1 mV | 259 | 0.662 LSB*ns |
| ss 100 C, 0.5 ohm, 0.5 nH | 2.140 ns | 0.034 LSB | 0.090 LSB | 9.2 / 53.6 / 52.8 mV | 166 | 0.670 LSB*ns |
| ss 100 C, 0.5 ohm, 1 nH | 2.444 ns | 0.049 LSB | 0.096 LSB | 9.3 / 51.5 / 44.6 mV | 256 | 0.665 LSB*ns |
| ff 0 C, 0 ohm, 0.5 nH | 2.572 ns | 0.063 LSB | 0.179 LSB | 22.1 / 64.7 / 108.1 mV | 475 | 0.405 LSB*ns |
| ff 0 C, 0 ohm, 1 nH | 2.499 ns | 0.093 LSB | 0.212 LSB | 21.8 / 52.4 / 123.9 mV | 474 | 0.413 LSB*ns |
| ff 0 C, 0.5 ohm, 0.5 nH | 1.868 ns | 0.062 LSB | 0.169 LSB | 22.2 / 63.3 / 110.0 mV | 449 | 0.404 LSB*ns |
| ff 0 C, 0.5 ohm, 1 nH | 2.221 ns | 0.090 LSB | 0.210 LSB | 21.7 / 51.8 / 124.4 mV | 463 | 0.422 LSB*ns |
| tt, 0.5 ohm, 2 nH | **3.894 ns** | 0.086 LSB | 0.179 LSB | 14.1 / 46.2 / 88.4 mV | 435 | 0.503 LSB*ns |

- Inside the window every case meets settle (1.87 to 2.57 ns, limit 3 ns) and glitch (0.40 to
  0.67 LSB*ns, limit 2.5); the held-code feedthrough stays at 0.034 to 0.093 LSB. The slowest
  cases have no package resistance: ff 0 C at 0.5 nH (2.572 ns) and 1 nH (2.499 ns), ss 100 C at
  1 nH (2.523 ns). With the first cut's decoupling the ff 0 C case at 0 ohm and 1 nH settled in
  5.30 ns (docs/notes/decap-damping-window.md).
- The shorter inductance is not always the faster: at 0 ohm, 0.5 nH settles later than 1 nH at
  tt and ff 0 C. Each figure is the last entry into the 0.5 LSB band, which a ring that touches
  the band's edge moves by a few hundred ps; why 0.5 nH rings later here was not looked into.
- avdd's droop is 51 to 67 mV with its resistor at 2.5 ohm, against 34 to 38 mV with the first
  cut's 1.43 ohm (CI run of 823028c); an ideal avdd did not move the step
  (docs/design/supplies.md), and the droop stays listed (signoff/pending `supply-droop`).
- Outside the window, 2 nH a pin at typical settles in 3.89 ns, over the 3 ns limit (signoff/pending
  `package-2nh`); the datasheet's window ends at 1 nH.
- The grounds move against the board by 0.17 to 0.48 V for under one cycle after a full-scale step
  (signoff/pending `ground-step`).

Not run: ss 1.08 V 0 C (CI runs it with the benches' model), mismatch, an inductance between the
window's corners, and the core grid's decoupling other than 2 nF (the runs of the first cut's
decoupling with 0.5 and 1 nF moved only dvdd's droop: this file's history).
