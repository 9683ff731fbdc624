# dac_casbias: M1 below Vdsat + 50 mV at the slow corners

**Symptom.** XMD (the vbc diode) sized from the gm/ID tables for Vsg(XMD) - Vsg(M2) =
Vdsat1 + 50 mV gave, in `sizing/design/bias_op.sp` (dac_bias with the array at mid code), M1
margins of 35 mV at ss_1p08V_100C and 37 mV at ss_1p08V_0C; the tables had promised 54 to 61 mV.

**Cause.** The tables hold each device at one of three Vds values: XMD was read at 0.6 V but sits
at ~0.8 V (diode), M2 at 0.3 V but sits at 0.14 to 0.45 V, and XMP (one unit M1 at vbp, not
cascoded) carries more than one unit's current at its larger Vsd. The error depends on the
corner: -32 mV at ss 100 C to +11 mV at ff 0 C.

**Fix.** `sizing/size_bias.py` keeps the measured difference per corner (SIM_GAP, from
bias_op.sp) and sizes XMD so that table figure + difference >= 50 mV at every corner
(XMD 1.34 -> 1.28 um). bias_op.sp then gives 67, 52, 52 and 79 mV (tt, ss 100 C, ss 0 C,
ff 0 C). When the unit's sizes change, the differences must be measured again (the first pass
was made with an older cascode width of the unit, and the margins moved by 10 mV with it).
