# Supplies and the macro's own decoupling

Design review G1, H4 and H5. Files: `benches/supplies.inc` (what the integrator gives),
`spice/dac_decap.sp` (the macro's own decoupling, instanced once in spice/dac_top.sp; tiles counted
by sizing/size_decap.py), the step bench's droop and ground figures (measure/post.py),
`sizing/design/decap_nqs.sp` (a bank's impedance, quasi-static against non-quasi-static),
`sizing/design/decap_cap.sp` (a tile's capacitance and leakage, each pair's impedance),
`sizing/supply_sweep.toml` with `make supply-sweep` (docs/design/supply_sweep.md).

## The supply model

Every bench takes its supplies from benches/supplies.inc:

- each pair (avdd/avss, dvdd/dvss, drvdd/drvss) comes from the board through the package,
  `rpk` + `lpk` (0.5 ohm + 1 nH in the benches) on the supply pin and the same on the ground pin
  (`supply_pair`);
- dvdd/dvss is the SoC's core grid: 2 nF + 0.2 ohm (`cgrid`) across it at the pins
  (`grid_decap`), the on-die decoupling that a core grid carries beside the macro anyway;
- avdd/avss and drvdd/drvss are the macro's own pins: nothing beyond the package and the macro's
  own decoupling (spice/dac_decap.sp), since no SoC grid sits beside them;
- the loads, vref's source, the clock and the data and reset buffers return to the board ground
  (node 0), so that the die's grounds move against them.

The datasheet states the package as a window, 0 to 0.5 ohm and 0.5 to 1 nH on every supply and
ground pin; `make supply-sweep` runs its corners (docs/design/supply_sweep.md).

## The bulk's own resistance (H4)

A MOS capacitor in inversion is a distributed RC: the channel's resistance grows with L squared
over the bank's width. The kit's MOS cards are quasi-static unless `rfmode = 1`, which selects
the non-quasi-static PSP (swnqs = 5) with gate, bulk and well resistances; the first cut's
simulations therefore had none of it. `python3 sizing/sim.py sizing/design/decap_nqs.sp --corner C`
(schematic, 2026-12-24) reads the real part of one bank's impedance, about 375 pF of
sg13_lv_pmos wired as in dac_decap.sp with no resistor, from 1 MHz to 3 GHz:

| bank (fingers W x L, count) | model | Re(Z) 100 MHz, tt | 1 GHz, tt | 100 MHz, ss 1.08 V 100 C | C at 1 MHz / 100 MHz, tt |
|---|---|---|---|---|---|
| 10 x 10 um, 307 (the first cut) | quasi-static | 0.0002 ohm | 0.00003 ohm | 0.0001 ohm | 375 / 375 pF |
| 10 x 10 um, 307 | rf, rfmode = 1 | 2.93 ohm | 0.52 ohm | 3.53 ohm | 394 / 300 pF |
| 10 x 2 um, 1535 | rf | 0.150 ohm | 0.144 ohm | 0.197 ohm | 404 / 404 pF |
| 10 x 1 um, 3070 | rf | 0.042 ohm | 0.042 ohm | 0.053 ohm | 415 / 415 pF |
| 10 x 0.5 um, 6140 | rf | 0.015 ohm | 0.015 ohm | 0.017 ohm | 436 / 436 pF |
| 10 fingers of 10 x 1 um, 300 tiles (avdd's bank as built) | quasi-static | 0.0002 ohm | 0.00003 ohm | 0.0001 ohm | 369 / 369 pF |
| 10 fingers of 10 x 1 um, 300 tiles | rf | 0.112 ohm | 0.111 ohm | 0.124 ohm | 380 / 380 pF |

The first cut's 10 um channels held 2.9 to 3.5 ohm on avdd's bank (about 1.5 to 1.8 ohm on
drvdd's), two to three times its 1.43 ohm damping resistor, and lost a quarter of their
capacitance by 100 MHz. The bulk is now built from tiles of 10 fingers of 10 x 1 um (the rf card
adds the gate's resistance across ten fingers: 0.11 ohm for avdd's 300 tiles, so about 0.03 ohm
for drvdd's 1200). The trials and the supply sweep below ran the bulk on the rf cards (`rfmode = 1`).
In the CI run of the commit before the present one every ramp then took 52 to 59 minutes or more
(30 to 33 before; ff 0 C sample 2 past 75); the present netlist runs the bulk on the quasi-static
cards with a plain resistor in series of the rf cards' reading, 0.11 ohm on avdd and 0.03 ohm on
drvdd (flat from 10 MHz to 3 GHz for 1 um channels, so a lumped resistor stands for it): each
pair's impedance then reads 2.573 / 1.224 ohm at 1 GHz against 2.573 / 1.223 ohm on the rf cards.
The rf cards add 3% of fringe capacitance to the quasi-static value. Whether the rf cards set the
ramp's cost was not measured.

## The macro's decoupling (spice/dac_decap.sp)

A full-scale step moves 255 switch gates: 255 x 39.4 fF x 1.32 V = 13.3 pC on drvdd at ff, in
about 100 ps. Each of avdd and drvdd gets two parts:

- a fast part, kit MIM (cap_cmim, 50 x 50 um, 3.7 pF each), straight across the pair: the gates'
  and the cs nodes' edge current within the first 100 ps (avdd 2, drvdd 8; dvdd keeps its 4);
- a damped bulk of PMOS inversion capacitors (drain, source and nwell on the resistor's node, gate
  on the ground) through an rppd resistor: avdd 300 tiles (369 pF quasi-static, 1.231 pF a tile)
  behind 2.5 ohm (4 x 20 / 0.5 um in parallel), drvdd 1200 tiles (1.48 nF) behind 1.25 ohm
  (8 in parallel).

Damping (H5). Against the package (2 x lpk of loop, 2 x rpk of resistance) each bulk is a series
RLC whose critical resistance is 2 sqrt(L / C). Over the window (0 to 1 ohm and 1 to 2 nH of loop)
the resistor and the bulk's own 0.03 to 0.11 ohm give zeta 0.55 (no package resistance, 2 nH) to
1.4 (1 ohm, 1 nH) on drvdd and 0.55 to 1.1 on avdd, so no package inside the window leaves a tank
under-damped; the first cut's 1.43 ohm had counted the package's 1 ohm (zeta 0.31 and 0.44 without
it: docs/notes/decap-damping-window.md).

`python3 sizing/sim.py sizing/design/decap_cap.sp --corner tt_1p20V_27C` (2026-12-24, schematic):
one tile 1.231 pF (12.3 fF per um2 of gate) and 8.25 nA of leakage; dac_decap's avdd pair 388 pF
at 1 MHz (bulk on its rf card and MIM) and 4.84 / 2.57 ohm at 100 MHz / 1 GHz, 2.48 uA of
leakage; its drvdd pair 1.55 nF, 1.62 / 1.22 ohm, 9.90 uA. With the quasi-static bulk and its
series resistors: 377 pF, 4.94 / 2.57 ohm; 1.51 nF, 1.64 / 1.22 ohm.

## Trials (step bench, design time)

Scratch runs of 2026-12-24 (the step bench, 222.5 ns, `signoff sim` with a trial configuration at
the corner, the package set per case; schematic with the extracted array; folders under
build/trials/, not kept). Every trial but the first has the 1 um bulk with rfmode = 1. The last
column is the differential output's largest error from 3 to 6 ns after the up step's launching edge,
against its level at 110 ns, read from each run's waveform (the settle figure is the bench's own).

| trial | drvdd bulk / resistor | avdd bulk / resistor | case | settle | worst error 3 to 6 ns |
|---|---|---|---|---|---|
| first cut | 750 pF (10 um) / 1.43 ohm | 375 pF (10 um) / 1.43 ohm | ff 0 C, 0 ohm, 1 nH | 5.30 ns | -0.59 LSB |
| first cut | same | same | tt, 0 ohm, 1 nH | 2.26 ns | -0.47 LSB |
| N1 | 750 pF / 1.43 ohm | 375 pF / 1.43 ohm | ff 0 C, 0 ohm, 1 nH | 5.26 ns | -0.57 LSB |
| N2 | 750 pF / 1.67 ohm | 375 pF / 2.5 ohm | ff 0 C, 0 ohm, 1 nH | 4.49 ns | -0.54 LSB |
| N2 | same | same | ff 0 C, 0.5 ohm, 0.5 nH | 2.04 ns | -0.07 LSB |
| N2 | same | same | tt, 0 ohm, 1 nH | 2.21 ns | -0.46 LSB |
| N2, avdd ideal | same | (no package) | ff 0 C, 0 ohm, 1 nH | 4.70 ns | -0.77 LSB |
| N2, dvdd ideal | same | same | ff 0 C, 0 ohm, 1 nH | 4.73 ns | -0.52 LSB |
| N2, drvdd ideal | (no package) | same | ff 0 C, 0 ohm, 1 nH | 2.20 ns | -0.11 LSB |
| N3 | 1.1 nF / 1.43 ohm | 375 pF / 2.5 ohm | ff 0 C, 0 ohm, 1 nH | 2.49 ns | -0.33 LSB |
| N4 (built) | 1.5 nF / 1.25 ohm | 375 pF / 2.5 ohm | ff 0 C, 0 ohm, 1 nH | 2.50 ns | -0.25 LSB |
| N4 | same | same | ss 100 C, 0 ohm, 1 nH | 2.52 ns | -0.19 LSB |
| N4 | same | same | ff 0 C, 0.5 ohm, 0.5 nH | 1.87 ns | +0.06 LSB |
| N4 | same | same | tt, 0 ohm, 1 nH | 2.20 ns | -0.20 LSB |

drvdd's late excursion is what holds the output: the package returns the gates' charge over about
half a period of drvdd's tank (127 MHz with 750 pF and 2 nH of loop); in N2 the output sat 0.5 LSB
low from 3 to 5 ns while drvdd sat 3 to 6 mV high. The resistor does not shorten that return
(N1, N2); the bulk's capacitance lowers it (N3, N4). N4's
glitch at ff 0 C with no package resistance was 0.41 LSB*ns. The earlier trials with ideal parts
and 10 um channels (first cut, A to G: 1 nF / 0.5 nF behind 1 ohm settled in 1.85 ns at tt, the
same undamped in 3.85 ns) are in this file's history.

## Area

From the kit's PCell outline (pmos, w = 100u, l = 1u, ng = 10, drawn by layout/pcell.py, its nwell
included): one tile is 14.72 x 10.62 um = 156.3 um2, of which 100 um2 is gate. 1500 tiles take
0.234 mm2 before their nwell ties; the 14 MIM of 2,500 um2 (35,000 um2) lie in the top metals and
can sit above them; the four rppd resistors are a few tens of um2. The first cut's 921 units of
10 x 10 um took 921 x 120.0 um2 = 0.111 mm2 with the same outline rule (0.092 mm2 was its gate area
alone). For comparison the drawn array is 0.037 mm2. None of the decoupling is drawn yet.

## What stays open

- Droop across avdd and drvdd is over the plan's 5 and 20 mV (signoff/pending `supply-droop`): with
  the package on each pair the macro's own capacitance cannot hold the pair within them; the
  figures that decide (settle, glitch, feedthrough) are met.
- The grounds move against the board by up to about 0.5 V for under one cycle after a
  full-scale step (signoff/pending `ground-step`).
- The decoupling is not drawn.
