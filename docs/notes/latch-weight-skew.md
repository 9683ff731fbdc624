# dac_latch: delay skew across weights from a fixed stage driving a scaled one

**Failure.** With a fixed inverter after the flip-flop driving an output stage of m={wt}, the
on-going gate of weight 16 fell 89 ps after that of weight 1 at ss_1p08V_0C
(sizing/design/latch_tran.sp); the budget is 80 ps between any two weights at every corner, and
the crossing time of weight 16 trailed weight 1 by up to 183 ps in that cut.

**Cause.** Somewhere between the flip-flop (the same for every weight) and the output stage
(m={wt}) a fixed stage drives a load that grows 16x from weight 1 to 16. Driving the output
stage directly, that load was 15 x 2.9 fF = 44 fF of gate, and more with the Miller charge of
the output stage's swinging drain, which the first estimate left out.

**Fix.** Two pre-drivers at fanout 4, both m={wt}, go between the fixed inverter and the output
stage, so the fixed inverter sees 15 x 0.43 fF of extra load from weight 1 to 16; it is sized
(sizing/size_latch.py, SKEW_FIXED_PS) so that this moves its delay by about 8 ps at ss 0 C, and
the output stage's input counts 1.5x its gate capacitance (MILLER_OUT). Measured skew of the
gp/gn crossing across weights 1..16: 29 ps at tt, 45 ps at ss_1p08V_0C and ss_1p08V_100C,
21 ps at ff_1p32V_0C. What remains comes mostly from the fixed 10 fF wire estimate, which the
output stage of weight 1 sees in full, and the pre-drivers' own fixed wiring.
