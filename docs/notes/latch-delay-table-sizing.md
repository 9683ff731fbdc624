# dac_latch sizing: delay targets below a stage's own delay, and loads too heavy for weak cells

**Failure 1.** sizing/size_latch.py first sized each stage by reading the delay table backwards:
the load per um at which the unit drive stage (1 um NMOS, 1 um PMOS, L 0.13 um) has the target
delay. A 20 ps target raised "outside the unit stage's fall delays" at ss_1p08V_0C.

**Cause.** The unit stage's delay at the lightest load (2 fF) is already 25 ps (fall) and 34 ps
(rise) at ss 0 C: its own drain capacitance and the input slope from the kit inverter that
drives it. No width gives a total delay below that.

**Fix.** A stage's width now sets only the load-dependent part of its delay: the slope of the
unit stage's delay against load, fitted from 10 to 100 fF in build/tables/<corner>/delay.csv
(2.7 ps/fF for 1 um pull-down and 5.2 ps/fF for 1 um pull-up at ss 0 C), times the load, over
the target. The targets in size_latch.py (T_OUT_FALL_PS, T_FF_PS, T_EVAL_PS, SKEW_FIXED_PS) are
such load-dependent parts; each stage adds its own delay on top, which latch_tran.sp measures.

**Failure 2.** sizing/delay.py stopped at ss_1p08V_100C and ss_1p08V_0C: the 20-80% slew of
sg13g2_inv_1, sg13g2_buf_1 and the unit stage at 500 fF did not finish inside the half period,
and at 2 ns the bounds check also rejected them.

**Fix.** The pulse's half period is 4 ns, measurements must lie between 0 and 3.5 ns, and
cells weaker than drive 4 (and the unit stage) stop at 200 fF; drive 4 and up also get 500 fF.
