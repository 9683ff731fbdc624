# dac_unit: rule R1 missed at ss 1.08 V 100 C

**Symptom.** unit_headroom.sp gave an R1 margin of 41 mV at ss_1p08V_100C (72 mV at ss 0 C,
where the unit had been sized), against 60 mV at every corner. bias_op.sp's 52 mV for M1 at both
ss corners looked like a second, better figure for the same thing.

**Cause.** The unit was sized at ss 0 C only, but Vdsat grows with temperature faster than the
switch's Vsg falls: at 100 C Vdsat1 is 241 mV and Vdsat2 170 mV at the same sizes. The 52 mV is
M1's Vsd - Vdsat in the closed chain (the cascode bias's set point), not the stack's slack, and
it was read at 21.2 uA a unit, not 23.53.

**Fix.** M1 at gm/ID 10 (15.52 / 0.95 um) and the cascode at gm/ID 19, L 0.25 um (26.48 um):
69 mV at ss 100 C, 97 mV at ss 0 C. size_array.py now computes R1 at every corner from the
tables and fails the sizing below 60 mV. The cascode diode XMD went from 0.45 um2 to 7.7 um2
(two unit currents, L 1 um) so that its mismatch no longer takes ~10 mV (3 sigma) out of M1's
50 mV (docs/design/bias.md).
