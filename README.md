# pyrite-steer

An 8-bit, 200 MS/s current-steering DAC hard macro on IHP SG13G2 (sg13_lv devices only): the
analog display output of a graphics processor. It drives 6 mA full scale per side
differentially into 25 ohm per side (1 LSB = 23.5 uA, 0.59 mV per side), runs from 1.2 V
(1.08 to 1.32 V) over 0 to 100 C, and takes its full-scale reference (vref, 0.5 V) and clock from
the system. Its headline figure is DNL within 0.5 LSB at every corner with mismatch and the
extracted array; what sets it apart is the array: 256 identical unit cells inside a dummy ring,
wired into 20 slots that each cancel linear gradients, switched in an order that cancels the
quadratic one.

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
| convert_tt | <= 0.5 LSB | 0.09546 LSB | schematic | tt_1p20V_27C | met |
| convert | <= 0.5 LSB | 0.113 LSB | schematic | ff_1p32V_0C | met |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6.006 mA | schematic | tt_1p20V_27C | met |
| fullscale | >= 5.1 and <= 6.9 mA | 6.698 mA | schematic | ff_1p32V_0C | met |
| dnl | <= 0.5 LSB | no value in the run | - | - | open: one of the 8 ramp runs gave no value: tt_1p20V_27C sample 1 stopped at 622.5 ns with 'timestep too small' at vclk#branch (gear, 500 ps maximum step, decoder as d_cosim; bash .ci/run on a clean clone of 827ac86); the other seven runs met the row (extracted array); next: the ramp's options against that stop (reltol 1e-4 with gear, which the kit's MOS needed before) |
| inl_model | <= 0.75 LSB | no value in the run | - | - | open: not built yet: the Python model and its command bench (block sims at the corner and seed, then the model) come with the model |
| agreement | <= 0.15 LSB | no value in the run | - | - | open: not built yet: the ramp bench does not print inl_diff_lsb yet; its test-mode readings (19 groups, zero, full scale) before the ramp and the model's INL from them come with the model; its third typical seed runs the ramp already |
| sfdr | >= 50 dBc | no value in the run | - | - | open: a stretch row (printed, gating nothing) of the model bench, which is not built yet (signoff/pending: model) |
| settle | <= 3 ns | no value in the run | - | - | open: not met at ff_1p32V_0C: the 8 data pins changing together (255 -> 0) kick the held 255 by 0.71 LSB (1.43 x the 0.5 LSB band) 0.1 ns after the next code's data arrive, inside the up step's window, so the bench gives no figure there (signoff sim step --corner ff_1p32V_0C, build/supplies/step_ff3, schematic); held-code feedthrough there 0.09 LSB, the down step alone settles in 2.14 ns; met at tt 2.38 ns, ss_1p08V_100C 2.19 ns, ss_1p08V_0C 2.23 ns (build/supplies/step_*, schematic; data kick 0.50, 0.33, 0.38 LSB). Next: less gate on the data pins (docs/notes/top-pin-charge.md); in the CI run of 827ac86 (extracted array) tt_1p20V_27C also gave no figure: the output strays 1.05 x the band in the window's second half (the data pins' kick) |
| glitch | <= 2.5 LSB*ns | 0.6582 LSB*ns | schematic | ss_1p08V_100C | met |
| rout | >= 2 MOhm | 403.5 MOhm | schematic | ss_1p08V_100C | met |
| phase_margin | >= 55 deg | 77.72 deg | schematic | ff_1p32V_0C | met |
| startup | <= 10 us | 3.409 us | schematic | ss_1p08V_100C | met |
| power | <= 20 mW | 9.916 mW | schematic | tt_1p20V_27C | met |
| logic_bench | <= 0 failures | no value in the run | - | - | open: not built yet: the decoder's self-checking Icarus bench (command bench, no corners) |
| logic_reset | <= 0 outputs | no value in the run | - | - | open: not built yet: the decoder's reset test in Icarus; rst_n must be driven as an edge from x or 1 to 0 at time 0, or an RTL async reset leaves the outputs unknown |
| flow_setup | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate, 200 MHz) |
| flow_hold | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate) |
| flow_route | <= 0 violations | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (detailed-routing violations) |

Run: bash .ci/run on a clean clone of 827ac86 with an empty HOME, 2026-12-23: signoff run signoff/dac.toml ended SIGNOFF FAIL on two rows now listed in signoff/pending (dnl: one ramp run stopped; settle at tt); the whole-converter and bias rows ran on the extracted array (build/extracted/dac_array_sim.spice) with every other block schematic, which signoff's netlist column names 'schematic'; signoff/dac_array.toml did not run after that failure (its DRC, LVS, faults and array_dnl at 4 corners x 8 seeds passed in signoff run --only and signoff sim, docs/design/layout.md, docs/design/mismatch.md). Every figure is the worst over the row's corners and mismatch samples; 'from' says whether it comes from the schematic, an extracted layout or the model.

Wall time of each bench's runs (seconds, one per corner and sample, side by side):

| bench | runs | longest s | each run, s |
|---|---|---|---|
| dac: convert | 4 | 490 | ff_1p32V_0C 430, ss_1p08V_0C 490, ss_1p08V_100C 482, tt_1p20V_27C 415 |
| dac: glitch | 4 | 346 | ff_1p32V_0C 297, ss_1p08V_0C 332, ss_1p08V_100C 346, tt_1p20V_27C 286 |
| dac: loop | 4 | 10 | ff_1p32V_0C 10, ss_1p08V_0C 7, ss_1p08V_100C 6, tt_1p20V_27C 7 |
| dac: power | 1 | 529 | tt_1p20V_27C 529 |
| dac: ramp | 9 | 4409 | ff_1p32V_0C s1 2422, ff_1p32V_0C s2 2348, ss_1p08V_0C s1 2294, ss_1p08V_0C s2 2318, ss_1p08V_100C s1 3480, ss_1p08V_100C s2 1927, tt_1p20V_27C s1 1100, tt_1p20V_27C s2 2006, tt_1p20V_27C s3 4409 |
| dac: rout | 1 | 0 | ss_1p08V_100C 0 |
| dac: startup | 4 | 24 | ff_1p32V_0C 24, ss_1p08V_0C 24, ss_1p08V_100C 23, tt_1p20V_27C 22 |
| dac: step | 4 | 476 | ff_1p32V_0C 414, ss_1p08V_0C 451, ss_1p08V_100C 476, tt_1p20V_27C 425 |

Sum of the runs: 463 core-minutes.

<!-- /RESULTS -->

## Simulation cost

Recorded in the CI run above (8 cores; at its start other simulations shared the machine): the
runs of `signoff run signoff/dac.toml` add up to 463 core-minutes, over the 250 core-minutes
(200 by the machine's own budget) that a 2-core CI machine can carry in its 120 minutes: on 2
cores, without crowding relief, 232 minutes. The aim is not met; it stands in signoff/pending
(`ci-time`). The ramp's nine runs took 1,100 to 4,409 s each (1.0 to 3.4 s per simulated ns),
so the crowded machine, not only the deck, sets these figures.

Reductions applied (docs/notes/sim-cost-step.md, each against a 20 ps reference at typical): a
500 ps maximum step with gear for convert, ramp and power (convert within 0.001 LSB; 2,257 time
points against 7,531), trapezoidal with 500 ps for the step (settle within 0.018 ns), the
glitch kept at its 20 ps step (a coarser step moved it by 0.021 to 0.087 LSB*ns); one operating
point a run; the decoder as d_cosim of the same RTL in the ramp only (benches/decoder_cosim.inc;
the other benches keep its kit-cell transistors and so its edge current); the extracted array's
fingers merged and its shorted dummies left out (layout/merge_fingers.py: 512 devices, not
1,296). Measured side by side on the first 202.5 ns of the ramp at typical: 266 s of transient
with the old deck, 226 s with gear and the maximum step, 129 s with the decoder as d_cosim too.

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
docs/design/mismatch.md) and `make crossings` (each block's shortest bench at the crossing
corners, docs/design/crossings.md).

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
| flow/ | yosys script and the writer of the decoder's kit-cell SPICE netlist (build/decoder/) |
| sizing/ | gm/ID and delay sweeps (make tables), size.py and the size_*.py per block, the switching order, design-time decks (sizing/design/, run by sizing/sim.py) |
| benches/ | sign-off benches: plain ngspice decks; benches/stimulus.py writes their code sequences (benches/stim/) |
| measure/ | the measurements of the transient benches (DNL, INL, endpoint error, settling, glitch area), tested in tests/test_measure.py |
| layout/ | the array in gdstk (dac_array.py, kit PCells through KLayout), the placement check, the merge of the extracted fingers for simulation |
| signoff/ | dac.toml (the converter, kind models), dac_array.toml (the drawn array, kind analog), the lock's copies *.limits.toml, and pending |
| docs/ | design notes (docs/design/), failures met and fixed (docs/notes/), the array's picture (dac_array.png) |
| doc/design_review.rst | the review table: every finding with its case, severity, fix and the run or test that covers it |
