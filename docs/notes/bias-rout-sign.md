# rout bench: sign of the output current

**Symptom.** The first rout run printed "the output conductance is not positive" at every corner.

**Cause.** i(vout) is the current into the source's + terminal (outp), which is the unit's current
itself; it falls as outp rises, so Re(i(vout)) for 1 V of ac on vout is -1/Rout, not +1/Rout.

**Fix.** rout_mohm = -1 / Re(i(vout)). `sizing/design/bias_rout_check.sp` compares it with two dc
points (140 and 160 mV, tight tolerances: 371.9 against 372.1 Mohm at ss_1p08V_100C) and reads a
known 3 Mohm element the same way (3.000). The bench's guard (no figure when the conductance is
not positive) stays: it caught this.
