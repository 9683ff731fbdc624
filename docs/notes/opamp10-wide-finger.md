# dac10_opamp: the second stage's wide PMOS fingers carried less than the tables

**Symptom.** `sizing/design/bias10_op.sp` with the first dac10_opamp (XM6 37.84 / 0.5 um in two
fingers of 18.92 um): systematic offset fb - vref 0.96 mV at tt, 1.02 at ss 100 C, 0.97 at ss 0 C,
0.92 at ff 0 C (dac_opamp, the same first stage: 0.30, 0.11, 0.28, 0.38 mV), full scale 0.19%
high. XM6 sat at Vsg 551 mV for 46.0 uA at ss 0 C, where the tables give 527 mV at that current
density; o1 sat 35 mV below n1.

**Cause.** The kit's sg13_lv_pmos carries less current per um in fingers wider than about 14 um.
One device per finger width, L 0.5 um, Vsg 0.551 V, Vsd 0.568 V, ss_1p08V_0C (a one-point deck,
not kept): 1.703 uA/um at 5 um, 1.666 at 10, 1.651 at 13, 1.637 at 14, 1.608 at 15, 1.555 at 16,
1.052 at 20 and 0.168 at 30 um. sg13_lv_nmos at L 4 um rises with width instead (2.99 uA/um at
5 um to 4.32 at 30 um). The tables are swept in one 10 um finger, so they cannot show it. The
8-bit's widest PMOS fingers are 13.24 um (dac_unit XM2, 1% under the table's density) and
12.66 um (dac_opamp XM6).

**Fix.** `sizing/size_bias.py` keeps each XM6 finger at or under P_FINGER_MAX = 13.5 um, adding
fingers in pairs: dac10_opamp XM6 in four fingers of 9.46 um (dac_opamp's stays at two of
12.66 um). bias10_op.sp then: offset 0.32 mV at tt, 0.14 at ss 100 C, 0.30 at ss 0 C, 0.39 at
ff 0 C; full scale 6.004 mA at tt (docs/design/dac10_blocks.md).
