# The 10-bit's array and bias blocks: dac10_unit, dac10_switch, dac10_ref, dac10_casbias, dac10_opamp, dac10_bias

First cut on transistors of the 10-bit's current sources and bias chain (1 LSB10 = 6 mA / 1023 =
5.865 uA). Sizes come from `sizing/size_array10.py` (unit, switch) and `sizing/size_bias10.py`
(reference, cascode bias, op-amp), both on the project's gm/ID tables (`build/tables`) and
registered in `sizing/size.py`, so `python3 sizing/size.py --check` compares them with the
netlists; `python3 sizing/size_bias10.py --check` compares the rppd and cap_cmim lines. The
8-bit's blocks and sizes are unchanged (`size.py --check` passes on both).

Every simulated figure below is **schematic** (the spice/dac10_*.sp blocks, the kit's pre-layout
junction areas from w and ng, no array wiring), from `python3 sizing/sim.py DECK --corner NAME`
run with `nice -n 19` in this tree on 2026-12-25, one ngspice thread a run; the run folders are
build/design/DECK/CORNER/. The R1 corner, ss transistors with bcs rppd and MIM at 1.08 V and
100 C, is the crossing case `ss_bcs_1p08V_100C` of `sizing/crossings.toml` (sim.py `--corners
sizing/crossings.toml`). Figures marked "tables" are from the gm/ID tables, not from a circuit
simulation. `make dac10-blocks` runs every deck named here.

## Blocks and ports

| block | ports | what |
|---|---|---|
| dac10_unit | avdd vbp vbc d | XM1 source (gate vbp), XM2 cascode (gate vbc, drain d) |
| dac10_switch | cs gp gn outp outn, parameter wt=1 | XMP, XMN, source and nwell at cs; m={wt} on each |
| dac10_ref | avdd vbp vbc fb avss | 32 separate replicas of dac10_unit into Rset (rppd) |
| dac10_casbias | avdd vbp vbc avss | XMP (eight unit M1s at vbp) -> NMOS mirror XMN1/XMN2 -> vbc diode XMD |
| dac10_opamp | inp inn out avdd avss | dac_opamp's bias and first stage; second stage and Miller zero re-sized |
| dac10_bias | avdd avss vref vdrv vbp vbc | the three blocks, 20 pF MIM on vbp and on vbc, 50 fF route estimate each (as dac_bias) |

dac10_opamp is its own file because dac_opamp's devices stay as they are: the second stage is the
part that changes, and dac_opamp takes no parameter for it.

## Sizes and why

| device | W / L (um), ng | reason |
|---|---|---|
| dac10_unit XM1 | 5.26 / 1.2, 2 (WL 6.31 um2) | gm/ID 10.5 at ss_1p08V_0C, the lowest in 0.5 steps from the 8-bit's 10 that leaves 60 mV + 5 mV of R1 at the R1 corner with the loop's current (tables); shortest L with sigma(I)/I <= 0.95% |
| dac10_unit XM2 | 6.6 / 0.25, 2 | the 8-bit's cascode (gm/ID 19, L 0.25 um) at a quarter of its current |
| dac10_switch XMP, XMN | 2.9 / 0.3, 2, m={wt} | a quarter of dac_switch's 11.6 um per unit (equal current density), its 1.45 um fingers; drains 1024 x 2.9 um x 0.64 fF/um = 1.90 pF per output (the 8-bit's figure per um, not simulated for this width) |
| dac10_ref XM1_01..32, XM2_01..32 | the unit's | 32 replicas: 187.7 uA into Rset |
| dac10_ref XRSET | rppd w 4, l 40.84 | 2.664 kohm = 0.5 V / (32 x 5.865 uA) |
| dac10_casbias XMP | 42.08 / 1.2, 16 | eight unit M1s of the unit's own fingers: 46.9 uA, the 8-bit's branch current |
| dac10_casbias XMN1, XMN2 | 52.52 / 4, 4 | mirror at gm/ID 12 (tt), as the 8-bit's at that current |
| dac10_casbias XMD | 8.32 / 1.0, 4 | Vsg(XMD) - Vsg(M2) = Vdsat1 + 50 mV + 3 x 1.53 mV at the worst corner, with this converter's SIM_GAP |
| dac10_opamp XMB, XM5, XM1..XM4, XRB, XCC | dac_opamp's | first stage and bias: gm1 9.88 uS from one 1 uA tail finger, Cc 15 pF |
| dac10_opamp XM6 | 37.84 / 0.5, 4 | gm6 0.74 mS at gm/ID 12 (62 uA): output pole 3.2 x the 10-bit's crossover on C_vbp 70.4 pF (tables); fingers of 9.46 um |
| dac10_opamp XM7 | 62 fingers of 0.57 / 2 | 62 uA, 62 fingers of XMB's finger |
| dac10_opamp XRZ | rppd w 1, l 17.28 | 4.51 kohm: Miller zero at 2 x the output pole |

### Why WL is 6.31 um2

A quarter of the 8-bit's unit (3.88 / 0.95 um, gm/ID 10) has sigma(I)/I 1.18% by the kit's
coefficients (`size_array.unit_sigma`), over the 1.0% budget, so matching sets the area and R1
sets the gm/ID. From the tables at the R1 corner with the loop's 6.423 uA (`size_array10.py`,
shortest L in 50 nm steps with sigma <= 0.95% at ss 0 C and tt):

| M1 gm/ID at ss 0 C | W / L (um) | WL (um2) | sigma ss 0 C / tt | Vdsat1 at the R1 corner | R1 margin | 1024 gates at tt |
|---|---|---|---|---|---|---|
| 10 (the 8-bit's) | 4.88 / 1.25 | 6.10 | 0.918 / 0.878% | 230.0 mV | 57.7 mV | 47.5 pF |
| **10.5 (taken)** | 5.26 / 1.2 | 6.31 | 0.947 / 0.904% | 222.1 mV | 65.5 mV | 48.4 pF |
| 11 | 5.88 / 1.2 | 7.06 | 0.937 / 0.895% | 215.0 mV | 72.7 mV | 53.5 pF |

(tables; the last column is 1024 x Cgg per um x W at tt.) The 5 mV over 60 mV covers the tables'
error, which was 1 mV on the 8-bit's unit at its loop current (51.7 mV from the tables against
52.7 mV in signoff/pending's headroom-crossing row). The plan's 6.2 um2 is met within 2%.

### The switch's own finger width

`sizing/sweep.py` now also sweeps sg13_lv_pmos in two fingers of 1.45 um (FINGERS,
build/tables/CORNER/pmos_f1.45.csv, the four locked corners, the same lengths, Vds and Vsb;
`sweep.py --fingers-only` runs that part alone, `gmid.Table(..., finger_um=1.45)` reads it).
Switch Vsg at one unit's current density, L 0.3 um (tables):

| corner | 10 um finger | 1.45 um fingers |
|---|---|---|
| tt_1p20V_27C | 490.3 mV | 484.2 mV |
| ss_1p08V_100C | 500.1 mV | 494.0 mV |
| ss_1p08V_0C | 549.7 mV | 545.1 mV |
| ff_1p32V_0C | 452.5 mV | 444.9 mV |

The narrow fingers need 5 to 8 mV less Vsg; |Vth| at 0.3 um differs by under 2 mV.

## Unit current, rule R1 and the closed loop (sizing/design/unit10_headroom.sp)

The deck holds two circuits on one avdd: the loop (dac10_bias closed, vref 0.5 V through 1 kohm,
one unit and its 1-unit switch on, output 150 mV), whose unit current is the one the loop sets at
that corner; and the stack (unit_headroom.sp's Newton steps on ideal vbp and vbc) at that same
current with M1 at Vsd1 = Vdsat1 + 50 mV. R1 margin = avdd - 30 mV - (Vdsat1 + 50 mV) - (Vdsat2 +
50 mV) - Vsg_sw, at least 60 mV. The closed-loop columns are each device's Vsd - Vdsat with vbc
from dac10_casbias. Schematic:

| corner | loop's unit current | full scale (1023 units) | Vdsat1 | Vdsat2 | switch Vsg | R1 margin | switch saturation at 150 mV | loop: M1 | loop: M2 | loop: switch |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 5.869 uA | 6.004 mA | 184.8 mV | 133.8 mV | 484.1 mV | **267.3 mV** | 176.3 mV | 75.8 mV | 321.8 mV | 176.3 mV |
| ss_1p08V_100C | 5.263 uA | 5.384 mA | 209.5 mV | 155.5 mV | 484.7 mV | **100.3 mV** | 155.3 mV | 67.9 mV | 162.5 mV | 155.3 mV |
| ss_1p08V_0C | 5.359 uA | 5.482 mA | 170.0 mV | 121.5 mV | 536.8 mV | **121.8 mV** | 243.5 mV | 54.6 mV | 197.1 mV | 243.5 mV |
| ff_1p32V_0C | 6.545 uA | 6.695 mA | 178.4 mV | 127.5 mV | 453.5 mV | **430.6 mV** | 151.0 mV | 87.6 mV | 473.4 mV | 151.0 mV |
| ss_bcs_1p08V_100C (R1 corner) | 6.423 uA | 6.571 mA | 221.8 mV | 159.9 mV | 501.5 mV | **66.8 mV** | 164.6 mV | 77.0 mV | 119.9 mV | 164.6 mV |
| ss_bcs_1p08V_0C | 6.540 uA | 6.690 mA | 181.1 mV | 125.6 mV | 550.8 mV | **92.6 mV** | 250.6 mV | 62.2 mV | 160.5 mV | 250.6 mV |

Rule R1's 60 mV holds at every case, 66.8 mV at the R1 corner with the loop's own 6.423 uA (9.5%
over 5.865 uA: bcs rppd lowers Rset), where the 8-bit's unit leaves 52.7 mV at its loop current.
The tables gave 65.5 mV there (`python3 sizing/size_array10.py`, with LOOP_RATIO_R1 = 1.0952 from
this run). At the locked corners the deck runs at the loop's current there, which the slow
rppd of the ss corners lowers: at the nominal 5.865 uA the tables give 266 / 81.5 / 106.5 /
445.8 mV at tt / ss 100 C / ss 0 C / ff 0 C. The switch's own margin is its saturation at 150 mV
out (Vsg - 150 mV - Vdsat_sw): 151 mV or more everywhere.

## Matching (sizing/design/array10_sigma.sp)

array_sigma.sp's method: 1024 separate dac10_unit instances (groups of four, five levels deep,
so that each instance draws its own sample), every drain at 0.5 V, vbp for a mean of 5.865 uA,
the kit's mismatch sections loaded by `--seed 1`. Schematic:

| corner | sigma(I)/I, 1024 instances, seed 1 | the kit's coefficients (tables) | extremes |
|---|---|---|---|
| tt_1p20V_27C | **0.911%** | 0.904% | -3.15 / +3.08 sigma |
| ss_1p08V_0C | **0.953%** | 0.947% | -3.16 / +3.10 sigma |

Limit 1.0%. One seed of 1024 samples estimates sigma within about +-2.2% (one sigma), so the
ss 0 C figure lies within 0.93 to 0.97% at that confidence. At 58 x sigma_u the 99.7% INL's
random part is about 0.55 LSB10.

## Reference: 32 replicas and Rset

32 x 5.865 uA = 187.7 uA. The 8-bit's Rset, 2.656 kohm (0.5 V / 188.2 uA), would set each unit
0.30% high (full scale 6.018 mA before the op-amp's offset): within the 2% of fullscale10_tt, but
a systematic share of it, so dac10_ref's Rset is sized for the 10-bit's own current, 2.664 kohm
(l 40.84 um against 40.72). Measured (bias10_op.sp, below): 6.004 mA at tt, +0.07%, from the
op-amp's 0.32 mV offset.

## Bias operating point (sizing/design/bias10_op.sp: dac10_bias closed on one unit and its switch)

The rest of the array changes no DC current of the loop, so one unit stands for the 1024; ideal
avdd. Schematic:

| figure | tt_1p20V_27C | ss_1p08V_100C | ss_1p08V_0C | ff_1p32V_0C | ss_bcs_1p08V_100C |
|---|---|---|---|---|---|
| vbp (V) | 0.680 | 0.550 | 0.512 | 0.834 | 0.527 |
| vbc (V) | 0.469 | 0.330 | 0.329 | 0.615 | 0.291 |
| fb - vref (mV) | 0.32 | 0.14 | 0.30 | 0.39 | 0.08 |
| full scale, 1023 units (mA) | **6.004** | 5.384 | 5.482 | 6.695 | 6.571 |
| M1 Vsd - Vdsat, unit (mV) | 75.8 | 67.9 | **54.6** | 87.6 | 77.0 |
| M1 Vsd - Vdsat, replica XM1_01 (mV) | 75.5 | 67.6 | 55.3 | 86.9 | 77.1 |
| M2 Vsd - Vdsat, unit (mV) | 321.8 | 162.5 | 197.1 | 473.4 | 119.9 |
| casbias branch (uA, unit currents) | 51.6 (8.80) | 43.9 (8.34) | 44.9 (8.38) | 60.5 (9.24) | 52.5 (8.17) |
| second stage XM7 (uA), ratio to XMB (aim 6.2) | 65.5, 6.79 | 48.6, 6.55 | 46.0, 6.44 | 88.5, 7.03 | 57.1, 6.46 |
| gm6 (mS) | 0.766 | 0.550 | 0.649 | 0.974 | 0.610 |
| M1 gm/ID, gm_ref x Rset | 10.01, 5.01 | 9.03, 4.52 | 10.85, 5.42 | 10.22, 5.11 | 8.34, 4.17 |
| bias power from avdd, unit excluded (mW) | 0.438 | 0.338 | 0.341 | 0.565 | 0.408 |

Full scale limits: 6 mA within 2% at tt (6.004 met), within 15% at the corners (5.384 to 6.695
met). The op-amp's bias, tail and first stage are dac_opamp's: XMB 9.66 uA and the tail 0.921 uA
at tt, as in docs/design/bias.md. Bias power at tt is 0.44 mW (the 8-bit's 0.41 mW): the 32
replicas carry the 8-bit's 188 uA, the branch its 47 uA, and the second stage 22 uA more.

**Cascode bias.** vbc must hold M1 at Vdsat + 50 mV at every corner with 3 sigma of vbc:
50 + 3 x 1.53 = 54.6 mV (1.53 mV is the 8-bit's VBC_SIGMA, which the sizing keeps; the kit's
coefficients give 1.34 mV for these sizes, `size_bias10.py`: XMD 0.76, XMP 0.69, mirror 0.85 mV).
The worst corner is ss_1p08V_0C at 54.6 mV, met with no room to spare; 67.9 to 87.6 mV elsewhere,
77.0 mV at the R1 corner. XMD went 7.92 um (the 8-bit's SIM_GAP; M1 at 61.0 mV at ss 0 C, with
the first XM6), 8.20, 8.28 and 8.32 um as the gaps were measured on each; the SIM_GAP kept
(simulation less tables, `size_bias10.py`) is the one measured on 8.28 um, +14.7, -10.5, +1.0 and
+34.4 mV at tt, ss 100 C, ss 0 C and ff 0 C, and it gives 8.32 um, the figures above. The 8-bit's 30-seed runs found sigma(vbc) 1.9 to 2.0 mV
where its coefficients gave 1.49 mV; no mismatch run of this bias chain was made here.

## Current loop: T3 (benches/loop10.sp)

loop.sp's Tian probe and its measurement section unchanged (tests/test_bench_arithmetic.py checks
that the two are equal), the package and supply model of benches/supplies.inc, vref through
1 kohm, 25 ohm loads. The array at mid code 512 is two dac10_unit copies with m = 512, one on a
512-unit switch to outp and one to outn: without mismatch the units are equal, and m copies put the
1024 units' gates, cascodes and switches at their own bias (no array wiring). Tried on the 8-bit,
loop.sp with spice/dac_array.sp against the same deck with two dac_unit copies of m = 128 at
tt_1p20V_27C (a copy not kept): 0.454446 MHz, 78.5168 deg, 50.1721 dB in both. When
spice/dac10_array.sp is in the tree, the bench should take it instead. Schematic:

| corner | ugf_mhz | pm_deg | gm_db | output pole / crossover |
|---|---|---|---|---|
| tt_1p20V_27C | 0.478 | **78.6** | 48.4 | 3.29 |
| ss_1p08V_100C | 0.259 | 80.3 | 51.9 | 4.52 |
| ss_1p08V_0C | 0.393 | 78.7 | 50.0 | 3.44 |
| ff_1p32V_0C | 0.731 | 77.0 | 45.8 | 2.67 |
| ss_bcs_1p08V_100C (R1 corner) | 0.329 | **77.9** | 47.9 | 3.95 |
| ss_bcs_1p08V_0C | 0.498 | 75.5 | 48.8 | |
| ff_wcs_1p32V_0C | 0.583 | 81.3 | 45.8 | |

Limit 55 deg; plan: crossover <= 1 MHz, output pole >= 2.5 x crossover. The output pole is gm6
(bias10_op.sp) over 2 pi C_vbp, with C_vbp = the array's vbp capacitance from
`sizing/design/array10_load.sp` (1024 units as one m = 1024 copy at 5.865 uA, drains at 0.5 V,
1 MHz ac: 55.2 pF at tt, 52.7 at ss 100 C, 54.4 at ss 0 C, 57.2 at ff 0 C; vbc 5.9 to 6.0 pF),
plus 40 unit gates' worth for the replicas and the casbias branch, the 20 pF MIM and the 50 fF
route: 77.4, 74.9, 76.5 and 79.5 pF. At the R1 corner the ss 100 C capacitance is used (the deck
runs at 5.865 uA, not at the loop's 6.42 uA). The tables' estimate of C_vbp, on which XM6 is
sized, is 70.4 pF at tt: 1024 gates 48.4 pF against 55.2 pF simulated, the same kind of shortfall
as the 8-bit's (tables 28.2 pF, array_slots.sp 33.3 pF), so XM6 lands at 3.3 x, not 3.2 x. The
array's vbp capacitance is 1.66 x the 8-bit's 33.3 pF (array_slots.sp, tt), a little over the
plan's 1.55 x.

**The 8-bit's op-amp in this loop.** A copy of loop10.sp with dac_opamp in dac10_bias's place
(copies not kept), schematic: 0.462 MHz, 72.5 deg, 52.1 dB at tt; 0.698 MHz, 70.3 deg, 49.4 dB at
ff_1p32V_0C. Its gm6 of 0.50 mS at tt (docs/design/bias.md) on 77.4 pF puts the output pole at
2.2 x the crossover, under the 2.5 x budget, though the phase margin still meets 55 deg. The
re-sized second stage (gm6 1.5 times dac_opamp's) takes the ratio to 2.67 x or more and the margin to 75.5 deg
or more. The crossover rose with the 10-bit's loop factor (M1's gm/ID x Vref: 5.01 against
4.77 at tt) from 0.454 to 0.478 MHz at tt; the highest, 0.731 MHz at ff 0 C, is under 1 MHz.

## Design failures met here

- docs/notes/opamp10-wide-finger.md: XM6 in two 18.92 um fingers carried less than the tables
  (sg13_lv_pmos fingers wider than about 14 um), offset 0.96 mV; now four fingers of 9.46 um.
- docs/notes/design-deck-op-vectors.md: the first headroom deck lost a vector between op plots.

## Not done here

- Start-up of the 10-bit's loop (startup10), and the loop with spice/dac10_array.sp (written
  elsewhere) or the drawn array's wiring: not run.
- Mismatch of the bias chain (sigma(vbc), the full scale's spread with 32 replicas against 1024
  units, the op-amp's offset): not run; the cascode margin at ss 0 C stands on the kit's
  coefficients with the 8-bit's 1.53 mV.
- The switch's drain and gate capacitance at 2.9 um (switch_cap.sp's method) and the unit's
  output resistance with its switch at ss 1.08 V 100 C (rout10, 32 Mohm): not run.
- Sigma at one seed and two corners only.
- The 10-bit's rows are in no signoff configuration yet; every figure here is from design-time
  decks run by sizing/sim.py, not from `signoff run`.
