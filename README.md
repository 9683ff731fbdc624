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
        |                              sg13g2_buf_16 (one balanced clock net)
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
| convert_tt | <= 0.5 LSB | 0.01336 LSB | schematic | tt_1p20V_27C | met |
| convert | <= 0.5 LSB | 0.02625 LSB | schematic | ss_1p08V_100C | met |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6.02 mA | schematic | tt_1p20V_27C | met |
| fullscale | >= 5.1 and <= 6.9 mA | 6.708 mA | schematic | ff_1p32V_0C | met |
| dnl | <= 0.5 LSB | 0.08561 LSB | schematic | ss_1p08V_0C sample 2 | met |
| inl_model | <= 0.75 LSB | no value in the run | - | - | open: not built yet: the Python model and its command bench (block sims at the corner and seed, then the model) come with the model |
| agreement | <= 0.15 LSB | no value in the run | - | - | open: not built yet: the agree command bench (test-mode readings, then the ramp, model INL against transistor INL) comes with the model |
| sfdr | >= 50 dBc | no value in the run | - | - | open: a stretch row (printed, gating nothing) of the model bench, which is not built yet (signoff/pending: model) |
| settle | <= 3 ns | no value in the run | - | - | open: not met at ff_1p32V_0C: every clock edge moves the output by ~0.55 LSB for ~100 ps with the data unchanged (1.10 x the 0.5 LSB band), so the step never stays settled and the bench gives no figure there; met at tt 1.86 ns, ss_1p08V_100C 2.37 ns, ss_1p08V_0C 2.08 ns (CI run recorded in README.md, schematic). The off switches' gates sit on dvdd, which dips 1.56 mV at each clock edge; next: their drivers' off level from a filtered rail apart from the clock (docs/notes/top-clock-feedthrough.md) |
| glitch | <= 2.5 LSB*ns | 0.7324 LSB*ns | schematic | ss_1p08V_0C | met |
| rout | >= 2 MOhm | 378.2 MOhm | schematic | ss_1p08V_100C | met |
| phase_margin | >= 55 deg | 81.76 deg | schematic | ff_1p32V_0C | met |
| startup | <= 10 us | 4.592 us | schematic | ss_1p08V_100C | met |
| power | <= 20 mW | 9.791 mW | schematic | tt_1p20V_27C | met |
| logic_bench | <= 0 failures | no value in the run | - | - | open: not built yet: the decoder's self-checking Icarus bench (command bench, no corners) |
| logic_reset | <= 0 outputs | no value in the run | - | - | open: not built yet: the decoder's reset test in Icarus; rst_n must be driven as an edge from x or 1 to 0 at time 0, or an RTL async reset leaves the outputs unknown |
| flow_setup | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate, 200 MHz) |
| flow_hold | >= 0 ns | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate) |
| flow_route | <= 0 violations | no value in the run | - | - | open: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (detailed-routing violations) |

Run: bash .ci/run on a clean clone of commit 5876520 with an empty HOME, 2026-12-23: make check, whose signoff run signoff/dac.toml ended SIGNOFF OPEN (spec 3254 s; 57 min 50 s in all, 8 cores). Every figure is the worst over the row's corners and mismatch samples; 'from' says whether it comes from the schematic, an extracted layout or the model.

Wall time of each bench's runs (seconds, one per corner and sample, side by side):

| bench | runs | longest s | each run, s |
|---|---|---|---|
| convert | 4 | 302 | ff_1p32V_0C 302, ss_1p08V_0C 299, ss_1p08V_100C 295, tt_1p20V_27C 293 |
| glitch | 4 | 294 | ff_1p32V_0C 264, ss_1p08V_0C 290, ss_1p08V_100C 294, tt_1p20V_27C 281 |
| loop | 4 | 7 | ff_1p32V_0C 5, ss_1p08V_0C 7, ss_1p08V_100C 5, tt_1p20V_27C 4 |
| power | 1 | 465 | tt_1p20V_27C 465 |
| ramp | 8 | 2592 | ff_1p32V_0C s1 2592, ff_1p32V_0C s2 2482, ss_1p08V_0C s1 2469, ss_1p08V_0C s2 2348, ss_1p08V_100C s1 2412, ss_1p08V_100C s2 2371, tt_1p20V_27C s1 2426, tt_1p20V_27C s2 2400 |
| rout | 1 | 0 | ss_1p08V_100C 0 |
| startup | 4 | 20 | ff_1p32V_0C 19, ss_1p08V_0C 19, ss_1p08V_100C 20, tt_1p20V_27C 20 |
| step | 4 | 334 | ff_1p32V_0C 324, ss_1p08V_0C 334, ss_1p08V_100C 329, tt_1p20V_27C 317 |

<!-- /RESULTS -->

## Simulation cost

The whole converter (256 unit instances, 20 switch pairs, 19 latches, the 83-cell decoder as
kit-cell transistors, the bias chain; about 2,800 MOS devices) costs 1.2 s per simulated ns of
transient at typical on one core (sizing/design/top_probe.sp: 43.6 s for 36 ns), and 1.7 s/ns
with the operating point and set-up (convert bench alone on the machine: 245 s for 142.5 ns).
In the CI run above, with all eight cores busy, the ramp (1.3 us) took 2,350 to 2,590 s a run,
1.8 to 2.0 s per simulated ns; the wall times at typical were convert 293 s, ramp 2,400 and
2,426 s, step 317 s, glitch 281 s, power 465 s, loop 4 s, startup 20 s, rout under 1 s.

Reductions applied: the 68 dummy units are left out of the simulated netlist (their terminals all
sit on avdd), and the decks save only the vectors their figures need. Measured and not applied:
gear integration with reltol 1e-4 (2.3 times slower on the same 36 ns), the KLU solver (4%
faster), and the decoder replaced by static sources, which bounds what running it as d_cosim
could save: 15%, since the clock's edges and not the decoder set the time step. The eight ramp
runs therefore fill one wave of ~40 minutes, longer than CI's 30-minute aim for two waves; the
miss stands in signoff/pending (`ci-time`).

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
