# Supplies and the macro's own decoupling

Design review G1. Files: `benches/supplies.inc` (what the integrator gives), `spice/dac_decap.sp`
(the macro's own decoupling, instanced once in spice/dac_top.sp; units counted by
sizing/size_decap.py), the step bench's droop and
ground figures (measure/post.py), `sizing/supply_sweep.toml` with `make supply-sweep`
(docs/design/supply_sweep.md).

## The supply model

Every bench takes its supplies from benches/supplies.inc:

- each pair (avdd/avss, dvdd/dvss, drvdd/drvss) comes from the board through the package,
  0.5 ohm + 1 nH (`lpk`) on the supply pin and the same on the ground pin (`supply_pair`);
- dvdd/dvss is the SoC's core grid: 2 nF + 0.2 ohm (`cgrid`) across it at the pins
  (`grid_decap`), the on-die decoupling that a core grid carries beside the macro anyway;
- avdd/avss and drvdd/drvss are the macro's own pins: nothing beyond the package and the macro's
  own decoupling (spice/dac_decap.sp), since no SoC grid sits beside them;
- the loads, vref's source, the clock and the data and reset buffers return to the board ground
  (node 0), so that the die's grounds move against them.

The earlier model put 2 nF + 0.2 ohm of ideal decoupling across every pair. With the package and
the macro's old MIM alone on avdd and drvdd (7.4 and 29.6 pF), the step bench settled in 12.38 ns
at tt (run of 2026-12-24, scratch folder, schematic with the extracted array; the design review's
figures 11.4 and 11.0 ns with its own deck): drvdd drooped 203 mV, avdd 121 mV, and the grounds
moved 435 mV against the board.

## The macro's decoupling (spice/dac_decap.sp)

A full-scale step moves 255 switch gates: 255 x 39.4 fF x 1.32 V = 13.3 pC on drvdd at ff, in
about 100 ps. Against the package's 2 nH (supply and ground) a capacitor C rings at
1 / (2 pi sqrt(2 nH x C)): 130 MHz for 750 pF, inside the 3 ns settling window unless damped.
So each of avdd and drvdd gets two parts:

- a fast part, kit MIM (cap_cmim, 50 x 50 um, 3.7 pF each), straight across the pair: the gates'
  and the cs nodes' edge current within the first 100 ps (avdd 2, drvdd 8; dvdd keeps its 4);
- a damped bulk, PMOS inversion capacitors (sg13_lv_pmos 10 x 10 um, 1.22 pF each, 12.2 fF/um2;
  drain, source and nwell on the resistor's node, gate on the ground) through an rppd resistor
  of 1.43 ohm at tt (7 x 20 / 0.5 um in parallel): avdd 307 (375 pF), drvdd 614 (750 pF). With
  the package's 1 ohm in the loop, the resistor brings each tank near critical damping
  (2 x sqrt(2 nH / 375 pF) = 4.6 ohm for avdd; Q about 0.6 for drvdd).

The charge per step was not reduced (no lower switch-gate swing) and the cs wiring's coupling to
avdd was not changed; neither was tried. With the damped bulk the step bench settles within the
3 ns at every corner (tables below and the CI run in README.md).

Area: 921 PMOS of 100 um2 = 92,100 um2 of MOS capacitor, and 14 MIM of 2,500 um2 = 35,000 um2;
the MIM lies in the top metals and can sit above the MOS, so the decoupling takes about
0.092 mm2 of die (the drawn array is 0.037 mm2). 2 nF of MIM alone would take 1.35 mm2. The
PMOS capacitors leak 7.1 uA at tt. None of it is drawn yet.

`python3 sizing/sim.py sizing/design/decap_cap.sp --corner tt_1p20V_27C` (2026-12-24, schematic):
one 10 x 10 um unit 1.222 pF (12.2 fF/um2) and 7.69 nA of leakage; dac_decap's avdd pair 383 pF
at 1 MHz (bulk and MIM) and 4.39 / 1.46 ohm at 100 MHz / 1 GHz, 2.36 uA of leakage; its drvdd
pair 780 pF, 2.46 / 1.34 ohm, 4.72 uA. sizing/size_decap.py counts the units from the bulk that
the trials below chose (750 pF on drvdd, half of it on avdd) and the unit's capacitance.

## Trials (step bench, design time)

Scratch runs of 2026-12-24 (the step bench's up step alone, 50 ns, `signoff sim` at the corner,
schematic with the extracted array; NMOS capacitors and ideal resistors in place of the PMOS and
rppd; folders not kept). Bulk on drvdd + bulk on avdd, each through its resistor:

| trial | drvdd bulk | avdd bulk | resistor | settle, tt | settle, ff 1.32 V 0 C |
|---|---|---|---|---|---|
| MIM alone (7.4 / 29.6 pF) | - | - | - | 12.38 ns (full bench) | - |
| A | 1 nF | 0.5 nF | 1 ohm | 1.85 ns | 2.53 ns |
| B | 1 nF | 0.5 nF | 0.01 ohm (undamped) | 3.85 ns | - |
| C | 2 nF | 1 nF | 0.7 ohm | 2.05 ns | - |
| D | 0.5 nF | 0.25 nF | 2 ohm | 2.15 ns (-0.25 LSB at 3 ns, -0.23 at 4 ns) | 2.01 ns (-0.30 LSB at 4 ns) |
| E | 0.5 nF | 0.25 nF | 1.2 ohm | 2.73 ns | - |
| F | 0.25 nF | 0.125 nF | 3 ohm | 3.69 ns | - |
| G | 0.75 nF | 0.375 nF | 1.5 ohm | 2.19 ns (-0.02 LSB at 3 ns) | - |

B against A is the damping: the same capacitance undamped rings past 3 ns. D leaves a slow tail
of a quarter LSB (too little charge, too much resistance); G is the smallest that leaves none,
and it is what spice/dac_decap.sp holds, with the kit's PMOS and rppd in place of the ideal parts.

The first cut of dac_decap.sp wired each PMOS as a diode and settled in 4.5 ns
(docs/notes/decap-pmos-diode.md). With the fix, the full step bench (both steps, the held codes;
`signoff sim signoff/dac.toml step --corner C -j 1`, schematic with the extracted array, scratch
runs of 2026-12-24):

| corner | settle_ns | feedthrough_lsb | data_kick_lsb | droop dvdd | droop avdd | droop drvdd | ground_mv |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 2.222 | 0.067 | 0.144 | 14.4 mV | 38.2 mV | 80.7 mV | 433 |
| ss_1p08V_100C | 2.548 | 0.048 | 0.095 | 9.3 mV | 34.4 mV | 49.7 mV | 254 |
| ss_1p08V_0C | 2.375 | 0.052 | 0.104 | 9.4 mV | 37.4 mV | 48.1 mV | 288 |
| ff_1p32V_0C | 2.507 | 0.084 | 0.208 | 21.4 mV | 36.7 mV | 131.0 mV | 482 |

The supply sweep's 2 nF cases at tt and ff 0 C (docs/design/supply_sweep.md) are the same bench
at the same corners, run again with the same netlists, and repeat these figures; the figures of
record are those of the CI run (README.md).

## What stays open

- Droop across avdd and drvdd is over the plan's 5 and 20 mV (signoff/pending `supply-droop`):
  with the package's 2 nH on each pair the macro's own few hundred pF cannot hold the pair within
  them; the figures that decide (settle, glitch, feedthrough) are met.
- The grounds move against the board by up to about 0.48 V for under one cycle after a
  full-scale step (signoff/pending `ground-step`).
- The decoupling is not drawn.
