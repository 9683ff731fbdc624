# Minimum clock of the test-mode readings

Design review R8 and C1: the latches are TSPC flip-flops (spice/dac_latch.sp), whose storage
nodes are refreshed once a cycle and float for the rest of it. A tester that reads the test-mode
outputs with the clock slow or stopped reads whatever those nodes have leaked to. This bench finds
how slow the clock may run, and how long it may stop high or low, before a reading moves by more
than 0.1 LSB from the reading at 200 MHz.

## The bench

`make min-clock` runs three decks at once (benches/min_clock_slow.sp, min_clock_high.sp,
min_clock_low.sp) with `signoff sim sizing/min_clock.toml BENCH --corner ff_1p32V_100C`, one core
each, in build/min_clock/BENCH with its log beside it, then `python3 -m measure.min_clock doc`
writes the figures below and docs/min_clock.png.

- Circuit: the whole converter, dac_top, on the board of the other benches (benches/board.inc:
  supplies through the package, the pin decoupling, vref through 1 kohm, the data and reset pins
  through buffers, 25 ohm loads); the clock from a PWL source through 50 ohm with 50 ps edges; the
  test pins through buffers on the system's logic supply, test_en high and test_idx 0 from t = 0.
  The decoder is its kit-cell netlist and every latch its transistors; the array is the drawn one,
  extracted (C only), and every other block its schematic (kit pre-layout junction areas,
  estimated wire loads). No latch layout exists, so the storage nodes carry no extracted wiring.
- Test index 0 steers seg0 (16 units, slot 2) to outp: its latch holds 1, and the other 14
  segments' and the 4 binary bits' latches hold 0, so each run reads both data values at once. A
  latch whose storage node leaks past the next stage's threshold moves one gate of its group: the
  1-latch's takes seg0 off outp (the reading falls), a 0-latch's puts its group on outp (it rises)
  or, as seen below, turns it off on both sides.
- Corner ff_1p32V_100C (sizing/min_clock.toml: ff transistors, avdd = dvdd = drvdd = 1.32 V,
  100 C, rppd and MIM bcs as at the locked fast corner): fast, hot and high leak most (design
  review C1; R8 first named ss 100 C). The locked corners are not run; 0 C and the slow
  transistors should leak less, which no run here shows.
- Clock plans (benches/min_clock.py): 9 cycles at 200 MHz (rst_n released at 1.25 ns), then
  - slow: one cycle, 50% high, at each period of 10, 20, 50, 100, 200, 500 ns, 1, 2, 5 and 6 us;
  - high: the clock rises and stays high for 5 us, then runs 40 cycles (200 ns) at 200 MHz;
  - low: the clock falls (a launching edge) and stays low for 5 us, then runs 40 cycles at 200 MHz.
  A stop of any length s up to 5 us is the first s of the 5 us stop, so one stop gives every
  stop time at once. The restart shows how the readings come back after the stop.
- Readings (measure/min_clock.py): outp's current, at every simulator point at least 4.9 ns after
  a clock edge at the pin (the read delay of the other benches) and at least 0.1 ns before the
  next edge's 50% crossing (the edge's own feedthrough lies inside its ramp:
  docs/notes/min-clock-edge-reading.md), against the 200 MHz reading (the
  mean of the four readings 4.9 ns after the launching edges from 20 ns after the release), in LSB
  of the run's own unit current (the total array current at the operating point over 256). The
  longest period is the longest of the plan up to which every period's readings hold; the
  longest stop, the time from the stopping edge to the first reading beyond 0.1 LSB.
- Transient: gear, KLU, reltol 2e-3 (as convert), at most 1 ns a step where nothing switches.

## Figures

<!-- MIN_CLOCK: written by measure/min_clock.py (make min-clock) -->

| figure | value | from |
|---|---|---|
| longest clock period, every reading within 0.1 LSB | 5000 ns (0.2 MHz), the next period of the plan (6000 ns) fails | min_clock_slow |
| longest stop, clock held high, every reading within 0.1 LSB | 2797 ns | min_clock_high |
| longest stop, clock held low, every reading within 0.1 LSB | at least 5000 ns (no reading failed) | min_clock_low |
| longest stop, either level | 2797 ns (held high) | min_clock_high, min_clock_low |

| run | 200 MHz reading | spread | LSB (unit) | worst drift | after the restart | wall time | exit |
|---|---|---|---|---|---|---|---|
| min_clock_slow | 412.40 uA | 0.0002 LSB | 25.772 uA | -16 LSB | - | 718 s (2026-12-23T23:34:52Z to 2026-12-23T23:46:50Z) | 0 |
| min_clock_high | 412.40 uA | 0.0002 LSB | 25.772 uA | -16 LSB | -0.3916 LSB at the last of 41 readings; not within 0.1 LSB by then | 452 s (2026-12-23T23:34:52Z to 2026-12-23T23:42:24Z) | 0 |
| min_clock_low | 412.40 uA | 0.0002 LSB | 25.772 uA | +0.000248 LSB | -0.0000 LSB at the last of 41 readings; within 0.1 LSB from 7.4 ns after the restart | 446 s (2026-12-23T23:34:52Z to 2026-12-23T23:42:18Z) | 0 |

| period | worst drift (min_clock_slow) |
|---|---|
| 10 ns | +0.00023 LSB |
| 20 ns | +0.0002 LSB |
| 50 ns | +0.00011 LSB |
| 100 ns | -0.00011 LSB |
| 200 ns | -0.00012 LSB |
| 500 ns | -9.4e-05 LSB |
| 1000 ns | -4.8e-05 LSB |
| 2000 ns | -4.1e-05 LSB |
| 5000 ns | -4.4e-05 LSB |
| 6000 ns | -16 LSB |

<!-- /MIN_CLOCK -->

## What the runs show

The figures above are from the run that the table names: `make min-clock` on 2026-12-23,
sizing/min_clock.toml at ff_1p32V_100C, the latches and every block but the array schematic, the
array extracted. docs/min_clock.png (written by the same command) draws the drift through each stop
and the worst drift at each period.

- Clock held high, every latch's flip-flop output that sits low floats (stage 3's pull-down is
  clocked, and ck = NAND(clk, rst_n) is low): seg0's q_p (its latch holds 1) and seg1's q_n (it holds
  0) rise together, 0.08 V after 250 ns, 0.42 V after 1 us, 0.67 V after 2.8 us, where the fixed
  inverter behind them switches. Then both gates of every group go high: all 19 groups turn off on
  both sides, outp loses seg0 (-16 LSB) and outn everything, and the total array current falls to
  about one unit (0.9 to 1.2 units: the spare). After the 200 MHz restart the array dumps +140 LSB into outn, then rings
  through the current loop: outp reads +9.3 LSB 4.9 ns after the restart and -0.39 LSB after 205 ns,
  still moving (the loop bench crosses over at 0.6 MHz at ff 1.32 V 0 C, so it takes microseconds).
- Clock held low, the floating nodes are stage 1's and 2's, and stage 3 is driven from them: seg0's q_p moved
  by 10 mV in 5 us and the reading by less than 0.001 LSB. The low stop holds for at least 5 us,
  the plan's length; it is a lower bound.
- Slowed clock: with 50% duty every node is refreshed once a cycle, so a period holds while its
  high phase is shorter than the high stop: 5 us (2.5 us high) held within 0.0001 LSB, 6 us (3 us
  high) lost seg0 in its high phase (-16 LSB). The longest period lies between 5 and 6 us; the
  figure is the one that held, 5 us (200 kHz).
- The datasheet's figures therefore: the clock may run as slow as 200 kHz at 50% duty, and may stop
  low for at least 5 us or high for at most 2.8 us, at ff, 1.32 V, 100 C; a reading taken after a
  high stop longer than that is wrong until the current loop has settled again, microseconds after
  the clock restarts (not simulated beyond 200 ns).

## Checked, and not run

- The maximum step: the high case again with 500 ps in place of 1 ns (a copy of the deck under
  build/step_check, not committed, signoff sim at ff_1p32V_100C, 663 s) stopped the high stop at
  2797.0 ns against 2797.1 ns, with -0.3916 LSB 200 ns after the restart in both.
- The harness split (benches/board.inc out of benches/harness.inc) leaves the other benches'
  netlists equal line for line: convert at tt_1p20V_27C through the old and the new harness printed
  the same figures (error_lsb 0.095339, drift_lsb 0.094574, signoff sim, schematic).
- Not run: the locked corners and the other crossings (expected to leak less; not shown), a duty cycle
  other than 50%, test indices other than 0 (the binary bits' latches have the same flip-flop and
  fixed inverter as the segments'; only their drivers scale), mismatch, the latches from a layout
  (none is drawn: their storage nodes carry the kit's pre-layout junctions and no wire), a stop low
  longer than 5 us, and the loop's settling after a failed high stop.
