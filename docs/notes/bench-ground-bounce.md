# Ground pins rang by 0.4 V in the converter benches

**Seen:** first convert run at tt_1p20V_27C (signoff sim, schematic): error_lsb 2.90, drift_lsb
3.16. Every full-scale step made outp and outn ring at ~1.7 GHz with +-14 mA for ~5 ns, and the
total array current (outp + outn) rang with them.

**Cause:** the harness fed avss and dvss through 0.5 ohm + 1 nH of package each, like avdd and
dvdd. A full-scale step moves ~10 pC of switch-gate charge in ~100 ps through dvss; 1 nH x
100 mA / 100 ps lifted dvss and avss by up to 0.4 V against the board ground, which is the
loads' and vref's reference. vbp and vbc, decoupled to avdd, were kicked by ~0.15 V
(sizing/design/top_probe.sp, probe.dat).

**Fix:** avss and dvss join the chip's ground grid, the reference of the loads, vref, clock and
data (benches/harness.inc); avdd and dvdd keep the package model and the 2 nF + 0.2 ohm
decoupling at the pins. After the change the same deck shows no ringing; dvdd still droops
~30 mV on a full-scale step (above the plan's 20 mV budget: the step bench's droop_mv reports it).

**Later:** the harness now takes every ground through the package again (design review D2), with
the decoupling across each pair at its pins (benches/supplies.inc). A ring between the analog and driver
grounds came first (docs/notes/top-chip-ring.md); with its fix the ground pins still leave the
board ground by 0.28 to 0.47 V at a full-scale step (step bench ground_mv, every corner,
build/supplies/step_*), for less than one cycle, without ringing: at tt the next cycle's grounds stay
within 1 mV and the outputs settle within 2.4 ns. The excursion stays open (signoff/pending:
ground-step).
