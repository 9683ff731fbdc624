# dac_opamp: tail and second-stage currents differ from the tables

**Symptom.** bias_op.sp at tt: tail XM5 0.73 uA (sized for 1.0 uA), second stage 46 uA (sized
for 36 uA). The loop crossover is 0.36 MHz at tt instead of the 0.5 MHz the sizing aims at.

**Cause.** The tables are swept at W = 10 um: the narrow tail (W 0.57 um) has a higher threshold
than the bias diode XMB (W 5.71 um) it mirrors, and the sink XM7 sits at Vds ~0.64 V against
XMB's 0.35 V.

**Fix.** XMB, XM5 and XM7 are now 10, 1 and 41 fingers (ng) of one 0.57 / 2 um finger
(sizing/size_bias.py, nmos_fingers). bias_op.sp: tail 0.921 uA at tt, 0.653 uA at ss 0 C
(finger ratio 0.954 and 0.915 of its aim; the rest is the tail's low drain voltage); loop
crossover 0.45 MHz at tt, 0.25 to 0.70 MHz across the corners, phase margin 77.5 to 79.7 deg
(docs/design/bias.md).
