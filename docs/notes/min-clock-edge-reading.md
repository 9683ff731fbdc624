# Minimum clock: the first readings included the clock edge itself

**Seen:** the first `make min-clock` (ff_1p32V_100C, schematic, 2026-12-23, plan with periods up
to 5 us and 3 restart cycles) gave a worst drift of +0.574 LSB at every slowed period from 10 ns
to 5 us alike, and +0.574 LSB in the stop with the clock held low, whose latches' nodes moved by
10 mV in 5 us. The longest period came out as 5 ns: no slowed period held.

**Cause:** the readings of a clock phase ran up to the next edge's 50% crossing at the clk pin,
and that crossing lies 25 ps into the edge's ramp. The edge couples into outp at once: 0.57 LSB
20 ps before the crossing, +0.29 LSB 0.1 ns after it, back within 0.005 LSB 1 ns after it, at
every edge and every period. A drift that is the same at 10 ns and at 5 us is no leakage.

**Fix:** a reading lies at least 4.9 ns after an edge and at least 0.1 ns before the next one's
50% crossing (measure/min_clock.py, GUARD), that is before its ramp starts: 0.1 ns before the
crossing the first run read +0.0002 LSB. tests/test_min_clock.py puts a 0.6 LSB spike on every
edge and checks that no reading sees it.
