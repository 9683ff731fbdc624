# Minimum clock of the test-mode readings

Design review R8, C1 and G2: the latches (spice/dac_latch.sp) are TSPC flip-flops whose stages are
dynamic: with the clock stopped high, stage 3's pull-down is cut off, and with it stopped low,
stage 2 neither precharges nor evaluates. The first cut lost every latch after 2.8 us stopped high
at ff, 1.32 V, 100 C (docs/notes/latch-stopped-clock-hold.md). The latch now carries keepers on
its flip-flop outputs and stage-2 nodes (docs/design/latch.md), so that it holds with the clock
stopped at either level. A tester that reads the test-mode outputs with the clock slow or stopped
reads what the latches hold; this bench shows how slow the clock may run, and how long it may
stop high or low, with every reading within 0.1 LSB of the reading at 200 MHz, and what the
first cycles after a stop read.

## The bench

`make min-clock` runs the five runs of benches/min_clock.py's RUNS, three at a time, with
`signoff sim sizing/min_clock.toml BENCH --corner CORNER -j 1 --out build/min_clock/BENCH_CORNER`,
one core each, with its log beside it, then `python3 -m measure.min_clock doc` writes the
figures below and docs/min_clock.png.

- Circuit: the whole converter, dac_top, on the board of the other benches (benches/board.inc:
  supplies through the package, the core grid's decoupling on dvdd, vref through 1 kohm, the data
  and reset pins through buffers, 25 ohm loads); the clock from a PWL source through 50 ohm with
  50 ps edges; the test pins through buffers on the system's logic supply, test_en high and
  test_idx 0 from t = 0. The decoder is its kit-cell netlist and every latch its transistors; the
  array is the drawn one, extracted (C only), and every other block its schematic (kit
  pre-layout junction areas, estimated wire loads). No latch layout exists, so the storage nodes
  carry no extracted wiring.
- Test index 0 steers seg0 (16 units, slot 2) to outp: its latch holds 1, and the other 14
  segments' and the 4 binary bits' latches hold 0, so each run reads both data values at once. A
  latch that loses its state moves one gate of its group: the 1-latch's takes seg0 off outp (the
  reading falls), a 0-latch's puts its group on outp (it rises) or turns it off on both sides.
  The decks also keep q_p, q_n, p_y and n_y of seg0's and seg1's latches.
- Corners (sizing/min_clock.toml): ff_1p32V_100C (ff transistors, avdd = dvdd = drvdd = 1.32 V,
  100 C, rppd and MIM bcs as at the locked fast corner), where the storage nodes leak fastest,
  and ss_1p08V_0C, a copy of the locked corner, where a keeper is strongest against the stage
  that overrides it. The slow clock runs at ff_1p32V_100C alone.
- Clock plans (benches/min_clock.py): 9 cycles at 200 MHz (rst_n released at 1.25 ns), then
  - slow: one cycle, 50% high, at each period of 10, 20, 50, 100, 200, 500 ns, 1, 2, 5 and 6 us;
  - high: the clock rises and stays high for 20 us, then runs 40 cycles (200 ns) at 200 MHz;
  - low: the clock falls (a launching edge) and stays low for 20 us, then runs 40 cycles at 200 MHz.
  A stop of any length s up to 20 us is the first s of the 20 us stop, so one stop gives every
  stop time at once.
- Readings (measure/min_clock.py): outp's current, at every simulator point at least 4.9 ns after
  a clock edge at the pin (the read delay of the other benches) and at least 0.1 ns before the
  next edge's 50% crossing (the edge's own feedthrough lies inside its ramp:
  docs/notes/min-clock-edge-reading.md), against the 200 MHz reading (the mean of the four
  readings 4.9 ns after the launching edges from 20 ns after the release), in LSB of the run's own
  unit current (the total array current at the operating point over 256). The longest period is
  the longest of the plan up to which every period's readings hold; the longest stop, the time
  from the stopping edge to the first reading beyond 0.1 LSB. After the stop: the reading 4.9 ns
  after each launching edge (the first, the worst, the last), the time from which they all hold,
  and the restart's peak, the largest drift at any point from the restarting edge to the first
  reading, edges and their feedthrough included, beside the same peak over the 200 MHz part.
- Transient: gear, KLU, reltol 2e-3 (as convert), at most 1 ns a step where nothing switches.

## Figures

<!-- MIN_CLOCK: written by measure/min_clock.py (make min-clock) -->

| figure | corner | value | from |
|---|---|---|---|
| longest clock period, every reading within 0.1 LSB | ff_1p32V_100C | 6000 ns (0.167 MHz), the longest period of the plan | min_clock_slow_ff_1p32V_100C |
| longest stop, clock held high, every reading within 0.1 LSB | ff_1p32V_100C | at least 20000 ns (no reading failed) | min_clock_high_ff_1p32V_100C |
| longest stop, clock held low, every reading within 0.1 LSB | ff_1p32V_100C | at least 20000 ns (no reading failed) | min_clock_low_ff_1p32V_100C |
| longest stop, clock held high, every reading within 0.1 LSB | ss_1p08V_0C | at least 20000 ns (no reading failed) | min_clock_high_ss_1p08V_0C |
| longest stop, clock held low, every reading within 0.1 LSB | ss_1p08V_0C | at least 20000 ns (no reading failed) | min_clock_low_ss_1p08V_0C |
| longest stop, either level, every corner run | ff_1p32V_100C | 20000 ns (held high, a lower bound) | min_clock_high_ff_1p32V_100C, min_clock_low_ff_1p32V_100C, min_clock_high_ss_1p08V_0C, min_clock_low_ss_1p08V_0C |

| run | 200 MHz reading | spread | LSB (unit) | worst drift | first reading after the restart | worst restart reading | restart peak (200 MHz peak) | after the restart | wall time | exit |
|---|---|---|---|---|---|---|---|---|---|---|
| min_clock_slow_ff_1p32V_100C | 412.43 uA | 0.0001 LSB | 25.772 uA | -0.00119 LSB | - | - | - | - | 764 s (2026-12-24T05:34:07Z to 2026-12-24T05:46:51Z) | 0 |
| min_clock_high_ff_1p32V_100C | 412.43 uA | 0.0001 LSB | 25.772 uA | -0.00119 LSB | -0.0004 LSB | -0.0011 LSB | -1.12 LSB (-1.12 LSB) | -0.0011 LSB at the last of 41 readings; within 0.1 LSB from 4.9 ns after the restart | 1102 s (2026-12-24T05:34:07Z to 2026-12-24T05:52:29Z) | 0 |
| min_clock_low_ff_1p32V_100C | 412.43 uA | 0.0001 LSB | 25.772 uA | -0.00119 LSB | -0.0004 LSB | -0.0011 LSB | -1.12 LSB (-1.12 LSB) | -0.0011 LSB at the last of 41 readings; within 0.1 LSB from 7.4 ns after the restart | 1106 s (2026-12-24T05:34:07Z to 2026-12-24T05:52:33Z) | 0 |
| min_clock_high_ss_1p08V_0C | 343.86 uA | 0.0000 LSB | 21.491 uA | +0.000135 LSB | -0.0003 LSB | -0.0003 LSB | +0.849 LSB (+0.849 LSB) | -0.0001 LSB at the last of 41 readings; within 0.1 LSB from 4.9 ns after the restart | 1183 s (2026-12-24T05:46:51Z to 2026-12-24T06:06:34Z) | 0 |
| min_clock_low_ss_1p08V_0C | 343.86 uA | 0.0000 LSB | 21.491 uA | +0.000129 LSB | -0.0003 LSB | -0.0003 LSB | +0.849 LSB (+0.849 LSB) | -0.0001 LSB at the last of 41 readings; within 0.1 LSB from 7.4 ns after the restart | 1178 s (2026-12-24T05:52:29Z to 2026-12-24T06:12:07Z) | 0 |

| period | worst drift (min_clock_slow_ff_1p32V_100C) |
|---|---|
| 10 ns | -0.00083 LSB |
| 20 ns | -0.00095 LSB |
| 50 ns | -0.0011 LSB |
| 100 ns | -0.0012 LSB |
| 200 ns | -0.0012 LSB |
| 500 ns | -0.0012 LSB |
| 1000 ns | -0.0011 LSB |
| 2000 ns | -0.0011 LSB |
| 5000 ns | -0.0011 LSB |
| 6000 ns | -0.0011 LSB |

<!-- /MIN_CLOCK -->

## What the runs show

The figures above are from the runs that the table names: `make min-clock` on 2026-12-24,
sizing/min_clock.toml at ff_1p32V_100C and ss_1p08V_0C, the latches (with their keepers) and
every block but the array schematic, the array extracted. docs/min_clock.png (written by the same
command) draws the drift through each stop and the worst drift at each period.

- Every run holds. Through 20 us with the clock stopped high or low, at both corners, every
  reading stays within 0.0012 LSB of its 200 MHz value, and the slowed clock holds at every
  period of the plan up to 6 us (0.167 MHz). The first reading after the restart is within
  0.0004 LSB, the worst of the 41 readings after it within 0.0012 LSB, and the restart's peak
  (edges and their feedthrough included) equals the 200 MHz part's peak within 0.001 LSB: the
  first transitions after a stop are those of the running clock.
- Storage nodes, read from the runs' waveforms (min_clock_high.dat, min_clock_low.dat; seg0's
  latch holds 1, seg1's 0): with the clock stopped high, each flip-flop output stays within
  0.8 mV of its rail at ff, 1.32 V, 100 C (the first cut's low output rose to 0.67 V in 2.8 us
  and lost every latch: docs/notes/latch-stopped-clock-hold.md). The low stage-2 node of each
  latch (seg1's n_y, seg0's p_y) is not kept: it floats up to 1.24 and 1.06 V by the end of the
  20 us there. It does no harm while the clock is high, since stage 3's pull-down is cut off and
  the output is held by its keeper, and stage 2 evaluates it low again at the first falling edge:
  the restart's readings show nothing. At ss 1.08 V 0 C the same nodes sit at -0.10 V at the end
  of the stop (the clock's rising edge coupled them below ground), and every other node at its
  rail. With the clock stopped low every node kept is within 0.1 mV of its rail at both corners.
- The datasheet's figures therefore: the clock may run as slow as 0.167 MHz (the plan's longest
  period; a lower bound on the slowest) and may stop high or low for at least 20 us (the plan's
  longest stop; a lower bound), at ff 1.32 V 100 C and at ss 1.08 V 0 C; readings resume with
  the first launching edge.

## Checked, and not run

- The first cut without keepers (runs of 2026-12-23, same benches with 5 us stops, at
  ff_1p32V_100C): the slowed clock held up to a 5 us period and failed at 6 us; the high stop
  lost every latch at 2,797 ns (seg0 off outp, -16 LSB; after the 200 MHz restart the current
  loop was still ringing 200 ns later, -0.39 LSB); the low stop held 5 us.
- The maximum step (first cut): the high case again with 500 ps in place of 1 ns stopped the high
  stop at 2797.0 ns against 2797.1 ns, with -0.3916 LSB 200 ns after the restart in both.
- Not run: the other locked corners and the crossings, a duty cycle other than 50%, test indices
  other than 0 (the binary bits' latches have the same flip-flop, keepers and fixed inverter as
  the segments'; only their drivers scale), mismatch, the latches from a layout (none is drawn:
  their storage nodes carry the kit's pre-layout junctions and no wire), and stops longer than
  20 us.
