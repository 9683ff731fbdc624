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

**Seen again (ramp on transistor latches, new supply model):** in a CI run of 2026-12-24 the ramp
at ss_1p08V_0C, sample 1, stopped at 845.766 ns: "Timestep too small; ... cause unrecorded"
(gear, reltol 2e-3, 500 ps maximum step); the other seven runs ran through. The stop repeats to
the picosecond on a copy of that run's deck (run.sp and cells.spice of the CI run, ngspice alone,
870 ns). Tried on that copy (build/work/ts, not kept):

| change | result |
|---|---|
| none | stops at 845.766 ns |
| maximum step 250 ps | stops at 845.765 ns |
| `option rshunt=1e12` | stops at 845.766 ns |
| the decoder's input bridges referenced to dvss, not to the board (E sources) | stops at 845.766 ns |
| reltol 1e-3 | runs through 870 ns (1.3 times the time per ns); the whole ramp runs through, 1,447.5 ns in 34 minutes |
| reltol 5e-4 | runs through 870 ns (1.6 times) |
| reltol 1e-4 | runs through 870 ns (2.7 times) |

Saved around the stop (the same copy, more nodes): the clock had risen 0.7 ns before; the
buffered reset net rstb dipped from 1.08 to 0.88 V at the edge (the 19 clock gates' rst_n
devices couple the edge into the weak sg13g2_buf_2) and was recovering, 1.03 V at the stop; the
grounds, dvdd and the decoder's data inputs sat within 2 mV of their levels. None of them near a
threshold; the cause is still not found.

**Fix:** the ramp runs at reltol 1e-3 (benches/ramp.sp), which is tighter, not looser, than the
2e-3 that docs/notes/sim-cost-step.md compared against its 20 ps reference. It costs about 1.3
times the ramp's time; the CI run in README.md gives the run times.

**Cause found since:** ngspice's default charge tolerance (chgtol 1e-14 C) lies above a logic
node's whole charge, so the latches' edges never limit the step and a step can cross all of them
at once (docs/notes/supply-timestep-stop.md, where the step and start-up decks stopped the same
way). The ramp runs at reltol 2e-3 again with chgtol 1e-15 (and xtrtol 14), checked against its
20 ps reference at every corner and seed (docs/design/ramp_reference.md).
