# dac_latch: the first cut crossed high, and then stayed both-on too long

**Failure.** The first driver took gp from the flip-flop on NOT d (and gn from the one on d)
through three inversions, with a 6x weak output pull-up to push the crossing down. In
sizing/design/latch_tran.sp at tt_1p20V_27C the gates crossed at 0.13 to 0.19 V, too high for
the cs-lift limit at ss_1p08V_0C (R3).

**Cause.** A TSPC flip-flop output falls one stage after the clock edge (stage 3 discharges
through its clocked stack) but rises two stages after it (stage 2 must discharge first, then
stage 3 pulls up). With an odd number of inversions, the slow rising flip-flop output drove the
*falling* switch gate, and the fast falling output drove the *rising* gate: the gate that turns
its switch off moved first, which raises the crossing. The weak pull-up only partly made up for it.

**Fix.** gp follows the flip-flop on d (q_p = NOT d) and gn the flip-flop on NOT d through an
even number of inversions, so the on-going gate always comes from a falling flip-flop output
(one stage) and the off-going gate from a rising one (two stages). The crossing then sits near
the bottom of the swing at every corner. A second cut (one fixed inverter, output stage rise
3x slower) overdid it: the crossing fell to about 3 mV and both switches stayed on for about
280 ps at ss_1p08V_0C, so each group sat at half current for a third of a nanosecond. Stage 2
was then sized for a 10 ps evaluation (T_EVAL_PS), the output stage rise set only 1.5x slower
than its fall, and the overlap (on-going gate at dvdd/2 to off-going gate at dvdd/2) is now
about 60 ps at tt and 90 ps at ss_1p08V_0C, with the crossing at 10 to 50 mV and cs lifting
28 to 39 mV (latch_tran.sp, all four corners).
