# Ramp runs timed out at 30 minutes

**Seen:** `signoff sim signoff/dac.toml ramp` (4 corners x 2 mismatch samples) while the convert,
step, glitch, loop and startup benches ran at their corners beside it: 29 ngspice runs on 8
cores. All eight ramp runs stopped at the bench's 30-minute limit; no DNL figure.

**Cause:** the ramp is 1.3 us of the whole converter, about 40 minutes on a core of its own at
the measured 1.5 to 1.7 s per simulated ns (operating point and set-up included), and longer on a
shared one. The 30 minutes were set before the cost was measured.

**Fix:** the ramp bench may take 120 minutes (signoff/dac.toml); README.md records the run's
wall times, and the CI time against its 30-minute aim stands in signoff/pending (`ci-time`).
