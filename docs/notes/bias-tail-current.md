# dac_opamp: tail and second-stage currents differ from the tables

**Symptom.** bias_op.sp at tt: tail XM5 0.73 uA (sized for 1.0 uA), second stage 46 uA (sized
for 36 uA). The loop crossover is 0.36 MHz at tt instead of the 0.5 MHz the sizing aims at.

**Cause.** The tables are swept at W = 10 um: the narrow tail (W 0.57 um) has a higher threshold
than the bias diode XMB (W 5.71 um) it mirrors, and the sink XM7 sits at Vds ~0.64 V against
XMB's 0.35 V.

**Status.** Not changed in this cut: the loop meets its limits with room at every corner (phase
margin 82 to 84 deg, crossover 0.19 to 0.60 MHz, start-up 1.9 to 4.6 us). Building XM5, XMB and
XM7 from equal fingers (m) would restore the planned ratio and the 0.5 MHz crossover; the loop
and start-up benches must then be run again.
