Design review table
===================

Each finding of the plan's review (R1 to R13), of its second reading (C1 to C3), of the review
of the first circuit (D1 to D11), of the review of the signed 8-bit (G1 to G7), of the review of
the 8-bit on an SoC's supplies (H1 to H6) and of the review of the 10-bit plan (T1 to T5), with its failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Figures name their run and whether they come from the
schematic, an extracted layout or the model; open items stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - key
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and result
   * - R1
     - headroom stack: cs = switch Vsg; margin >= 60 mV at ss, 1.08 V, 0 C
     - high
     - met
     - Headroom margin at every corner: sizing/design/unit_headroom.sp (sizing/sim.py, schematic): 255 / 69 / 97 / 433 mV at tt / ss_1p08V_100C / ss_1p08V_0C / ff_1p32V_0C after M1 moved to gm/ID 10 and M2 to gm/ID 19 (docs/design/bias.md); rule R1 60 mV met at every corner (was 41 mV at ss 100 C)
   * - R2
     - oversized switch spends settling, glitch and power
     - high
     - met
     - switch sized from R1: 11.6/0.3 um per unit (docs/design/array.md); sizing/design/switch_cap.sp: drains 1.72 pF per output at tt, 1.88 pF at ff (budget 2 pF); step at tt settles in 1.86 ns, glitch 0.52 LSB\*ns, power 9.79 mW (signoff sim, schematic)
   * - R3
     - crossing point lifts cs; ss 0 C has no room
     - medium
     - met: lift <= 28 mV against 100 mV
     - latch crossing 15-28 mV at tt, 10-19 mV at ss 0 C (sizing/design/latch_tran.sp); glitch bench cs_lift_mv 24.7 (tt), 26.5 (ss 100 C), 27.7 (ss 0 C), 21.1 (ff 0 C) (signoff sim glitch, schematic); cs wire per unit of slot current equal within 20% by dummy wire (sizing/array_map.py, tests/test_array_map.py)
   * - R4
     - switch gate charge rings the supply into the outputs
     - high
     - open: held-code feedthrough met (0.048 to 0.084 LSB) with the drivers' own supply pair and the macro's damped decoupling (G1); droop across each pair over its plan budget: avdd 34 to 38 mV (plan 5 mV), drvdd 48 to 131 mV (plan 20 mV), dvdd 21.4 mV at ff 0 C (signoff/pending supply-droop)
     - step bench in the CI run in README.md (extracted array, the supply model of G1): droop_mv (dvdd) 14.4 / 9.3 / 9.4 / 21.4 mV, avdd_droop_mv 38.2 / 34.4 / 37.4 / 36.7 mV, drv_droop_mv 80.7 / 49.7 / 48.1 / 131.0 mV at tt / ss 100 C / ss 0 C / ff 0 C; settle met at every corner
   * - R5
     - loop factor and gate-line capacitance under-counted
     - high
     - met at every corner
     - loop bench (Tian probe, full array, signoff sim loop, schematic): ugf 0.358 / 0.185 / 0.244 / 0.599 MHz and phase margin 82.8 / 83.4 / 83.9 / 81.8 deg at tt / ss 100 C / ss 0 C / ff 0 C; vbp carries 43 pF (27.5 pF of array, 20 pF MIM); tests/test_bench_arithmetic.py checks the probe arithmetic on a loop of known margin
   * - R6
     - op-amp had no bias of its own (zero-current state)
     - high
     - met
     - startup bench (signoff run, the CI run in README.md, schematic with the extracted array, judged against the operating point since G5): settle_us 2.24 / 3.42 / 3.00 / 2.07 at tt / ss 100 C / ss 0 C / ff 0 C (the worse power-up order); with vref 5 us late: 2.81 / 4.45 / 3.24 / 2.11 us from vref's start; the op-amp's bias is an rppd into an NMOS diode (spice/dac_opamp.sp)
   * - R7
     - dynamic latches undefined at the operating point
     - high
     - met
     - TSPC flip-flop with reset (spice/dac_latch.sp); sizing/design/latch_op.sp: every node within 1 mV of its rail at the operating point with rst_n low, four corners; convert drift_lsb 0.018 / 0.027 / 0.016 / 0.023 at tt / ss 100 C / ss 0 C / ff 0 C (signoff sim convert, schematic)
   * - R8
     - leakage garbles slow-clock test readings
     - medium
     - met
     - make min-clock (benches/min_clock_*.sp, measure/min_clock.py, tests/test_min_clock.py), 2026-12-24, schematic latches with the extracted array: with the latch's keepers (G2) every test-mode reading within 0.0012 LSB with the clock slowed to a 6 us period at ff, 1.32 V, 100 C and stopped high or low for 20 us there and at ss, 1.08 V, 0 C (docs/design/min_clock.md; the first cut held a high stop 2,797 ns); the datasheet states it
   * - R9
     - test readings and full scale at different output voltages
     - medium
     - fixed
     - prodtest/procedure.py corrects each group's reading from its own output voltage to each code's (a unit's current changes by -dV/Rout) before the superposition; tests/test_prodtest.py: the Rout correction against its closed form at all 256 codes (0.2029 LSB bow at code 127 for 2 Mohm), readings at 2 Mohm taken as ideal failing closure by 0.76 LSB, known segment errors, missing, garbled and drifted readings failing. The ramp does not print the procedure's INL beside its own yet (signoff/pending `agree`)
   * - R10
     - launching edge not named
     - medium
     - met
     - tests/test_measure.py (edges from clk falling at the pin; reads 4.9 ns after the launch; a read at the wrong edge fails the test); every transient bench prints its first launching edge; tests pass; first launching edge 22.53 ns at every corner (convert)
   * - R11
     - device-quantity probes void sign-off runs
     - high
     - met
     - benches print figures from top-level nets and bench elements only; device margins are in sizing/design/ decks run by sizing/sim.py; the CI run's signoff run voided no run of any bench for a probe; the one run without a value (step at ff 0 C) failed its measurement, not a probe
   * - R12
     - the extracted array would never be simulated
     - high
     - fixed: every row that simulates the array runs it extracted; signoff's netlist column says 'schematic' because the other blocks are schematics
     - signoff/dac.toml lists dac_array as a cell with its layout and its extracted netlist (build/extracted/dac_array_sim.spice: Magic's C-only extraction, fingers merged, shorted dummies left out; layout/merge_fingers.py, tests/test_merge_fingers.py); the run folders' cells.spice carry 'dac_array, extracted by the project'
   * - R13
     - CI time: 24 transients and 12 model runs
     - high
     - see D1
     - README.md simulation cost: the sum of the CI run's run times and the 2-core projection; docs/notes/sim-cost-step.md
   * - C1
     - minimum clock found at the slow corner, where dynamic latches leak least
     - medium
     - fixed
     - the minimum-clock bench runs at ff, 1.32 V, 100 C (and its stops at ss, 1.08 V, 0 C), both data values (test index 0: one latch holds 1, eighteen hold 0), clock slowed and stopped high and low (make min-clock, docs/design/min_clock.md; see R8)
   * - C2
     - step bench too short to see a bias kick
     - medium
     - fixed; settle is met at every corner since the drivers' own supply pair and the data pins' receivers (D3): 2.11 to 2.23 ns in the CI run of 64ac4c1
     - step bench: both final levels are DC levels from the operating point (code 0: the operating point; code 255: its total array current x (1 - 2/256)), and both directions are judged against them (measure/post.py step); tests/test_measure.py: a 2 LSB tail with a 1 us time constant fails the bench; end of a 100 ns hold of code 255 lies 0.014 to 0.019 LSB from that DC level at tt and the ss corners (hold_end_lsb); sizing/design/step_dc.sp at tt: after a 2.5 us hold (seven loop time constants) code 255 lies 1.1e-4 LSB from it
   * - C3
     - glitch timed from the clock edge lets the converter's delay cancel glitch area
     - medium
     - fixed
     - glitch bench: the ideal step is placed at the converter's own output delay, timed on 128 -> 129 (bit 0 alone), and the worse direction of 127 -> 128 and 128 -> 127 is taken (measure/post.py glitch); tests/test_measure.py checks a misplaced step's false area and both orders. Delay 0.55 / 0.81 / 0.80 / 0.41 ns, area 0.52 / 0.71 / 0.73 / 0.43 LSB\*ns at tt / ss 100 C / ss 0 C / ff 0 C (signoff sim glitch, schematic)
   * - D1
     - Sign-off costs four times what CI can carry (394 core-minutes)
     - high
     - maximum step 500 ps (gear for convert, ramp and power; trapezoidal for the step; the glitch keeps its 20 ps reference step, since 500 ps and 100 ps moved it by 0.027 and 0.021), one operating point a run, the decoder as d_cosim of the same RTL in the ramp (its latches' logic was XSPICE there until G3), KLU in every transient deck, reltol 2e-3 in convert and power (readings within 0.0025 LSB of the previous deck at every seed) and 1e-3 in the ramp (at 2e-3 one seed stopped with 'timestep too small': docs/notes/ramp-timestep-stop.md), the agreement a figure of the ramp (lock)
     - docs/notes/sim-cost-step.md (20 ps reference comparison at tt); README.md simulation cost (sum of the CI run's run times, 2-core projection); signoff/pending ci-time
   * - D2
     - Benches' grounds ideal: on-switch gates never bounce
     - high
     - every supply pair through the package on supply and ground, 2 nF + 0.2 ohm across each pair at the pins (benches/supplies.inc), loads and sources on the board ground
     - step and glitch at every corner (docs/design/top.md, build/supplies/\*, schematic); ground pins move up to 0.47 V for under a cycle (signoff/pending ground-step)
   * - D3
     - Filtered driver rail cannot hold; 0.55 LSB clock feedthrough at ff
     - high
     - the drivers' output stages on their own supply pair (drvdd, drvss), apart from the clock buffer, flip-flops and decoder
     - step bench feedthrough_lsb: 0.068 / 0.049 / 0.054 / 0.089 LSB at tt / ss 100 C / ss 0 C / ff 0 C (aim 0.25, met; CI run of 64ac4c1, extracted array); the data pins' kick (0.71 LSB at ff 0 C with sg13g2_buf_1 on each pin) fell to 0.22 LSB with dac_din, the minimum-gate receiver (docs/notes/top-pin-charge.md); settle 2.11 / 2.20 / 2.23 / 2.18 ns at every corner in the CI run of 64ac4c1 (README.md)
   * - D4
     - Headroom 41 mV at ss 1.08 V 100 C against 60 mV
     - high
     - M1 at gm/ID 10 (15.52/0.95 um), M2 at gm/ID 19 (26.48/0.25 um), the vbc diode XMD 7.7 um2 (sigma(Vt) 0.8 mV); sizing/size_array.py fails below 60 mV at any corner
     - sizing/design/unit_headroom.sp at four corners: 69 mV worst (ss 100 C); the 41 mV was R1's leftover margin, the review's 52 mV M1's own Vsd - Vdsat (docs/design/bias.md); met
   * - D5
     - Op-amp tail 27 to 58% under its design current (narrow-width mirror)
     - high
     - XMB, XM5, XM7 built from one 0.57/2 um finger (10, 1, 41 fingers); mirror load L 4 um
     - sizing/design/bias_op.sp at four corners: tail 0.92 to 0.95 of its ratio, offset 0.11 to 0.38 mV; loop bench pm 77.5 to 79.7 deg, startup at most 3.42 us (signoff sim, schematic); met
   * - D6
     - Full scale never judged with mismatch
     - high
     - 8 reference replicas (was 4), mirror load L 4 um; the array bench prints the full scale of every seeded run
     - make mismatch (30 seeds, extracted array): tt 5.992 mA, 3 sigma 5.921 to 6.063 mA (window 5.88 to 6.12); ss 0 C 5.471 mA; docs/design/mismatch.md; met
   * - D7
     - Pin decoupling without inductance
     - medium
     - superseded by G1: the package (0.5 ohm + 1 nH) on every supply and ground pin, 2 nF + 0.2 ohm on dvdd/dvss alone (the SoC's core grid), the macro's own damped decoupling on avdd and drvdd (spice/dac_decap.sp)
     - droop across each pair and the grounds' motion in the step bench (CI run in README.md, signoff/pending supply-droop, ground-step); make supply-sweep (docs/design/supply_sweep.md); docs/datasheet.md states the supply model as the integration requirements
   * - D8
     - Only an own supply pair takes the clock off the switch gates; the pair has gaps of its own
     - high
     - drvdd/drvss pins, level dvdd's at every corner; power-up in both orders; crossings with the pair 0.24 V away both ways
     - benches/startup.sp in both power-up orders at every corner, with the 19 latches and their output stages on drvdd (G5; CI run in README.md); sizing/design/latch_powerup.sp at tt (both orders come out of reset with every group on outn; docs/design/top.md); crossings with the pair at the opposite supply end (make crossings, docs/design/crossings.md); droop across the pair in the step bench
   * - D9
     - The cost levers do not reach half
     - high
     - budget on recorded rates; gear with the 500 ps step where it keeps the figures, the decoder as d_cosim in the ramp (the latches' logic as XSPICE there, 2.7 times less transient time with KLU on a 102.5 ns piece, withdrawn by G3), reltol 2e-3 where the time points crowd the clock edges (30% less ramp time; the ramp back at 1e-3 since G3), one operating point a run, the array's fingers merged
     - README.md simulation cost (CI run) and docs/notes/sim-cost-step.md; ci-time stays pending while CI takes over 30 minutes
   * - D10
     - Nothing checks the array's technique: a swapped half-row or a missing dummy passes LVS, DRC and array_dnl
     - high
     - layout/check_placement.py reads the drawn GDS back (devices, positions, slot nets, eight neighbours, each slot's gradient error against the slot map's); make check-layout in CI
     - tests/test_placement.py (swapped half-rows, a missing dummy, a moved unit, missing and garbled GDS); fault layout_dummy_column (signoff/dac_array.toml) caught by make check-layout; DRC zero and LVS match (signoff run signoff/dac_array.toml)
   * - D11
     - The agreement tests the model's structure, not its parameters
     - medium
     - the ramp reads the 19 test-mode readings, code 0 and code 255 (each held four cycles) before its codes; its post builds the model's INL from them with the switching order and weights read from spice/dac_top.sp and spice/dac_array.sp and the unit Rout of the model's block deck at the run's corner and seed (measure/agreement.py), and prints beside it the production test's INL and DNL of outp and the spread of the 15 segment readings against the block deck's unit sigma / 4; the model bench takes its own sigma, Rout and glitch from block decks at the corner and seed
     - tests/test_agreement.py (a segment and a bit error seen alike by readings and ramp agree; swapped readings do not; the Rout correction; a ramp without its readings fails); signoff sim ramp at tt, three seeds, extracted array, 2026-12-24: inl_diff_lsb 0.0190 / 0.0194 / 0.0188 (limit 0.15), segment spread 0.195 / 0.154 / 0.118% against 0.146 / 0.146 / 0.152% from the block deck; CI run of 64ac4c1 (README.md): 0.017 to 0.023 LSB at all nine ramp runs
   * - G1
     - The supply plan needs decoupling that no SoC gives: with the package and the macro's MIM alone on avdd and drvdd, the step settled in 11 to 12 ns
     - high
     - benches/supplies.inc: every pair through the package (0.5 ohm + 1 nH on supply and ground), 2 nF + 0.2 ohm across dvdd/dvss alone (the core grid); spice/dac_decap.sp: avdd 375 pF and drvdd 750 pF of PMOS capacitor, each through a 1.43 ohm rppd that damps it against the package, beside 7.4 / 29.6 / 15 pF of MIM (0.092 mm2 of gate; sizing/size_decap.py, sizing/design/decap_cap.sp), since rebuilt under H4 and H5; the step bench prints the droop across each pair and each ground's motion against the board; the datasheet states the requirements as the benches model them. Gate swing and the cs wiring's avdd coupling left as they are (settle met)
     - step bench with the MIM alone: 12.38 ns at tt; trials A to G and the final deck at four corners (docs/design/supplies.md); make supply-sweep, 2026-12-24 (docs/design/supply_sweep.md): settle 2.13 to 2.51 ns with the core grid at 0.5, 1 and 2 nF at tt and ff 0 C, 3.70 / 4.19 ns with 2 nH of package (the datasheet requires at most 1 nH); CI run of 823028c: settle 2.22 / 2.55 / 2.37 / 2.51 ns, feedthrough 0.067 / 0.048 / 0.052 / 0.084 LSB, glitch 0.495 / 0.665 / 0.653 / 0.421 LSB*ns at tt / ss 100 C / ss 0 C / ff 0 C, every transistor row met; droop and ground motion stay open (signoff/pending supply-droop, ground-step)
   * - G2
     - The latches lose their state when the clock stops high (2.8 us at ff 1.32 V 100 C)
     - high
     - keepers on each flip-flop output (a weak inverter back from the fixed inverter) and a weak pull-up on each stage-2 node, before the stages that scale with the weight, each at most 10% of the stage it fights (sizing/size_latch.py); docs/notes/latch-stopped-clock-hold.md
     - make min-clock, 2026-12-24, schematic latches with the extracted array (docs/design/min_clock.md): at ff 1.32 V 100 C and ss 1.08 V 0 C, stopped high and low for 20 us, every reading within 0.0012 LSB, readings after the stop as with the running clock from the first launching edge; slowed clock held to a 6 us period; sizing/design/latch_tran.sp at four corners: the keepers add the same delay at every weight (skew 20 to 45 ps, unchanged), sizing/design/latch_hold.sp at ss 0 C and 100 C; tests/test_min_clock.py; glitch and settle met in the CI run of 823028c
   * - G3
     - The headline DNL is not on transistors: the XSPICE stand-in moved it by up to 0.033 LSB
     - high
     - the ramp includes spice/dac_slice.sp (transistor latches and drivers), the decoder still as d_cosim of its RTL; benches/slice_logic.inc removed; the agreement shares the dnl row's eight runs (lock)
     - signoff sim ramp at tt, two seeds, reltol 2e-3, 2026-12-24: dnl 0.034 / 0.070 LSB, agreement 0.011 / 0.012 LSB, 27 minutes each; CI run (README.md, reltol 1e-3 since one seed stopped at 2e-3): dnl 0.032 to 0.072 LSB and agreement 0.008 to 0.011 LSB at the eight runs (four corners x two seeds), 1,759 to 1,979 s each, in one wave
   * - G4
     - The decoder's timing rows use the wrong edges
     - high
     - flow/orfs/constraint.sdc: the inputs' delays from clk falling (set_input_delay -clock_fall, 0 to 1.0 ns, the system register's clock-to-output), the outputs against clk falling with the latch's setup time, 0.221 ns, and minus its hold time, 0.166 ns (set_output_delay -clock_fall), from sizing/design/latch_setup.sp, the worse of ss 1.08 V 0 C and 100 C (schematic, 2026-12-25, docs/design/latch.md); each side now has half a period; flow/orfs_decoder.py refuses constraints whose delays are not on clk falling and prints each input group's slack with the pin setup and hold that follow (docs/datasheet.md, pin timing); rtl/dac_decoder.sv takes its split as parameters (4 + 4, the default, and the 10-bit's 5 + 5), the 8-bit's mapped netlist and kit-cell netlist byte for byte those of the RTL before; docs/notes/decoder-timing-edges.md
     - flow bench, 2026-12-25 (python3 flow/orfs_decoder.py --out build/flow, routed, slow and fast Liberty, 5% derate; signoff sim signoff/dac.toml flow gave the same): setup slack 0.499 ns (slow; fast 1.101), hold slack 2.460 ns (slow; fast 2.482), 0 route violations, flow_setup, flow_hold and flow_route met, against 2.811 and 0.955 ns on the old edges; the worst setup path from d at both corners, the outputs' worst slacks 1.542 ns (setup) and 2.607 ns (hold); pin setup / hold at the decoder's ports d 1.001 / 0.040 ns, test_en 0.929 / -0.048, test_idx 0.844 / -0.017; tests/test_orfs_decoder.py (known group slacks, setup and hold from known slacks and constraints, the worst of two corners in both orders, constraints on clk rising, off their variables or garbled fail); tests/test_latch_setup.py (the bisection on an ideal flip-flop of known setup and hold, the worse direction in both orders, a boundary outside the bracket flagged, a latch that never switches fails); the logic bench on the parameterised RTL: 0 failures, 0 reset unknowns; CI run of 7228898 (README.md): flow_setup 0.4988 ns, flow_hold 2.460 ns, flow_route 0, the planted decoder fault caught
   * - G5
     - Start-up is judged against wherever the loop ends; drvdd before dvdd never runs
     - high
     - benches/startup.sp carries the 19 latches and switches with their output stages on drvdd, rst_n from the board and the clock stopped, solves the operating point (reset, vref present) and fails unless outp + outn ends within 1% of it, in both power-up orders (drvdd before and after dvdd; settle_us is the worse); it prints the current with vref absent before vref arrives, and the operating point with vref absent; docs/notes/startup-vref-absent.md
     - sizing/design/bias_startup_check.sp (since replaced by tests/cases/startup_check.sp, H3 and H6) with tests/test_startup_check.py (known answers for the settling, the worse order, 2% off the operating point gives no figure, a missing ammeter fails); CI run of 823028c: settle_us 2.24 / 3.42 / 3.00 / 2.07 (drvdd first, the worse order at every corner) and 1.90 / 3.41 / 3.00 / 1.54 (drvdd last) at tt / ss 100 C / ss 0 C / ff 0 C, each ending within 1% of its operating point (6.03 / 5.40 / 5.50 / 6.72 mA); vref_absent_ma 1.96 / 1.75 / 2.28 / 1.89 mA, still falling, towards vref_absent_dc_ma 0.057 / 0.051 / 0.085 / 0.077 mA; the datasheet states them
   * - G6
     - Labels: inl_model and sfdr named "schematic"; dac_latch names a 10.02/0.35 um switch gate
     - low
     - docs/results.py names the model bench's figures "model"; dac_latch's output stages are sized from the dac_switch that sizing/size_array.py sizes (11.6/0.3 um, ng 2) and say so; dac_din's fan-out comment corrected
     - tests/test_results.py (a model figure is labelled model); sizing/size.py --check in tests/test_generated.py (every netlist size equals its sizing script's)
   * - G7
     - CI's size: the sign-off pinned to 2 cores took 96 minutes
     - medium
     - CI planned for 8 cores, at most 75 minutes there; the README gives the sum of run times, the wall time and the 2-core projection; long characterisation (make min-clock, make supply-sweep, make crossings, make mismatch) outside CI with recorded results
     - CI run of 823028c: 51 minutes on 8 cores, the runs 331 core-minutes (166 minutes on 2 cores, over a 2-core machine's 120); CI run of 7228898 (README.md): 57 minutes, 338 core-minutes (169 on 2 cores); ci-time stays pending while over 30 minutes
   * - H1
     - The 8-bit alone fills most of CI's time before the 10-bit comes: 62 minutes on a clean clone, the ramp's eight runs 247 of 331 core-minutes at 1.27 s per simulated ns
     - high
     - what sets the ramp's step found on one 272.5 ns piece of the deck, one part at a time made ideal (docs/notes/ramp-cost-trials.md): the truncation tolerance trtol x reltol; the package and decoupling cost a fifth but are the specification's supplies; the array's capacitors, the bridges, the maximum step and the device tolerances little or nothing; the ramp at reltol 2e-3 and xtrtol 14 (a third off the piece, readings within 0.19 uA of its 20 ps copy); three attempts recorded (xtrtol 28 and trapezoidal rejected). The charge tolerance that H2 needed costs a quarter back, so CI is not under 40 minutes (signoff/pending ci-time); against the 20 ps reference at every corner and seed that the dnl and agreement rows run, every DNL, INL and inl_diff of the cut deck lies within 0.0039 LSB (H1 asks 0.005); against the deck before the cut one DNL moved 0.0059 LSB (ff 0 C seed 2), which lies 0.0021 LSB from the reference there
     - piece trials, 2026-12-24 and 25 (schematic with the extracted array, tt seed 1); make ramp-reference, 2026-12-25 (docs/design/ramp_reference.md, schematic with the extracted array: eight 20 ps runs of 3,241 to 3,530 s against the ramp of the CI run of 6b1f852, the same deck as 8f912ea), and the CI runs of 0435863 and 9ce9683, ramp against ramp at every corner and seed; tests/test_reference.py (a known difference, the worst in both orders, a missing or garbled run fails); CI run named in README.md: the ramp's run times
   * - H2
     - The supply network stops the simulator: the step deck with codes alternating 0 and 255 at ss 1.08 V 0 C stops with 'timestep too small' at the avdd package node; the ramp did at reltol 2e-3
     - high
     - the node named is only the first unknown that fails; the cause is ngspice's default charge tolerance (1e-14 C), over a logic node's whole charge, so that one step crossed all 19 latches' or flip-flops' edges (saved waveforms) and Newton did not recover at any smaller step; chgtol 1e-15 in convert, ramp, step, power, the alternating sequence and the start-up; the start-up's operating point with the decoupling banks' nodes as nodesets, and vref's source swept down from it for the vref-absent one (trials with the package nodes loaded, rpk 0, SPARSE, xmu, gear in docs/notes/supply-timestep-stop.md)
     - copies of the alternating deck at ss 1.08 V 0 C (stops at 45.7 and 60.8 ns; through with chgtol 1e-15) and of the CI run's start-up decks (through at ss 100 C and ss 0 C); the CI run of 6b1f852 (clean clone): convert, ramp, step and power through at every corner and seed, the start-up's vref-absent operating point failed at tt (fixed since); signoff sim signoff/dac.toml startup at four corners, 2026-12-25: met, 2.60 to 4.36 us, every order through; make step-alternating at the four corners, 2026-12-25 (docs/design/alternating.md, schematic with the extracted array): every run through, every code within 0.096 to 0.190 LSB of its level 3 ns after its edge; CI runs of df8d58f and 7228898 (README.md, clean clones): every bench through at every corner and seed, the start-up met at every corner (2.60 to 4.36 us)
   * - H3
     - The start-up deck is a second copy of the top: a change of spice/dac_top.sp's slots or decoupling does not reach the start-up row
     - high
     - benches/startup.sp instances dac_top itself with the kit-cell decoder (build/decoder/dac_decoder.sp) held in reset by rst_n, the clock stopped and the data and test pins low through 50 ohm; no block is written out in the deck. The d_cosim decoder cannot serve: Icarus cannot be run again after ngspice's reset (docs/notes/startup-cosim-reset.md); the whole top's operating point needs nodesets at the reset state's logic levels under KLU (docs/notes/startup-op-klu.md)
     - signoff sim startup at four corners, 2026-12-24 (build/startup_work/, schematic with the extracted array, the rebuilt decoupling): op 6.025 / 5.403 / 5.502 / 6.718 mA at tt / ss 100 C / ss 0 C / ff 0 C; kit-cell decoder 79.8 s against d_cosim 76.0 s for one 13 us order at tt; CI run named in README.md: the startup row on this deck at every corner
   * - H4
     - The MOS decoupling's channel resistance is in no simulation: the kit's PSP runs quasi-static unless rfmode = 1
     - high
     - measured first (sizing/design/decap_nqs.sp: a 375 pF bank of 10 x 10 um reads 2.93 ohm at 100 MHz at tt and 3.53 ohm at ss 100 C with the rf card, 0.0002 ohm quasi-static, and loses a quarter of its capacitance by 100 MHz); the bulk rebuilt from tiles of 10 fingers of 10 x 1 um (0.11 ohm for avdd's 300 tiles, with gate and well), its resistance in every bench (the trials and the sweep on the rf cards; the committed netlist a 0.11 / 0.03 ohm resistor of the rf cards' reading in series with the quasi-static bulk, after the rf cards' CI run took 52 to 59 minutes or more a ramp), the damping resistors sized with it (docs/design/supplies.md, docs/notes/decap-channel-resistance.md); area with the PCell's outline and nwell, 0.234 mm2, not gate area alone
     - python3 sizing/sim.py sizing/design/decap_nqs.sp at tt and ss 1.08 V 100 C and sizing/design/decap_cap.sp at tt, 2026-12-24 (schematic); sizing/size.py --check in tests/test_generated.py (tile counts equal sizing/size_decap.py's); CI run named in README.md: every bench with the rebuilt bulk on quasi-static cards and its rf cards' 0.11 / 0.03 ohm in series
   * - H5
     - The damping leans on the package's resistance, which the datasheet lets fall: with none, the first cut's decoupling settled in 5.30 ns at ff 1.32 V 0 C
     - high
     - the damping inside the macro for a package of 0 to 0.5 ohm and 0.5 to 1 nH a pin, the window the datasheet states: drvdd 1.5 nF behind 1.25 ohm (zeta 0.55 to 1.4 over the window), avdd 375 pF behind 2.5 ohm (0.55 to 1.1); drvdd's bulk doubled because its late return of the gates' charge, not the damping, held the output (one pair ideal at a time: only an ideal drvdd cleared it); trials in docs/design/supplies.md, docs/notes/decap-damping-window.md
     - make supply-sweep, 2026-12-24 (docs/design/supply_sweep.md, schematic with the extracted array): the window's four corners at tt, ss 1.08 V 100 C and ff 1.32 V 0 C, settle 1.87 to 2.57 ns, glitch 0.40 to 0.67 LSB*ns, feedthrough 0.034 to 0.093 LSB; 2 nH at tt, outside the window, 3.89 ns (signoff/pending package-2nh); CI run named in README.md: the settle row with the benches' 0.5 ohm + 1 nH at every corner
   * - H6
     - The start-up row cannot fail a current that drifts into the band at the end; the ss 0 C figure equals the reset release
     - high
     - each order runs 13 us, 3 us past the 10 us limit, and prints its figure only if outp + outn stays in the 1% band for its last 3 us; three orders (drvdd before dvdd, drvdd after dvdd, avdd last), settle_us the worst and only with all three; the vref-late case runs 13 us from vref's start in the worst order. The ss 0 C 3.00 us was a kick at reset release (out of the band for 22 ps at -1.42%; the loop itself entered at 2.929 us, build/startup_work/explore_ss0); the datasheet asks the integrator to hold rst_n low through power-up (docs/notes/startup-band-at-end.md)
     - tests/cases/startup_check.sp with tests/test_startup_check.py (a current entering the band 2.89 us before the end gives no figure, 3.09 us before gives 16.908; the worst of three at each position, in rising and falling orders; a 12.9 us run gives no figure); signoff sim startup, 2026-12-24: settle_us 3.000 / 4.364 / 3.891 / 2.600 at tt / ss 100 C / ss 0 C / ff 0 C, avdd last the worst order at every corner; CI run named in README.md: the startup row at every corner
   * - T1
     - CI cannot carry the 10-bit's rows at every corner on the old budget, and dropping rows to make targets would leave its DNL, settle and glitch unsigned at ss and ff
     - high
     - every 10-bit row at its corners in CI, the runs cut and not the rows (one transient per corner and seed for carry10, agreement10 and the readings; the decoder as d_cosim where only its logic acts: benches/dac10_decoder_cosim.inc, make decoder10); the 10-bit's seconds per simulated ns measured at tt before its configuration is written
     - open: the 10-bit's configuration is not written yet (signoff/pending ten-bit, ten-bit-review); make convert10 at tt, 2026-12-25 (docs/design/dac10_top.md, schematic, the decoder as d_cosim): 7.62 s per simulated ns, 3.3 times the 8-bit's convert run in the same minutes (2.30 s/ns), over the plan's 2.5; tests/test_decoder_cosim.py: the 5 + 5 decoder under d_cosim bit for bit against the RTL's codes and test indices
   * - T2
     - settle10 would fail on the data kick and the clock feedthrough: 0.89 and 0.36 LSB10 of the 8-bit's, about 3 x the 0.5 LSB10 band together
     - high
     - a mechanism that keeps the pins' gate charge and the clock's edge current out of the outputs' reference, every disturbance of a held code within 0.25 LSB10; tried: the data and clock receivers on their own pair, rxvdd/rxvss, crossing to dvdd through equal gates on opposite edges (spice/dac_rx.sp, spice/dac_rxclk.sp, the variant top sizing/design/dac_top_rx.sp; two pins, 3.7 pF of MIM)
     - open (signoff/pending ten-bit-review): signoff sim sizing/held_code.toml step_rx, 2026-12-25, schematic with the extracted array: data kick 0.418 / 0.414 LSB10 at ff 0 C / tt (0.884 / 0.586 on dac_top), clock feedthrough 0.181 / 0.176 (0.341 / 0.264); the kick unmet after three recorded attempts, and worse than dac_top with the receivers' ground tied to dvss by 10 ohm (docs/notes/held-code-receivers-pair.md, docs/design/held_code10.md)
   * - T3
     - the plan's 8-bit numbers were the first cut's; vbp carries about 1.55 x the 8-bit array's gate, and the 8-bit op-amp's output pole falls under 2.5 x crossover; the order searches 31 slots, not 30
     - medium
     - dac10_opamp: the 8-bit's bias and first stage, the second stage re-sized (XM6 37.84/0.5 um, 62 uA) for the 10-bit's vbp, 77 pF in simulation with the 20 pF MIM; the order over the 31 thermometer slots by an exact search over the counts of switched slots at each distance from the centre (sizing/order.py --side 32: worst residue 76.19 rows^2, 505.81 in plain slot order)
     - benches/loop10.sp at the four corners and the R1 corner, 2026-12-25 (docs/design/dac10_blocks.md, schematic, the array as two dac10_unit m=512): phase margin 75.5 to 81.3 deg (78.6 at tt), output pole at least 2.67 x crossover; the 8-bit's op-amp in the same loop: 2.2 x; tests/test_order.py (the exact search against the subset search on sides 6 to 16, the 8-bit's order pinned)
   * - T4
     - the 8-bit's gm/ID already misses rule R1 at ss, bcs, 1.08 V, 100 C with the loop's current; a 10-bit unit at the same density inherits it, and the quarter-width switch has 1.45 um fingers
     - high
     - dac10_unit M1 5.26/1.2 um (WL 6.31 um2) at gm/ID 10.5, sized from the tables with the loop's own current at that corner (sizing/size_array10.py); dac10_switch 2.9/0.3 um in 1.45 um fingers, its Vsg from tables swept at that finger width (sizing/sweep.py, pmos_f1.45)
     - sizing/design/unit10_headroom.sp at the R1 corner, 2026-12-25 (docs/design/dac10_blocks.md, schematic): margin 66.8 mV (60 mV) with the loop's 6.423 uA; sizing/design/array10_sigma.sp seed 1: sigma(I)/I 0.911% at tt, 0.953% at ss 0 C (1.0%); sizing/size.py --check in tests/test_generated.py
   * - T5
     - the minimum clock was planned at ss 100 C, where G2 does not fail, and the start-up deck had no latches and no drvdd
     - medium
     - the minimum clock at ff 1.32 V 100 C and the start-up decks with the latches, rst_n and the clock stopped, in every power-up order, for both converters
     - the 8-bit's: make min-clock (docs/design/min_clock.md) and benches/startup.sp in CI (README.md); the 10-bit's: open (signoff/pending ten-bit-review)
