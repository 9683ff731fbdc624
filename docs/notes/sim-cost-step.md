# Sign-off cost: maximum step, integration method and the decoder as d_cosim

**Seen:** the CI run of the first converter took 58 minutes on 8 cores, about 394 core-minutes of
`signoff run`: no deck gave a maximum step, so ngspice stepped at the 50 ps print step, each deck
solved its operating point twice (`op`, then `tran`), and the ramp simulated the decoder's 880
kit-cell devices although nothing in its figures depends on their edge current.

**Compared** (signoff sim at tt_1p20V_27C, schematic array, on a frozen copy of the tree with the
first converter's circuit and harness, 2026-12-23; build/cost/ of that copy; the reference is the
same deck with `tran 20p` and trapezoidal integration):

| bench | setting | figure | reference (20 ps) | difference | time points |
|---|---|---|---|---|---|
| convert | gear, 500 ps max step | error_lsb 0.01412, drift_lsb 0.01773 | 0.01327, 0.01806 | 0.0009, 0.0003 LSB | 2,257 (ref 7,531) |
| step | gear, 500 ps max step | settle_ns 1.747 | 1.860 | 0.113 ns: rejected | 2,535 |
| step | trapezoidal, 500 ps max step | settle_ns 1.877, hold_end_lsb 0.0216 | 1.860, 0.0195 | 0.018 ns, 0.002 LSB | 2,078 (ref 11,674) |
| glitch | gear, 20 ps print, 500 ps max | area_lsb_ns 0.437 | 0.523 | 0.087: rejected | 1,247 |
| glitch | trapezoidal, 500 ps max | 0.550 | 0.523 | 0.027: rejected | 992 |
| glitch | trapezoidal, 100 ps max | 0.545 | 0.523 | 0.021: rejected | 1,552 |
| glitch | trapezoidal, 20 ps (the reference) | 0.523 | 0.523 | 0 | 5,131 |

Gear's damping rounds the clock-edge spikes that set the settle time and the glitch area, so the
step keeps trapezoidal integration with a 500 ps maximum step and the glitch keeps its 20 ps
step; convert, ramp and power use gear with a 500 ps maximum step. Every deck now solves one
operating point (the one `tran` makes).

**The decoder in the ramp:** on the first 202.5 ns of the ramp at tt, nominal devices (same
copy, run side by side): the old deck (50 ps, trapezoidal, kit-cell decoder) 266 s of transient
analysis, 5,239 time points, 17,389 iterations; gear with a 500 ps maximum step, kit-cell decoder,
226 s, 3,687 points; the same with the decoder as d_cosim of rtl/dac_decoder.sv
(benches/decoder_cosim.inc) 129 s, 3,876 points, 15,038 iterations: 2.07 times faster than the
old deck, 1.76 of it from the decoder. XSPICE devices make ngspice cut trtol to 1; the ramp sets
`xtrtol=7` to keep the default.

**Failure met:** the first d_cosim ramp read the outputs as zero at every code: the first node
of a d_cosim vector is the most significant bit of the Verilog port, not bit 0, so the wrapper's
reset and clock bits came from the test index. Fix: the vectors are listed most significant bit
first; tests/test_decoder_cosim.py plays codes and test indices through the bridge and compares
every output with the RTL's function.

**Not settled:** the ramp against its 20 ps reference on one seed. Seeds 1 and 2 of the kit-cell
reference (dnl 0.034, 0.081 LSB) and of the d_cosim ramp (0.045, 0.066 LSB) agree within 0.015 LSB in
DNL, but their full scales differ by up to 1.4 LSB and INL by 0.10 LSB at seed 2: with other devices
in the netlist the same seed draws other mismatch for the array, so the two runs are not the
same sample, and this comparison does not isolate the step's error. A nominal (unseeded) pair is
the comparison still to run; the convert bench, which has the same codes' settling at the same
step and method, moved by 0.0009 LSB.

**Extracted array:** Magic extracts every finger as a device (1,296 in the array, 272 of them
dummies, every terminal on avdd), 2.5 times the schematic's 512; layout/merge_fingers.py merges
each device's fingers back into one (summed width and junctions, ng = fingers) and leaves the
shorted dummies out, as LVS does, keeping all 2,805 extracted capacitors.

## The ramp's latches as logic, and KLU

**Seen:** after the levers above, the ramp still took 1,100 to 4,409 s a run in the CI run of
827ac86 (372 of its 463 core-minutes); nine runs of it cannot fit 250 core-minutes with the
other benches. Its figures are static readings 4.9 ns after each launching edge, which depend on
the array, the switches and the levels of the switch gates, not on the latches' edges.

**Compared** (the first 102.5 ns of the ramp at tt_1p20V_27C, nominal devices, the deck that
`signoff sim signoff/dac.toml ramp` wrote, run by ngspice with `rusage all`, two to six other
runs beside it, 2026-12-23):

| latches in the ramp | linear solver | transient s | iterations | time points | matrix load s | factor s |
|---|---|---|---|---|---|---|
| dac_latch, transistors | SPARSE | 174.2 | 11,059 | 3,230 | 125.8 | 39.3 |
| dac_latch, transistors | KLU | 130.3 | 11,061 | 3,229 | 115.9 | 7.8 |
| benches/slice_logic.inc | SPARSE | 92.4 | 13,788 | 4,630 | 69.4 | 17.7 |
| benches/slice_logic.inc | KLU | 65.3 | 13,726 | 4,597 | 56.1 | 4.9 |

benches/slice_logic.inc is dac_slice for the ramp alone: dac_latch's flip-flop and pre-drivers
as XSPICE logic (q = d after clk falling, cleared while rst_n is low), dac_latch's own output
stages on drvdd/drvss and the steering pair as transistors, so each switch gate still sits at
the driver pair's levels. The other benches keep the transistor latch (spice/dac_slice.sp), so
its edges, its supply current and its part in settle, glitch, power and convert stay judged.
KLU (`option klu` in every transient deck) solves the same matrix: the readings at the read
times moved by 1 nA (0.00002 LSB) against SPARSE on the same deck.

**Since withdrawn (design review G3).** On the same seeds at tt the transistor latches gave the
ramp's DNL 0.049 and 0.065 LSB against 0.082 and 0.056 with the XSPICE stand-in: the stand-in
moved the headline figure by up to 0.033 LSB. benches/slice_logic.inc is gone; the ramp includes
spice/dac_slice.sp like every other bench, with the decoder still as d_cosim of its own RTL, at
about twice the XSPICE ramp's cost (README.md, simulation cost).

Not kept: the decoder's outputs wired to the slices as digital nodes, without bridges (85.2 s
against 84.2 s); a 1 ns maximum step (83.1 s; 1.6% of the steps reach 500 ps); the logic
bridges' edges at 60 ps for 30 ps (64.1 s). About 34 time points a simulated ns sit at the clock
edges, a quarter of them rejected.

The whole nominal ramp with the logic latches and SPARSE took 923 s at tt with seven other runs
beside it (build/try/ramp_nom), the three typical seeds 941 to 947 s each.

**The ramp against its 20 ps reference, nominal devices** (tt_1p20V_27C, `--samples 0`, so that
both netlists carry the same devices; build/try/ramp_nom and, on a copy of the tree whose ramp
deck includes the kit-cell decoder and spice/dac_slice.sp and runs `tran 20p` trapezoidal,
build/try/ramp_ref20, 4,388 s): dnl_lsb 0.0186 against 0.0124, inl_lsb 0.0188 against 0.0122,
fullscale_ma 6.00156 against 6.00154; every one of the 256 readings within 0.0069 LSB of the
reference's, DNL within 0.0064 and INL within 0.0066 LSB code by code. The mismatch seeds are
left out of this comparison because another netlist draws other mismatch for the same seed.

## reltol 2e-3 for convert, ramp and power

**Seen:** in the CI run of ddc03e5 (bash .ci/run on a clean clone, 8 cores) the runs of
`signoff run` added up to 282 core-minutes, over the 250 that a 2-core CI can carry; the ramp's
nine runs were 194 of them (1,155 to 1,461 s each, 0.9 to 1.1 s per simulated ns with eight runs
side by side). On the first 102.5 ns of the ramp at tt (with `rusage all`), 1,492 of 5,115 time
points were rejected, nearly all within 0.5 ns after a clock edge, where ngspice's default
relative tolerance (1e-3) holds the step to 2 to 5 ps.

**Compared** (`signoff sim signoff/dac.toml ramp` and `convert power` on a copy of the tree with
`option reltol=2e-3` in those three decks, the CI run's extracted array, the rows' own seeds,
eight runs side by side as in CI, 2026-12-23), against the CI run of ddc03e5 with the same
netlists and seeds:

| bench | runs | largest difference | wall time a run, CI run -> reltol 2e-3 |
|---|---|---|---|
| ramp | 9 (4 corners x 2 seeds + the third typical seed) | every reading within 0.0007 LSB; dnl_lsb, inl_lsb within 0.0008 LSB; fullscale_ma within 0.00001 mA | 1,155 - 1,461 s -> 712 - 967 s (194 -> 135 core-minutes) |
| convert | 4 corners | error_lsb 0.0025, drift_lsb 0.0015 LSB, fullscale_ma 0.00012 mA | 306 - 331 s -> 231 - 251 s |
| power | tt | total_mw 9.931 against 9.915 (0.16%) | 520 s -> 399 s |

No run stopped. These decks were within 0.0069 LSB (ramp, nominal devices) and 0.001 LSB
(convert) of their 20 ps references before; the change adds at most 0.0025 LSB to that, so
every figure stays within 0.02 LSB of the reference. The comparison is against the previous deck
at each seed, not a new 20 ps run. The step and the glitch keep the default tolerance: the
step's settle was already 0.018 ns from its reference, and the glitch's 20 ps step sets its
cost, not the tolerance.
