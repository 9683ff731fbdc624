# Alternating codes

Design review H2: the step deck with its codes alternating 0 and 255 every clock, the pattern
that stopped the simulator at the avdd package node (docs/notes/supply-timestep-stop.md).
`make step-alternating` runs benches/alternating.sp, the step deck's circuit, integration and
maximum step (trapezoidal, 500 ps) with the sequence of benches/stimulus.py `alternating` (three
codes of 0, then 255 and 0 in turn for 30 pairs), from `sizing/alternating.toml` (a
configuration that CI does not run: the four locked corners as its own copies, the cells of
signoff/dac.toml) with `signoff sim ... --corner CASE -j 1`, four runs at once, one run folder a
corner under build/alternating/; `sizing/crossings.py` copies every figure into the tables below.
The array is the drawn one, extracted (C only); every other block is its schematic. The "from"
column is signoff's values.csv, which says "schematic" for these runs.

Figures (measure/post.py `alternating`): settle_lsb, the largest distance of any code of the
sequence from its level 3 ns after its launching edge (the settle row's time; the row's bound
0.5 LSB; settle_255_lsb and settle_0_lsb for each code alone), and read_lsb, the same at the
reading time (4.9 ns). The levels are the step bench's DC levels from the operating point (code
0 the operating point itself; code 255 its total current x (1 - 2/256)). Beside them the droop of
each pair at its pins and the grounds' motion against the board, from the first launch to the
end.

## Figures

Run: `make step-alternating` in a clean clone of 0435863, whose alternating deck, stimulus,
configuration, netlists and measurement equal those of the tree that carries this file, 2026-12-25,
the four runs at the lowest priority beside a CI run (their start and end times are not their
cost). Every corner runs the whole sequence through and meets the settle row's band 3 ns after
each edge: worst 0.190 LSB at ss 1.08 V 0 C, where the stop came before the charge tolerance was
set (docs/notes/supply-timestep-stop.md). The table's status column reads signoff's table.md,
which names the row by its description.

<!-- CROSSINGS: written by sizing/crossings.py -->
| case | bench | row | figure | value | limit | signoff's status | from | run |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | alternating | alternating_settle | alternating.settle_lsb | 0.1446 | <= 0.5 LSB | met on the schematic | schematic | build/alternating/tt_1p20V_27C/alternating, 2026-12-25T02:29:24Z to 2026-12-25T03:37:33Z |
| ss_1p08V_100C | alternating | alternating_settle | alternating.settle_lsb | 0.09579 | <= 0.5 LSB | met on the schematic | schematic | build/alternating/ss_1p08V_100C/alternating, 2026-12-25T02:29:24Z to 2026-12-25T03:37:40Z |
| ss_1p08V_0C | alternating | alternating_settle | alternating.settle_lsb | 0.1899 | <= 0.5 LSB | met on the schematic | schematic | build/alternating/ss_1p08V_0C/alternating, 2026-12-25T02:29:24Z to 2026-12-25T03:39:08Z |
| ff_1p32V_0C | alternating | alternating_settle | alternating.settle_lsb | 0.1043 | <= 0.5 LSB | met on the schematic | schematic | build/alternating/ff_1p32V_0C/alternating, 2026-12-25T02:29:24Z to 2026-12-25T03:38:15Z |

Every `name = number` line that each simulation printed (run.log, post.log):

| case | bench | simulation | printed |
|---|---|---|---|
| tt_1p20V_27C | alternating | tt_1p20V_27C | settle_lsb = 0.14456; read_lsb = 0.122062; settle_255_lsb = 0.14456; settle_0_lsb = 0.144291; codes = 60; first_edge_ns = 22.5251; droop_mv = 14.6142; avdd_droop_mv = 56.5805; drv_droop_mv = 75.9893; avss_mv = 396.747; dvss_mv = 414.454; drvss_mv = 439.078; ground_mv = 439.078 |
| ss_1p08V_100C | alternating | ss_1p08V_100C | settle_lsb = 0.0957861; read_lsb = 0.0928483; settle_255_lsb = 0.0929095; settle_0_lsb = 0.0957861; codes = 60; first_edge_ns = 22.5251; droop_mv = 9.51243; avdd_droop_mv = 54.4452; drv_droop_mv = 44.9401; avss_mv = 255.081; dvss_mv = 237.059; drvss_mv = 248.048; ground_mv = 255.081 |
| ss_1p08V_0C | alternating | ss_1p08V_0C | settle_lsb = 0.189893; read_lsb = 0.153587; settle_255_lsb = 0.18615; settle_0_lsb = 0.189893; codes = 60; first_edge_ns = 22.5251; droop_mv = 9.63903; avdd_droop_mv = 57.8798; drv_droop_mv = 43.3194; avss_mv = 282.786; dvss_mv = 258.823; drvss_mv = 267.144; ground_mv = 282.786 |
| ff_1p32V_0C | alternating | ff_1p32V_0C | settle_lsb = 0.104261; read_lsb = 0.071423; settle_255_lsb = 0.0952859; settle_0_lsb = 0.104261; codes = 60; first_edge_ns = 22.5251; droop_mv = 22.1664; avdd_droop_mv = 55.2042; drv_droop_mv = 125.905; avss_mv = 360.067; dvss_mv = 477.233; drvss_mv = 509.988; ground_mv = 509.988 |
<!-- /CROSSINGS -->
