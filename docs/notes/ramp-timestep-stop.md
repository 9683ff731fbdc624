# A ramp run stopped with 'timestep too small'

**Seen:** in the CI run of 827ac86, the ramp at tt_1p20V_27C, sample 1, stopped at 622.5 ns:
"Timestep too small; trouble with node vclk#branch" (gear, 500 ps maximum step, the decoder as
d_cosim, extracted array); the dnl row got no value from that run, the other seven met it.

**Cause:** not found yet; the stop came at a clock edge, where the d_cosim bridges and the
clock source's branch meet.

**Next:** the ramp's options against the stop (`reltol=1e-4` with gear, which the kit's MOS needed
before), checked against the 20 ps reference; the row stands in signoff/pending (dac:spec:dnl).
