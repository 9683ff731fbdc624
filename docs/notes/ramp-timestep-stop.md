# A ramp run stopped with 'timestep too small'

**Seen:** in the CI run of 827ac86, the ramp at tt_1p20V_27C, sample 1, stopped at 622.5 ns:
"Timestep too small; trouble with node vclk#branch" (gear, 500 ps maximum step, the decoder as
d_cosim, extracted array); the dnl row got no value from that run, the other seven met it.

**Cause:** not found; the stop came at a clock edge, where the d_cosim bridges and the clock
source's branch meet, at one seed only.

**Since:** the ramp's latches became XSPICE logic with transistor output stages
(benches/slice_logic.inc, docs/notes/sim-cost-step.md), which changes the netlist and so the
mismatch each seed draws. The three typical seeds of the new deck ran through
(`signoff sim signoff/dac.toml ramp --corner tt_1p20V_27C`, build/try/ramp_tt: dnl 0.082, 0.056
and 0.041 LSB) and so did the nominal run. Nothing here shows that the stop cannot come back at
another seed or corner: if it does, the next step is `reltol=1e-4` with gear, as the kit's MOS
needed before, checked against the 20 ps reference.

With `option reltol=2e-3` in the ramp (docs/notes/sim-cost-step.md) all nine seeded runs of
the four corners ran through on the copy that compared it; that tolerance is looser, not
tighter, so it is no evidence that the stop is gone.
