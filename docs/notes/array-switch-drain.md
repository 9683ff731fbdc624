# dac_switch: first cut over the output capacitance budget

**Failure.** The first switch was sized at gm/ID 13, L = 0.5 um (W = 16.5 um per unit, just past
the |Vth| roll-off). `sizing/design/switch_cap.sp` at tt_1p20V_27C read 9.75 fF of drain
capacitance on the on side and 9.41 fF on the off side per unit: 256 units' worth on one output
is 2.50 pF against the 2 pF budget (output pole and settling). A second cut at L = 0.35 um
(12.22 um) read 1.83 pF at tt but 2.003 pF at ff_1p32V_0C.

**Cause.** The drain capacitance (junction and gate-drain overlap) scales with width; at a given
gm/ID the width needed for 23.53 uA grows with L. Reading only the tables (gm/ID, Vsg) never
showed it; the budget is a capacitance per um that the tables do not carry.

**Fix.** The switch width is now bounded by the budget: `size_array.py` keeps the measured
0.64 fF/um (ff, the largest of tt and ff) and fails the sizing if 256 x W x 0.64 fF/um exceeds
2 pF. At that width (11.6 um) the ss 0 C table gives the lowest Vsg for L 0.18 to 0.3 um, so
L = 0.3 um, gm/ID 13.5, Vsg 0.550 V. The cascode went from gm/ID 15 to 16 to keep the R1 margin
at 70 mV. switch_cap.sp now reads 1.72 pF (tt) and 1.88 pF (ff) per output.
