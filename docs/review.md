# Design review table

Each finding of the plan's design review (R1 to R13) and each case of the second review of the
plan (C1 to C3), with the run or test that answers it and its result. Figures name their run
and whether they come from the schematic, an extracted layout or the model. "Waits" marks a
finding whose answer is a later part, listed in signoff/pending.

| key | finding | run or test | result |
|---|---|---|---|
| R1 | headroom stack: cs = switch Vsg; margin >= 60 mV at ss, 1.08 V, 0 C | sizing/design/unit_headroom.sp (sizing/sim.py, schematic): margin 72 mV at ss_1p08V_0C (Vsd1 0.247 V, Vdsat2 0.134 V, switch Vsg 0.547 V; switch saturated with 249 mV to spare at 150 mV out); 230 mV tt, 411 mV ff_1p32V_0C, but 41 mV at ss_1p08V_100C, where Vdsat grows faster than the switch Vsg falls. convert row met at all four corners (signoff sim convert) and rout met at ss_1p08V_100C (378 Mohm) | met at ss 0 C as the rule states; the hot slow corner's 41 mV is below 60 mV and stands in signoff/pending (`headroom-ss-hot`) |
| R2 | oversized switch spends settling, glitch and power | switch sized from R1: 11.6/0.3 um per unit (docs/design/array.md); sizing/design/switch_cap.sp: drains 1.72 pF per output at tt, 1.88 pF at ff (budget 2 pF); step at tt settles in 1.86 ns, glitch 0.52 LSB*ns, power 9.79 mW (signoff sim, schematic) | met |
| R3 | crossing point lifts cs; ss 0 C has no room | latch crossing 15-28 mV at tt, 10-19 mV at ss 0 C (sizing/design/latch_tran.sp); glitch bench cs_lift_mv 24.7 (tt), 26.5 (ss 100 C), 27.7 (ss 0 C), 21.1 (ff 0 C) (signoff sim glitch, schematic); cs wire per unit of slot current equal within 20% by dummy wire (sizing/array_map.py, tests/test_array_map.py) | met: lift <= 28 mV against 100 mV |
| R4 | switch gate charge rings the supply into the outputs | step bench droop_mv (dvdd pin): 33.0 mV tt, 21.0 ss 100 C, 21.2 ss 0 C; avdd_droop_mv 10.3, 6.1, 6.5 (signoff sim step, schematic) | open: above the plan's 20 mV (dvdd) and 5 mV (avdd) budgets; signoff/pending `supply-droop` |
| R5 | loop factor and gate-line capacitance under-counted | loop bench (Tian probe, full array, signoff sim loop, schematic): ugf 0.358 / 0.185 / 0.244 / 0.599 MHz and phase margin 82.8 / 83.4 / 83.9 / 81.8 deg at tt / ss 100 C / ss 0 C / ff 0 C; vbp carries 43 pF (27.5 pF of array, 20 pF MIM); tests/test_bench_arithmetic.py checks the probe arithmetic on a loop of known margin | met at every corner |
| R6 | op-amp had no bias of its own (zero-current state) | startup bench (signoff sim startup, schematic): settle_us 1.73 / 4.59 / 4.23 / 1.93 at tt / ss 100 C / ss 0 C / ff 0 C; with vref late (after avdd): 3.56 / 5.94 / 4.93 / 2.44 us from vref's ramp; the op-amp's bias is an rppd into an NMOS diode (spice/dac_opamp.sp) | met |
| R7 | dynamic latches undefined at the operating point | TSPC flip-flop with reset (spice/dac_latch.sp); sizing/design/latch_op.sp: every node within 1 mV of its rail at the operating point with rst_n low, four corners; convert drift_lsb 0.018 / 0.027 / 0.016 / 0.023 at tt / ss 100 C / ss 0 C / ff 0 C (signoff sim convert, schematic) | met |
| R8 | leakage garbles slow-clock test readings | waits: the slow-clock test-mode bench (min_clock_mhz) is not built; signoff/pending `min-clock` carries its rule (C1) | open |
| R9 | test readings and full scale at different output voltages | waits: the production test procedure (signoff/pending `prodtest`) | open |
| R10 | launching edge not named | tests/test_measure.py (edges from clk falling at the pin; reads 4.9 ns after the launch; a read at the wrong edge fails the test); every transient bench prints its first launching edge; tests pass; first launching edge 22.53 ns at every corner (convert) | met |
| R11 | device-quantity probes void sign-off runs | benches print figures from top-level nets and bench elements only; device margins are in sizing/design/ decks run by sizing/sim.py; the CI run's signoff run voided no run of any bench for a probe; the one run without a value (step at ff 0 C) failed its measurement, not a probe | met |
| R12 | the extracted array would never be simulated | waits: the drawn array; signoff/pending keeps `dnl-extracted` and `settle-extracted`, and the README marks dnl and settle as schematic | open |
| R13 | CI time: 24 transients and 12 model runs | measured (signoff sim, one bench alone on the machine): convert 245 s for 142.5 ns at tt, 1.7 s per simulated ns with the operating point and set-up; 1.2 s/ns of transient alone (sizing/design/top_probe.sp: 43.6 s for 36 ns); ramp and step: see README; reductions applied: dummies out of the netlist, only needed vectors saved. Measured and not applied: gear with reltol 1e-4 (2.3 x slower on the same 36 ns), KLU (4% faster), the decoder replaced by static sources (15% faster: the clock's edges, not the decoder, set the cost, so d_cosim would not bring the long runs into two 15-minute waves) ; CI prints each bench's wall time through README.md's table (docs/results.py from the run's folders): the CI run took 57 min 50 s, each ramp run 2,350 to 2,590 s | open: the long runs do not fit two waves in 30 minutes; signoff/pending `ci-time` |
| C1 | minimum clock found at the slow corner, where dynamic latches leak least | not built yet: the minimum-clock bench runs at ff, 1.32 V, 100 C, both data values, clock stopped high and low (rule in signoff/pending `min-clock`) | open |
| C2 | step bench too short to see a bias kick | step bench: both final levels are DC levels from the operating point (code 0: the operating point; code 255: its total array current x (1 - 2/256)), and both directions are judged against them (measure/post.py step); tests/test_measure.py: a 2 LSB tail with a 1 us time constant fails the bench; end of a 100 ns hold of code 255 lies 0.014 to 0.019 LSB from that DC level at tt and the ss corners (hold_end_lsb); sizing/design/step_dc.sp at tt: after a 2.5 us hold (seven loop time constants) code 255 lies 1.1e-4 LSB from it | fixed; settle at ff_1p32V_0C stands open (clock-edge spikes of 0.55 LSB, signoff/pending) |
| C3 | glitch timed from the clock edge lets the converter's delay cancel glitch area | glitch bench: the ideal step is placed at the converter's own output delay, timed on 128 -> 129 (bit 0 alone), and the worse direction of 127 -> 128 and 128 -> 127 is taken (measure/post.py glitch); tests/test_measure.py checks a misplaced step's false area and both orders. Delay 0.55 / 0.81 / 0.80 / 0.41 ns, area 0.52 / 0.71 / 0.73 / 0.43 LSB*ns at tt / ss 100 C / ss 0 C / ff 0 C (signoff sim glitch, schematic) | fixed |
