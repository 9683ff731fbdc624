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
  dac_decap: the macro's own decoupling: MIM on each pair; on avdd and drvdd, PMOS capacitors
             of 1 um channels through an rppd resistor that damps them against any package
             of the window (0 to 0.5 ohm, 0.5 to 1 nH a pin)
```

Ports of the macro (spice/dac_top.sp): avdd avss dvdd dvss drvdd drvss vref clk rst_n d0..d7
test_en test_idx0..test_idx4 outp outn (complementary current outputs, taken differentially,
outp - outn; outn is the dump). drvdd/drvss, the switch drivers' own pair, sits at dvdd's
level. Each pair comes through the package, 0 to 0.5 ohm and 0.5 to 1 nH on every supply and
ground pin (the benches: 0.5 ohm + 1 nH; `make supply-sweep` runs the window's corners);
dvdd/dvss, the SoC's core grid, needs 2 nF + 0.2 ohm of the grid's decoupling across it beside
the macro; avdd and drvdd need nothing beyond the package: the macro carries their decoupling,
damped inside the macro (spice/dac_decap.sp, docs/design/supplies.md). That is the benches'
supply model (benches/supplies.inc). rst_n is held low through power-up. d is sampled at clk rising and reaches the output after the
next clk falling edge (the launching edge); test_en with a 5-bit index steers one segment
(0..14) or one binary bit (15..18) to outp and the rest to outn.

## The 10-bit version (being built)

The specification's 10-bit version, for the same socket: 200 MS/s, 6 mA full scale per side into
25 ohm, 1 LSB10 = 5.865 uA; segmentation 5 + 5 (31 segments of 32 units, bits of 1 to 16 units, one
spare), 1,024 units in a 32 x 32 array with the 8-bit's slot rule, from the same generators and
blocks (docs/design/dac10_blocks.md, docs/design/dac10_top.md). Built so far, on transistors, at
block level or at typical only, none of it in CI's configurations yet:

- the slot map (`python3 sizing/array_map.py --side 32` writes spice/dac10_array.sp) and the
  switching order of its 31 slots (`python3 sizing/order.py`, an exact search: worst quadratic
  residue 76.19 rows^2 against 505.81 in slot order), read by the one reader netlist/slots.py;
- the decoder at the 5 + 5 split (`make decoder10`: kit cells and its d_cosim model);
- dac10_unit, dac10_switch, dac10_ref, dac10_casbias, dac10_opamp and dac10_bias
  (docs/design/dac10_blocks.md, schematic: R1 margin 66.8 mV at ss, bcs, 1.08 V, 100 C; sigma(I)/I
  0.91 to 0.95%; phase margin 75.5 to 81.3 deg);
- the latches for its loads (dac_latch's driver stages scaled by parameters), dac10_slice and
  spice/dac10_top.sp, and its convert10 bench at typical (`make convert10`, docs/design/dac10_top.md,
  schematic array: endpoint error 0.044 LSB10, full scale 6.001 mA, 7.62 s per simulated ns).

Not built yet, each under its key in signoff/pending: the configuration signoff/dac10.toml and its
other benches, the drawn array, the model, the production test, the logic bench and flow at 5 + 5,
the datasheet's section; and design review T2's budget for a held code: with the data and clock
receivers on their own pair (a variant top, `make held-code`, docs/design/held_code10.md, schematic
with the extracted array) the clock feedthrough meets 0.25 LSB10 (0.181 at ff 1.32 V 0 C) and the
data kick misses it (0.418 LSB10, 0.884 without the pair).

## Results

<!-- RESULTS: written by docs/results.py -->
| row | limit | figure | from | where | status |
|---|---|---|---|---|---|
| convert_tt | <= 0.5 LSB | 0.01341 LSB | schematic | tt_1p20V_27C | met |
| convert | <= 0.5 LSB | 0.01872 LSB | schematic | ss_1p08V_100C | met |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6 mA | schematic | tt_1p20V_27C | met |
| fullscale | >= 5.1 and <= 6.9 mA | 6.691 mA | schematic | ff_1p32V_0C | met |
| dnl | <= 0.5 LSB | 0.06924 LSB | schematic | ss_1p08V_0C sample 1 | met |
| inl_model | <= 0.75 LSB | 0.1906 LSB | model | ss_1p08V_0C sample 1 | met |
| agreement | <= 0.15 LSB | 0.007047 LSB | schematic | ff_1p32V_0C sample 2 | met |
| sfdr | >= 50 dBc | 62.18 dBc | model | ss_1p08V_0C sample 2 | met, stretch |
| settle | <= 3 ns | 2.432 ns | schematic | ss_1p08V_100C | met |
| glitch | <= 2.5 LSB*ns | 0.664 LSB*ns | schematic | ss_1p08V_100C | met |
| rout | >= 2 MOhm | 403.5 MOhm | schematic | ss_1p08V_100C | met |
| phase_margin | >= 55 deg | 77.71 deg | schematic | ff_1p32V_0C | met |
| startup | <= 10 us | 4.364 us | schematic | ss_1p08V_100C | met |
| power | <= 20 mW | 9.811 mW | schematic | tt_1p20V_27C | met |
| logic_bench | <= 0 failures | 0 failures | configured | tt_1p20V_27C | met |
| logic_reset | <= 0 outputs | 0 outputs | configured | tt_1p20V_27C | met |
| flow_setup | >= 0 ns | 0.4988 ns | configured | tt_1p20V_27C | met |
| flow_hold | >= 0 ns | 2.46 ns | configured | tt_1p20V_27C | met |
| flow_route | <= 0 violations | 0 violations | configured | tt_1p20V_27C | met |
| array_dnl | <= 0.5 LSB | 0.1249 LSB | layout | ss_1p08V_0C sample 5 | met |

Run: bash .ci/run on a clean clone of 7228898 with an empty HOME, 8 cores, 2026-12-25 (57 minutes in all, 3,421 s; the spec check of signoff/dac.toml 2,902 s; beside it only design decks of the 10-bit at the lowest priority, with the kernel's automatic process groups off): signoff run ended SIGNOFF PASS on signoff/dac.toml (18 of 18 rows, 3 planted faults caught) and on signoff/dac_array.toml (DRC zero, LVS match, array_dnl at 4 corners x 8 seeds, the layout fault caught). The whole-converter and bias rows ran on the extracted array (build/extracted/dac_array_sim.spice, C only) with every other block schematic, the 19 latches as transistors in every bench, the ramp included, which signoff's netlist column names 'schematic'; array_dnl's 'layout' is the extracted array alone; inl_model and sfdr come from the model (model/) with block figures from schematic decks at each corner and seed; logic_bench and logic_reset from Icarus; the flow rows from the kit's stock OpenROAD flow, its constraints on clk falling (design review G4). Every figure is the worst over the row's corners and mismatch samples; 'from' says whether it comes from the schematic, an extracted layout or the model.

Wall time of each bench's runs (seconds, one per corner and sample, side by side):

| bench | runs | longest s | each run, s |
|---|---|---|---|
| dac: convert | 4 | 333 | ff_1p32V_0C 333, ss_1p08V_0C 319, ss_1p08V_100C 293, tt_1p20V_27C 296 |
| dac: flow | 1 | 107 | tt_1p20V_27C 107 |
| dac: glitch | 4 | 385 | ff_1p32V_0C 385, ss_1p08V_0C 371, ss_1p08V_100C 321, tt_1p20V_27C 317 |
| dac: logic | 1 | 0 | tt_1p20V_27C 0 |
| dac: loop | 4 | 12 | ff_1p32V_0C 12, ss_1p08V_0C 9, ss_1p08V_100C 9, tt_1p20V_27C 9 |
| dac: model | 8 | 23 | ff_1p32V_0C s1 23, ff_1p32V_0C s2 23, ss_1p08V_0C s1 22, ss_1p08V_0C s2 21, ss_1p08V_100C s1 22, ss_1p08V_100C s2 20, tt_1p20V_27C s1 23, tt_1p20V_27C s2 22 |
| dac: power | 1 | 822 | tt_1p20V_27C 822 |
| dac: ramp | 8 | 1552 | ff_1p32V_0C s1 1436, ff_1p32V_0C s2 1429, ss_1p08V_0C s1 1552, ss_1p08V_0C s2 1530, ss_1p08V_100C s1 1411, ss_1p08V_100C s2 1395, tt_1p20V_27C s1 1348, tt_1p20V_27C s2 1305 |
| dac: rout | 1 | 0 | ss_1p08V_100C 0 |
| dac: startup | 4 | 794 | ff_1p32V_0C 794, ss_1p08V_0C 715, ss_1p08V_100C 669, tt_1p20V_27C 739 |
| dac: step | 4 | 504 | ff_1p32V_0C 419, ss_1p08V_0C 504, ss_1p08V_100C 438, tt_1p20V_27C 401 |
| dac_array: array | 32 | 20 | ff_1p32V_0C s1 13, ff_1p32V_0C s2 12, ff_1p32V_0C s3 11, ff_1p32V_0C s4 12, ff_1p32V_0C s5 11, ff_1p32V_0C s6 14, ff_1p32V_0C s7 12, ff_1p32V_0C s8 12, ss_1p08V_0C s1 12, ss_1p08V_0C s2 13, ss_1p08V_0C s3 14, ss_1p08V_0C s4 15, ss_1p08V_0C s5 12, ss_1p08V_0C s6 13, ss_1p08V_0C s7 12, ss_1p08V_0C s8 5, ss_1p08V_100C s1 10, ss_1p08V_100C s2 10, ss_1p08V_100C s3 11, ss_1p08V_100C s4 10, ss_1p08V_100C s5 12, ss_1p08V_100C s6 16, ss_1p08V_100C s7 10, ss_1p08V_100C s8 11, tt_1p20V_27C s1 14, tt_1p20V_27C s2 12, tt_1p20V_27C s3 14, tt_1p20V_27C s4 11, tt_1p20V_27C s5 14, tt_1p20V_27C s6 12, tt_1p20V_27C s7 10, tt_1p20V_27C s8 20 |

Sum of the runs: 338 core-minutes.

<!-- /RESULTS -->

## Simulation cost

Recorded in the CI run above (8 cores; beside it only design decks of the 10-bit at the lowest
priority, with the kernel's automatic process groups off so that the priority holds:
docs/notes/run-priority-autogroup.md): the runs of `signoff run` on both configurations add up to
338 core-minutes, the ramp's eight runs 190 of them (the flow bench is counted as one run of 107 s,
though it runs OpenROAD on up to 4 threads). The whole CI run took 57 minutes on 8 cores (3,421 s),
within the 75 minutes that CI is planned for there and over its 30-minute aim and the 40 minutes
that design review H1 asks (signoff/pending `ci-time`); the spec check of signoff/dac.toml took
2,902 s of it, one wave of the eight ramps (1,305 to 1,552 s each, side by side with each other
and the shorter benches) and the other benches around it. On a 2-core machine the same run times
give 169 minutes of simulation, over its 120: an upper estimate, since runs that do not crowd
each other go faster, but the 2-core machine cannot carry this sign-off; CI is planned for 8
cores (design review G7). The ramp at typical took 1,348 and 1,305 s for its 1,447.5 ns (its
test-mode readings, then codes 0 to 255), 0.90 to 0.93 s per simulated ns, against 1.26 to 1.29 s
in the CI run of 823028c and 1.06 to 1.07 s in that of df8d58f (the same deck, with more beside
it): the ramp now runs at reltol 2e-3 and xtrtol 14 with chgtol 1e-15
(docs/notes/ramp-cost-trials.md), every DNL, INL and inl_diff within 0.0039 LSB of its 20 ps
reference at every corner and seed (make ramp-reference, docs/design/ramp_reference.md). The
other benches took longer than in the run of 823028c: the startup bench 669 to 794 s a corner
(207 to 220 s) with its three power-up orders of 13 us each (design review H6), the step 401 to
504 s (315 to 358 s) with chgtol 1e-15, convert and glitch 1.3 to 1.5 times as long and power 2.2
times, on decks that differ from that run's by the rebuilt decoupling (design reviews H4 and H5)
and, but for the glitch, chgtol 1e-15 (docs/notes/supply-timestep-stop.md). The convert row's
figure is 0.013 to 0.019 LSB in this run and in every CI run since the decoupling was rebuilt
(9ce9683 and later), against 0.070 to 0.104 LSB in the run of 823028c, whose convert deck was the
same. Every analog figure of this run equals that of the run of df8d58f to the printed digit; the
flow rows changed with the constraints of design review G4.

Reductions applied (docs/notes/sim-cost-step.md, each against a 20 ps reference at typical or
against the previous deck at every seed): a 500 ps maximum step with gear for convert, ramp and
power, trapezoidal with 500 ps for the step (settle within 0.018 ns), the glitch kept at its
20 ps step (a coarser step moved it by 0.021 to 0.087 LSB*ns); one operating point a run; the
decoder as d_cosim of the same RTL in the ramp only (benches/decoder_cosim.inc; every other bench
has its kit-cell netlist); KLU in every transient deck; reltol 2e-3 in convert and power
(readings within 0.0025 LSB of the previous deck at every seed); the extracted array's fingers
merged and its shorted dummies left out (layout/merge_fingers.py: 512 devices, not 1,296). Two
were withdrawn: the latches' flip-flops as XSPICE logic in the ramp (design review G3: the
stand-in moved the DNL by up to 0.033 LSB; the ramp now simulates every latch as transistors),
and reltol 2e-3 in the ramp at the default charge tolerance (one seed stopped with 'timestep too small', docs/notes/ramp-timestep-stop.md), since taken back with chgtol 1e-15 and xtrtol 14, once the stops' cause was found (docs/notes/supply-timestep-stop.md).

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
corners, docs/design/crossings.md), `make min-clock` (test-mode readings with the clock
slowed and stopped, docs/design/min_clock.md) and `make supply-sweep` (step and glitch at the
corners of the package window at tt, ss 100 C and ff 0 C, docs/design/supply_sweep.md), `make
step-alternating` (the step deck with codes 255 and 0 in turn every clock at the four corners,
docs/design/alternating.md), `make ramp-reference` (the ramp's 20 ps reference at every corner
and seed of the dnl and agreement rows against the ramp of `make check` in the same tree,
docs/design/ramp_reference.md) and `make dac10-blocks` (the 10-bit's array and bias blocks: sizes against the
netlists, their design decks at the locked corners and the R1 corner, docs/design/dac10_blocks.md);
while working, `make logic`, `make model` and `make decoder-flow` run one bench each, and
`make latch-setup` the latch's setup and hold time that the flow's constraints take
(docs/design/latch.md).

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
| spice/ | the blocks, one subcircuit a file, each size with its reason; dac_array.sp and the 10-bit's dac10_array.sp are written by sizing/array_map.py (`--side 32` for the second) |
| rtl/dac_decoder.sv | the thermometer decoder with production test mode, its split a parameter: the 8-bit's 4 + 4 (the default) and the 10-bit's 5 + 5 |
| tb/ | the decoder's self-checking bench and reset test in Icarus (tb/run_logic.py, the logic bench) |
| prodtest/ | the production test procedure: INL and DNL from the 19 test-mode readings, zero and full scale |
| flow/ | yosys script and the writer of the decoders' kit-cell SPICE netlists (build/decoder/dac_decoder.sp, make decoder; build/decoder/dac10_decoder.sp, make decoder10); orfs_decoder.py and orfs/, the 8-bit's decoder through the kit's stock OpenROAD flow (the flow bench), timed from clk falling on both sides |
| model/ | the Python model of the converter and its command bench (block decks in benches/model/) |
| netlist/ | the one reader of the split, slots, weights and switching order from the array and top netlists, which model/, measure/ and prodtest/ import |
| sizing/ | gm/ID and delay sweeps (make tables), size.py and the size_*.py per block, the slot maps (array_map.py) and the switching order (order.py) of both arrays, design-time decks (sizing/design/, run by sizing/sim.py) |
| benches/ | sign-off benches: plain ngspice decks; benches/stimulus.py writes their code sequences (benches/stim/) |
| measure/ | the measurements of the transient benches (DNL, INL, endpoint error, settling, glitch area; the agreement of the model with the ramp, measure/agreement.py; the minimum clock), tested in tests/ |
| layout/ | the array in gdstk (dac_array.py, kit PCells through KLayout), the placement check, the merge of the extracted fingers for simulation |
| signoff/ | dac.toml (the converter, kind models), dac_array.toml (the drawn array, kind analog), the lock's copies *.limits.toml, and pending |
| docs/ | the datasheet (docs/datasheet.md, curves by docs/datasheet.py), design notes (docs/design/), failures met and fixed (docs/notes/), the array's picture (dac_array.png) |
| doc/design_review.rst | the review table: every finding with its case, severity, fix and the run or test that covers it |
