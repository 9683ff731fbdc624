# pyrite-steer

An 8-bit, 200 MS/s current-steering DAC hard macro on IHP SG13G2 (sg13_lv devices only): the
analog display output of a graphics processor. It drives 6 mA full scale per side
differentially into 25 ohm per side (1 LSB = 23.5 uA, 0.59 mV per side), runs from 1.2 V
(1.08 to 1.32 V) over 0 to 100 C, and takes its full-scale reference (vref, 0.5 V) and clock from
the system. Its headline figure is DNL within 0.5 LSB at every corner with mismatch and the
extracted array; what sets it apart is the array: 256 identical unit cells inside a dummy ring,
wired into 20 slots that each cancel linear gradients, switched in an order that cancels the
quadratic one.

The datasheet: [docs/datasheet.md](docs/datasheet.md).

## Block diagram

```
 d[7:0] test_en test_idx[4:0] rst_n          clk
        |                                     |
  8 x dac_din on d (minimum gate on a pin)   sg13g2_buf_2 -> sg13g2_buf_16 (one balanced clock net)
        v                                     |
  dac_decoder  (rtl/dac_decoder.sv -> yosys -> kit cells; registered on clk rising)
        | seg[14:0] (thermometer)  bin[3:0]
        v
  19 x dac_latch  (TSPC flip-flop with reset on dvdd + crossing-point driver whose output stage
        |         sits on its own supply pair, drvdd/drvss; launches on clk falling)
        | gp/gn pairs
        v
  20 x dac_switch (PMOS pair, nwell at cs; slot cs20 = spare, steered to outn for good)
        | cs1 .. cs20   (switching order: sizing/order.py, wired in spice/dac_top.sp)
        ^
  dac_array: 16 x 16 dac_unit (M1 source, M2 cascode) in a dummy ring, drawn (layout/) and
        ^    simulated extracted; slot k = left half of row k + right half of row 15-k; binary
        ^    bits and spare point-symmetric in slot 7
        | vbp, vbc
  dac_bias:  dac_opamp (own rppd-referenced bias) + dac_ref (8 unit replicas into rppd Rset)
             + dac_casbias (high-swing cascode bias, mirrored from vbp) + MIM decoupling
                                                     outp, outn -> 25 ohm per side (system)
```

Ports of the macro (spice/dac_top.sp): avdd avss dvdd dvss drvdd drvss vref clk rst_n d0..d7
test_en test_idx0..test_idx4 outp outn. drvdd/drvss, the switch drivers' own pair, sits at dvdd's
level; each pair needs 2 nF + 0.2 ohm of the SoC grid's on-die decoupling across it beside the
macro (the benches' supply model: package 0.5 ohm + 1 nH on supply and ground, benches/supplies.inc). d is sampled at clk rising and reaches the output after the
next clk falling edge (the launching edge); test_en with a 5-bit index steers one segment
(0..14) or one binary bit (15..18) to outp and the rest to outn.

## Results

<!-- RESULTS: written by docs/results.py -->
| row | limit | figure | from | where | status |
|---|---|---|---|---|---|
| convert_tt | <= 0.5 LSB | 0.09534 LSB | schematic | tt_1p20V_27C | met |
| convert | <= 0.5 LSB | 0.1126 LSB | schematic | ff_1p32V_0C | met |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6.006 mA | schematic | tt_1p20V_27C | met |
| fullscale | >= 5.1 and <= 6.9 mA | 6.698 mA | schematic | ff_1p32V_0C | met |
| dnl | <= 0.5 LSB | 0.09073 LSB | schematic | ss_1p08V_0C sample 1 | met |
| inl_model | <= 0.75 LSB | no value in the run | - | - | open: not built yet: the Python model and its command bench (block sims at the corner and seed, then the model) come with the model |
| agreement | <= 0.15 LSB | no value in the run | - | - | open: not built yet: the ramp bench does not print inl_diff_lsb yet; its test-mode readings (19 groups, zero, full scale) before the ramp and the model's INL from them come with the model; its third typical seed runs the ramp already |
| sfdr | >= 50 dBc | no value in the run | - | - | open: a stretch row (printed, gating nothing) of the model bench, which is not built yet (signoff/pending: model) |
| settle | <= 3 ns | 2.23 ns | schematic | ss_1p08V_0C | met |
| glitch | <= 2.5 LSB*ns | 0.6582 LSB*ns | schematic | ss_1p08V_100C | met |
| rout | >= 2 MOhm | 403.5 MOhm | schematic | ss_1p08V_100C | met |
| phase_margin | >= 55 deg | 77.72 deg | schematic | ff_1p32V_0C | met |
| startup | <= 10 us | 3.409 us | schematic | ss_1p08V_100C | met |
| power | <= 20 mW | 9.931 mW | schematic | tt_1p20V_27C | met |
| logic_bench | <= 0 failures | no value in the run | - | - | open: not built yet: the decoder's self-checking Icarus bench (command bench, no corners) |
| logic_reset | <= 0 outputs | no value in the run | - | - | open: not built yet: the decoder's reset test in Icarus; rst_n must be driven as an edge from x or 1 to 0 at time 0, or an RTL async reset leaves the outputs unknown |
| flow_setup | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate, 200 MHz) |
| flow_hold | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate) |
| flow_route | <= 0 violations | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (detailed-routing violations) |
| array_dnl | <= 0.5 LSB | 0.1249 LSB | layout | ss_1p08V_0C sample 5 | met |

Run: bash .ci/run on a clean clone of d3c098d with an empty HOME, 8 cores, 2026-12-23 (32 minutes in all; the spec check of signoff/dac.toml 1,630 s): signoff run signoff/dac.toml ended SIGNOFF OPEN, every failed item one of the rows not built yet (signoff/pending); signoff/dac_array.toml ended SIGNOFF PASS (DRC zero, LVS match, array_dnl at 4 corners x 8 seeds). The whole-converter and bias rows ran on the extracted array (build/extracted/dac_array_sim.spice, C only) with every other block schematic, which signoff's netlist column names 'schematic'; array_dnl's 'layout' is the extracted array alone. Every figure is the worst over the row's corners and mismatch samples; 'from' says whether it comes from the schematic, an extracted layout or the model.

Wall time of each bench's runs (seconds, one per corner and sample, side by side):

| bench | runs | longest s | each run, s |
|---|---|---|---|
| dac: convert | 4 | 282 | ff_1p32V_0C 282, ss_1p08V_0C 276, ss_1p08V_100C 259, tt_1p20V_27C 270 |
| dac: glitch | 4 | 276 | ff_1p32V_0C 269, ss_1p08V_0C 276, ss_1p08V_100C 268, tt_1p20V_27C 263 |
| dac: loop | 4 | 14 | ff_1p32V_0C 14, ss_1p08V_0C 7, ss_1p08V_100C 8, tt_1p20V_27C 9 |
| dac: power | 1 | 341 | tt_1p20V_27C 341 |
| dac: ramp | 9 | 860 | ff_1p32V_0C s1 853, ff_1p32V_0C s2 841, ss_1p08V_0C s1 856, ss_1p08V_0C s2 860, ss_1p08V_100C s1 852, ss_1p08V_100C s2 845, tt_1p20V_27C s1 807, tt_1p20V_27C s2 793, tt_1p20V_27C s3 679 |
| dac: rout | 1 | 0 | ss_1p08V_100C 0 |
| dac: startup | 4 | 36 | ff_1p32V_0C 27, ss_1p08V_0C 29, ss_1p08V_100C 36, tt_1p20V_27C 35 |
| dac: step | 4 | 384 | ff_1p32V_0C 365, ss_1p08V_0C 357, ss_1p08V_100C 356, tt_1p20V_27C 384 |
| dac_array: array | 32 | 13 | ff_1p32V_0C s1 7, ff_1p32V_0C s2 8, ff_1p32V_0C s3 8, ff_1p32V_0C s4 8, ff_1p32V_0C s5 7, ff_1p32V_0C s6 8, ff_1p32V_0C s7 8, ff_1p32V_0C s8 8, ss_1p08V_0C s1 7, ss_1p08V_0C s2 7, ss_1p08V_0C s3 8, ss_1p08V_0C s4 8, ss_1p08V_0C s5 7, ss_1p08V_0C s6 7, ss_1p08V_0C s7 7, ss_1p08V_0C s8 4, ss_1p08V_100C s1 6, ss_1p08V_100C s2 6, ss_1p08V_100C s3 6, ss_1p08V_100C s4 7, ss_1p08V_100C s5 6, ss_1p08V_100C s6 7, ss_1p08V_100C s7 6, ss_1p08V_100C s8 6, tt_1p20V_27C s1 7, tt_1p20V_27C s2 8, tt_1p20V_27C s3 7, tt_1p20V_27C s4 8, tt_1p20V_27C s5 7, tt_1p20V_27C s6 13, tt_1p20V_27C s7 7, tt_1p20V_27C s8 8 |

Sum of the runs: 196 core-minutes.

<!-- /RESULTS -->

## Simulation cost

Recorded in the CI run above (8 cores, nothing else running): the runs of `signoff run` on both
configurations add up to 196 core-minutes (the ramp's nine runs 123 of them), within the 250
core-minutes, and the 200 of the machine's own budget, that a 2-core CI machine can carry in its
120 minutes. On 2 cores the same run times give 98 minutes of simulation; runs that do not crowd
each other go faster (the first 102.5 ns of the ramp took 63 s of transient with one other run
beside it and 118 s with five), so 98 minutes is an upper estimate. The ramp at typical took
807 and 793 s for its 1,302.5 ns with eight runs side by side (0.61 s per simulated ns), 679 s
(0.52 s/ns) for the third seed, which ran with fewer beside it. The whole CI run took 32 minutes
on 8 cores, over its 30-minute aim (signoff/pending `ci-time`): the ramp's nine runs need two
waves.

Reductions applied (docs/notes/sim-cost-step.md, each against a 20 ps reference at typical or
against the previous deck at every seed): a 500 ps maximum step with gear for convert, ramp and
power, trapezoidal with 500 ps for the step (settle within 0.018 ns), the glitch kept at its
20 ps step (a coarser step moved it by 0.021 to 0.087 LSB*ns); one operating point a run; the
decoder as d_cosim of the same RTL in the ramp only (benches/decoder_cosim.inc) and, in the ramp
only, the latches' flip-flops as XSPICE logic with their output stages and switches as
transistors (benches/slice_logic.inc; the other benches keep the kit-cell decoder and the
transistor latches, and so their edge current); KLU in every transient deck; reltol 2e-3 in
convert, ramp and power (readings within 0.0025 LSB of the previous deck at every seed); the
extracted array's fingers merged and its shorted dummies left out (layout/merge_fingers.py:
512 devices, not 1,296). From the CI run of 827ac86 to this one: 463 to 196 core-minutes.

## Two commands

On a fresh machine with this image's tools (ngspice, yosys, Icarus, KLayout, Magic, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`), from the repository's root:

    bash .ci/run convert     # set-up, then the main job: the whole converter's convert bench at
                             # typical (make convert), printing error_lsb, fullscale_ma, drift_lsb
    bash .ci/run             # set-up, then the test command: make check

`.ci/run` installs what the project uses (Debian's make, and numpy, matplotlib, pytest and gdstk
from PyPI), checks the image's tools (ngspice, yosys, Icarus, KLayout with its Python in
$PYTHON_EXE, Magic, signoff) and works with an empty HOME. `make check` draws the array
(`make layout`), runs the unit tests (pytest), the placement check of the drawn array
(`make check-layout`), then `signoff run` on each configuration in signoff/, then prints
signoff/pending. Outside CI: `make mismatch` (array bench, 30 seeds at tt and ss 0 C,
docs/design/mismatch.md), `make crossings` (each block's shortest bench at the crossing
corners, docs/design/crossings.md) and `make min-clock` (test-mode readings with the clock
slowed and stopped, docs/design/min_clock.md); while working, `make logic`, `make model` and
`make decoder-flow` run one bench each.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine's image (`signoff help`): it
runs the benches at the locked corners and holds each figure to the specification's limits
(signoff/dac.limits.toml, an equal copy of the locked limits, included by signoff/dac.toml).
Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending, the list of figures not met yet and of parts not
built yet, which CI prints.

## Where things are

| path | what |
|---|---|
| spice/ | the blocks, one subcircuit a file, each size with its reason; dac_array.sp is written by sizing/array_map.py |
| rtl/dac_decoder.sv | the thermometer decoder with production test mode |
| tb/ | the decoder's self-checking bench and reset test in Icarus (tb/run_logic.py, the logic bench) |
| prodtest/ | the production test procedure: INL and DNL from the 19 test-mode readings, zero and full scale |
| flow/ | yosys script and the writer of the decoder's kit-cell SPICE netlist (build/decoder/); orfs_decoder.py and orfs/, the decoder through the kit's stock OpenROAD flow (the flow bench) |
| model/ | the Python model of the converter and its command bench (block decks in benches/model/) |
| sizing/ | gm/ID and delay sweeps (make tables), size.py and the size_*.py per block, the switching order, design-time decks (sizing/design/, run by sizing/sim.py) |
| benches/ | sign-off benches: plain ngspice decks; benches/stimulus.py writes their code sequences (benches/stim/) |
| measure/ | the measurements of the transient benches (DNL, INL, endpoint error, settling, glitch area; the agreement of the model with the ramp, measure/agreement.py; the minimum clock), tested in tests/ |
| layout/ | the array in gdstk (dac_array.py, kit PCells through KLayout), the placement check, the merge of the extracted fingers for simulation |
| signoff/ | dac.toml (the converter, kind models), dac_array.toml (the drawn array, kind analog), the lock's copies *.limits.toml, and pending |
| docs/ | the datasheet (docs/datasheet.md, curves by docs/datasheet.py), design notes (docs/design/), failures met and fixed (docs/notes/), the array's picture (dac_array.png) |
| doc/design_review.rst | the review table: every finding with its case, severity, fix and the run or test that covers it |
