# The MOS decoupling's channel resistance was in no simulation

**Seen:** spice/dac_decap.sp's bulk was sg13_lv_pmos of W = L = 10 um, simulated with the kit's
default cards (rfmode = 0, quasi-static). sizing/design/decap_cap.sp read 1.46 ohm at 1 GHz on
avdd, the rppd damping resistor alone. sizing/design/decap_nqs.sp (python3 sizing/sim.py, schematic,
2026-12-24) puts the same 307 units beside their rf cards (rfmode = 1): Re(Z) of the bank alone is
2.93 ohm at 100 MHz at tt and 3.53 ohm at ss 1.08 V 100 C, against 0.0002 ohm quasi-static, and
its capacitance falls from 394 to 300 pF (tt) and 256 pF (ss 100 C) at 100 MHz. With the package's
1 ohm and the 1.43 ohm resistor the silicon's avdd loop held about 5.4 ohm, not 2.4: the damping
the step bench relied on was not the damping the die would have.

**Cause:** the kit's MOS cards run quasi-static unless rfmode = 1 selects the non-quasi-static
model with gate, bulk and well resistances; a long channel in inversion is a distributed RC whose
resistance goes with L squared over the bank's width.

**Fix:** the bulk is built from 1 um channels, tiles of 10 fingers of 10 x 1 um (300 on avdd, 1200
on drvdd): the rf card reads 0.11 ohm for avdd's bank at tt and 0.12 ohm at ss 100 C (2 um: 0.15 /
0.20 ohm for 10 um fingers; 0.5 um: 0.015 / 0.017 ohm). Every bench carries that resistance, as a
plain resistor of the rf card's reading (0.11 and 0.03 ohm) in series with the quasi-static bulk, so
every bench simulates the channel, gate and well with the damping resistor; the resistors were
sized again with it (docs/notes/decap-damping-window.md, docs/design/supplies.md).
