# startup bench: the vref-absent reading came from a run that had stopped

**Seen:** a trial of the start-up deck at a 20 ns maximum step and reltol 1e-3 (SPARSE, tt,
2026-12-24) stopped the late-vref transient at 0.28 us with 'timestep too small'; the settling
search gave no figure, but the bench still printed vref_absent_ma = 0.0028, read at the last
sample of the stopped run instead of at 4.9 us.

**Cause:** the index of the first sample after 4.9 us ran past the end of a short waveform, and
ngspice clamps it to the last sample.

**Fix:** the late case reads the current only when its run reaches 4.9 us, and prints no reading
otherwise (tests/cases/startup_check.sp, case 13: a late case stopped at 4.5 us prints nothing).
Every order's figure also needs its run to reach 13 us from its start (case 12).
