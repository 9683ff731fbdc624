# Bias chain: dac_opamp, dac_ref, dac_casbias, dac_bias

The bias chain sets the unit current (full scale 255 x 23.53 uA = 6.0 mA per side at typical)
and the cascode gate of the 256 array units. Sizes come from `sizing/size_bias.py` on the gm/ID
tables (`build/tables/<corner>`) and from the unit's own sizes (`sizing/size_array.py`); the
rppd and cap_cmim sizes come from the same script (`python3 sizing/size_bias.py --check` compares
them with the netlists; `python3 sizing/size.py --check` compares the transistors).
Every figure below says which deck and corner produced it. All runs are pre-layout, on the
schematic, with the kit's junction areas from w and ng and estimated wire loads, except where a
figure says "extracted array".

## Blocks and ports

| block | ports (order) | what |
|---|---|---|
| dac_opamp | inp inn out avdd avss | two-stage Miller; NMOS pair (L 4 um, weak inversion) at vcm 0.5 V, PMOS mirror load (L 4 um), PMOS second stage XM6 with NMOS sink XM7; Cc 15 pF (MIM) in series with Rz 5.33 kohm (rppd); own bias: rppd 86 kohm from avdd into the NMOS diode XMB (10 uA at tt); XMB, the tail XM5 and the sink XM7 are 10, 1 and 41 fingers of one 0.57 / 2 um finger |
| dac_ref | avdd vbp vbc fb avss | eight separate replicas of the unit (XM1 + XM2, the unit's W, L and ng) into Rset = 2.66 kohm (rppd w 4 um, l 40.72 um: 10.2 squares plus 2 x 8.75 ohm of heads) |
| dac_casbias | avdd vbp vbc avss | XMP (two unit M1s at vbp) -> NMOS mirror XMN1/XMN2 (L 4 um) -> diode XMD at vbc (7.68 / 1.0 um) |
| dac_bias | avdd avss vref vdrv vbp vbc | the three blocks; op-amp inp = fb, inn = vref, out = vdrv; 20 pF MIM vbp-to-avdd, 20 pF MIM vbc-to-avdd, 50 fF route estimate on each of vbp and vbc |

The top level joins vdrv and vbp; the loop bench opens them with its probe. Loop sign: vbp up ->
reference current down -> fb down -> o1 up -> XM6 weaker -> vbp down (negative feedback). The
decks `.include` dac_opamp, dac_ref and dac_casbias beside dac_bias (dac_bias.sp includes
nothing). No device line sets as/ad/ps/pd: the kit's subckt computes the junction areas from w
and ng (its pre-layout formula).

## Headroom, rule R1 (design review D4)

`sizing/design/unit_headroom.sp`: one unit and its 1-unit switch, gate at 0 V, output at 150 mV,
ideal vbp and vbc set by Newton steps to 23.53 uA and Vsd1 = Vdsat1 + 50 mV; margin =
avdd - 30 mV - (Vdsat1 + 50 mV) - (Vdsat2 + 50 mV) - Vsg_sw, at least 60 mV at every corner.

| corner | Vdsat1 (mV) | Vdsat2 (mV) | switch Vsg (mV) | margin, first cut (mV) | margin now (mV) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 192 | 134 | 489 | 230 | **255** |
| ss_1p08V_100C | 224 | 158 | 499 | 41 | **69** |
| ss_1p08V_0C | 182 | 124 | 547 | 72 | **97** |
| ff_1p32V_0C | 180 | 125 | 452 | 411 | **433** |

(sim.py runs of unit_headroom.sp at each corner, schematic; the tables give 68 mV at ss 100 C,
`python3 sizing/size_array.py`, which now fails the sizing when any corner is below 60 mV.)

**41 mV or 52 mV.** The two figures are different quantities, and 41 mV is the one rule R1 judges.
41 mV (signoff/pending, unit_headroom.sp at ss 100 C) is what is left of 1.08 V after the IR
allowance, M1 and M2 each at Vdsat + 50 mV and the switch's Vsg, at the design current of
23.53 uA. 52 mV (bias_op.sp at both ss corners) is M1's own Vsd - Vdsat in the closed bias
chain: it shows where the cascode bias places M1 (its aim is 50 mV), not how much of the supply
is left, which sits in M2 (141 mV over Vdsat2 in the same run). bias_op.sp also runs each unit at
21.2 uA there (full scale 5.4 mA at the slow rppd corner), where Vdsat is lower: the same stack
read there (M1 and M2 excess over 50 mV each, less 30 mV) was 63 mV with the first-cut sizes.
Reading the 52 mV as the R1 margin mixes the set point with the slack.

**Fix.** M1 from gm/ID 9 to 10 (W 12.26 -> 15.52 um, L 0.95 um kept) takes 17 mV off Vdsat1 at
ss 100 C; the cascode from gm/ID 16 to 19 at L 0.25 um (W 21.34 -> 26.48 um, L 0.35 -> 0.25 um)
takes 12 mV off Vdsat2. Weighed from the tables at ss 100 C (the run's margin in brackets):

| option | margin at ss 100 C | cost |
|---|---|---|
| M1 gm/ID 10 alone | 58 mV | vbp +5.4 pF; misses 60 mV |
| M1 gm/ID 10.5 alone | 65 mV | vbp +8.4 pF (array gates 22.8 -> 31.2 pF) |
| M2 gm/ID 22 at L 0.25 alone | 61 mV | M2 42.7 um (cs junction x2) |
| M1 gm/ID 10 + M2 gm/ID 19 at L 0.25 (taken) | 70 mV (69) | vbp +5.8 pF, M2 +5 um of drain on cs, less M2 gate area (vbc 6.5 -> 6.0 pF) |
| the cascode bias set point | none | R1 fixes Vsd1 at Vdsat1 + 50 mV; the set point only moves the slack between M1 and M2 |

Costs of the taken fix, measured: the array's vbp capacitance 27.5 -> 33.3 pF and vbc 6.5 -> 6.0
pF (`array_slots.sp`, tt); C_vbp 43 -> 49 pF in all, for which XM6 carries 41 uA (was 36) to keep
the output pole at 3.2 x the crossover; unit sigma(I)/I 0.584% at ss 0 C and 0.560% at tt
(`array_sigma.sp`, seed 1, 256 instances; 0.593 and 0.569% before; limit 0.7%); Rout 403 Mohm at
ss 100 C (rout bench; 378 before; limit 2 Mohm). Another consequence: the reference replicas,
XMP and the cascode diode's target follow the unit (size_bias.py reads size_array.py).

**The cascode diode XMD for matching.** XMD was 1.28 / 0.35 um (0.45 um2, sigma(Vt) 3.3 mV),
and the NMOS mirror under it (13.42 / 2 um, gm/ID 12) added about 2.4 mV more to vbc through
XMD's low gm/ID (~5): sigma(vbc) ~4.8 mV, 3 sigma of it out of M1's 50 mV. Now the branch
carries two unit currents (XMP = two unit M1s, the unit's own fingers), XMD is 7.68 / 1.0 um
(7.7 um2, sigma(Vt) 0.79 mV) and XMN1/XMN2 52.68 / 4 um: sigma(vbc) 1.49 mV by the kit's
coefficients (XMD 0.79, XMP 0.90, mirror pair 0.89 mV; `size_bias.vbc_sigma()`, an estimate),
**1.9 to 2.0 mV** in the 30-seed runs (sigma of vbc over `make mismatch`'s samples: 2.02 mV at
tt, 1.91 mV at ss 0 C; vbc also follows the loop's own spread). XMD's 1 um length no longer
tracks M2's threshold by length; the per-corner difference to simulation (SIM_GAP, measured with
bias_op.sp) carries it, and XMD is set so that the worst corner keeps M1 at 50 mV + 3 x 1.53 mV
above Vdsat. The branch costs 23.5 uA more than before.

## Op-amp bias mirrors (design review D5)

XM5 (w 0.57 um) mirrored XMB (w 5.71 um) with 0.73 uA at tt and 0.415 uA at ss 0 C instead of
1.0 uA: the narrow device has the higher threshold. Every mirror of XMB is now built of XMB's
own finger (0.57 / 2 um, `ng`): XMB 10 fingers, XM5 1, XM7 41, so the narrow-width effect is
the same in each and the ratios are finger counts. The casbias mirror XMN1/XMN2 (1:1, equal
devices), the casbias XMP (the unit's fingers) and the reference replicas (the unit's devices)
were already equal-finger mirrors. `sizing/design/bias_op.sp`, dac_bias with the array at mid
code, ideal supplies:

| corner | XMB (uA) | tail XM5 (uA) | tail / XMB (aim 0.100) | sink XM7 (uA) | XM7 / XMB (aim 4.1) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 9.66 | 0.921 | 0.0954 | 43.2 | 4.47 |
| ss_1p08V_100C | 7.41 | 0.713 | 0.0962 | 32.0 | 4.31 |
| ss_1p08V_0C | 7.14 | 0.653 | 0.0915 | 30.3 | 4.24 |
| ff_1p32V_0C | 12.58 | 1.215 | 0.0965 | 58.3 | 4.64 |

The ratios now miss by 3.5 to 8.5% (tail) and +3 to +13% (sink) where they missed by 27 to
58%: what is left is the drain voltage, not the width. XMB's drain is at its Vgs (~0.45 V), the
tail's at 0.20 to 0.26 V (under the input pair's Vgs), XM7's at vbp (0.50 to 0.82 V).

Slew of the loop (first stage, tail / Cc): 0.061 V/us tt, 0.048 ss 100 C, 0.044 ss 0 C, 0.081 ff
0 C (was 0.028 V/us at ss 0 C). Systematic offset fb - vref (bias_op.sp): 0.30 mV tt, 0.11 mV
ss 100 C, 0.28 mV ss 0 C, 0.38 mV ff 0 C (was 1.3 to 2.1 mV; the longer mirror load, L 4 um,
is sized for XM6's Vsg by size_bias.py as before).

## Loop plan (sizing/size_bias.py, tables at tt_1p20V_27C)

- Loop gain = op-amp gain x gm_ref x Rset, with gm_ref x Rset = (gm/ID of M1) x Vref. M1's gm/ID
  at the unit's density (W 15.52 um, L 0.95 um) from the tables: 9.54 tt, 8.24 ss 100 C,
  10.00 ss 0 C, 10.19 ff 0 C, so gm_ref x Rset = 4.77, 4.12, 5.00, 5.09.
- C_vbp = 256 unit gates + 8 replica gates + the casbias mirror's two unit gates + 20 pF
  decoupling + 50 fF route = 49.4 pF at tt (48.2 to 50.4 pF across corners). The array's own
  gate-line wire adds to it in the benches from the extracted array (build/extracted/dac_array_sim.spice).
- Crossover aim 0.5 MHz at tt: gm1 = 2 pi x 0.5 MHz x Cc / 4.77 = 9.9 uS with Cc = 15 pF, at
  gm/ID 22 (0.45 uA a side); the tail is one XMB finger, 1.0 uA by design.
- Output pole gm6 / C_vbp at 3.2 x crossover: gm6 = 0.50 mS at gm/ID 12 (41 uA).
- Miller zero at 2 x the output pole: Rz = (1 + C_vbp / (2 Cc)) / gm6 = 5.33 kohm. Rz and the
  bias resistor are both rppd, so Rz x gm6 (and the zero-to-pole ratio) holds across corners.
- The mirror load XM3/XM4 (L 4 um: four times the area of L 2 um for the offset) has the gm/ID
  that gives it XM6's Vsg at tt, so the first stage sees no systematic imbalance there.

## Measured (sizing/design/bias_op.sp: dac_bias + dac_array + 20 dac_switch at mid code, 25 ohm loads, ideal supplies)

| figure | tt_1p20V_27C | ss_1p08V_100C | ss_1p08V_0C | ff_1p32V_0C |
|---|---|---|---|---|
| vbp (V) | 0.664 | 0.533 | 0.497 | 0.816 |
| avdd - vbp (V), range avdd-0.75 .. avdd-0.35 | 0.536 | 0.547 | 0.583 | 0.504 |
| vbc (V) | 0.453 | 0.313 | 0.315 | 0.598 |
| fb - vref, systematic offset (mV) | 0.30 | 0.11 | 0.28 | 0.38 |
| full scale 255 units (mA) | 6.004 | 5.383 | 5.482 | 6.695 |
| M1 Vsd - Vdsat, array unit r07 c07 (mV) | 79 | 72 | 57 | 91 |
| M2 Vsd - Vdsat, same unit (mV) | 307 | 148 | 185 | 458 |
| stack slack of that unit beyond 2 x 50 mV and 30 mV (mV) | 257 | 90 | 113 | 418 |
| M1 Vsd - Vdsat, reference replica XM1A (mV) | 79 | 71 | 58 | 90 |
| bias power from avdd, array excluded (mW) | 0.413 | 0.321 | 0.325 | 0.527 |
| gm6 / (2 pi C_vbp) (MHz), C_vbp from the list above | 1.63 | 1.20 | 1.40 | 2.04 |

Bias power plan 0.5 mW at typical (the power row's corner): 0.41 mW; 0.53 mW at ff 0 C. The
eight replicas (188 uA) and the two-unit casbias branch (47 uA) are most of it.

## Loop (benches/loop.sp: Tian probe between vdrv and vbp, full array at mid code, package model)

`signoff sim signoff/dac.toml loop --corner NAME`, schematic:

| corner | ugf_mhz | pm_deg | gm_db | output pole / crossover |
|---|---|---|---|---|
| tt_1p20V_27C | 0.454 | 78.5 | 50.2 | 3.6 |
| ss_1p08V_100C | 0.247 | 79.7 | 53.6 | 4.9 |
| ss_1p08V_0C | 0.372 | 78.4 | 51.9 | 3.8 |
| ff_1p32V_0C | 0.695 | 77.5 | 47.4 | 2.9 |

Limits and budgets: phase margin >= 55 deg (plan 65 at typical, >= 58 at the corners),
crossover <= 1 MHz, output pole >= 2.5 x crossover: met at every corner. The crossover at tt is
0.45 MHz against the 0.5 MHz aim (it was 0.36 MHz with the narrow tail); the tail is 4.6% under
its finger ratio there. The bias resistor moves the crossover 2.8x from ss 100 C to ff 0 C. The
gain margin is read where the phase first reaches -180 deg after the crossover.

`sizing/design/bias_tian_check.sp` runs a copy of the bench's control arithmetic on loops of
known gain (run at tt): DC 100 with poles at 1 kHz, 200 kHz and 2 MHz gives ugf 0.090932 MHz,
63.577 deg, 26.896 dB against 0.090934 MHz, 63.577 deg, 26.896 dB from the transfer function;
the same loop at a DC gain of 0.5 prints no ugf_mhz or pm_deg; with the sign swapped (positive
feedback) it prints no figure. The copy must be kept equal to the bench's.

## Start-up (benches/startup.sp: dac_top from every pair at 0 through the package, every node at 0)

The deck instances dac_top itself (spice/dac_top.sp and its blocks, the kit-cell decoder
build/decoder/dac_decoder.sp, spice/dac_slice.sp), so a change of the slots, buffers or
decoupling in dac_top reaches it. Around the macro: each pair through benches/supplies.inc's
supply_pair, the core grid's grid_decap across dvdd/dvss, vref from 1 kohm, 25 ohm per side;
rst_n from a 50 ohm source, low through the ramps and released at 3 us, 1 us after the last
pair is up; the clock pin stopped low at its 50 ohm source; data and test pins held low through
50 ohm. The decoder's flip-flops come up as the kit cells do and are held by rst_n. The deck
first solves the operating point with every source at its final value (reset, vref present; the
reset state's logic levels as nodesets, docs/notes/startup-op-klu.md) and refuses a figure
unless the op-amp's input sits within 5 mV of vref there. Then four transients:

1. avdd and drvdd ramp from 0 to 1 us, dvdd from 1 to 2 us (drvdd before dvdd: the output
   stages drive high with the pre-drivers down, every switch off);
2. avdd and dvdd first, drvdd from 1 to 2 us;
3. dvdd and drvdd first, avdd from 1 to 2 us (avdd last: the loop starts after the logic);
4. vref from 5 us, in the worst of the three orders.

Each order runs 13 us, the late case 18 us (13 us from vref's start): 3 us past the 10 us limit.
An order's figure is the last exit from 1% of the operating point's outp + outn, printed only
when the run reached 13 us from its start and the current stayed in the band through its last
3 us; settle_us is the worst of the three orders, printed only when all three have a figure, so
a current that drifts into the band near the end, or an order without a figure, fails the row.
vref_absent_ma is the current 0.1 us before a late vref arrives (none if that run stopped
before); vref_absent_dc_ma the operating point of the same circuit with vref at 0
(docs/notes/startup-vref-absent.md: the current decays towards it over tens of microseconds).
Gear, reltol 1e-4, 20 ns maximum step (docs/notes/startup-maxstep.md: against 5 and 10 ns at tt
the figures moved by at most 6 ns; other steps stopped with 'timestep too small' as dvdd passed
0.5 V). The decoder is the kit-cell netlist: one 13 us order at tt took 79.8 s of analysis with
it, 76.0 s with the d_cosim decoder of benches/decoder_cosim.inc (more time points at its
events) and 47.7 s with the decoder replaced by one low cell (`signoff sim` at tt_1p20V_27C,
2026-12-24, build/startup_work/cost_*, the first two side by side, no other runs); d_cosim
cannot serve here, since it does not survive the deck's `reset`
(docs/notes/startup-cosim-reset.md).

`signoff sim signoff/dac.toml startup --corner NAME -j 1 --out build/startup_work/NAME`,
2026-12-24, schematic blocks with the extracted array; one core's seconds with other runs on the
machine beside them (up to eight at ss 0 C, one at tt):

| corner | operating point | drvdd first | drvdd last | avdd last | settle_us | late_settle_us | vref_absent_ma (change over the us before) | vref_absent_dc_ma | one core |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 6.025 mA | 2.235 us | 1.905 us | 3.000 us | 3.000 us | 2.727 us | 2.151 mA (-0.328) | 0.057 mA | 513 s |
| ss_1p08V_100C | 5.403 mA | 3.419 us | 3.407 us | 4.364 us | 4.364 us | 4.281 us | 1.960 mA (-0.317) | 0.051 mA | 627 s |
| ss_1p08V_0C | 5.502 mA | 3.000 us | 3.000 us | 3.891 us | 3.891 us | 3.165 us | 2.396 mA (-0.171) | 0.085 mA | 797 s |
| ff_1p32V_0C | 6.718 mA | 2.072 us | 1.542 us | 2.600 us | 2.600 us | 2.059 us | 2.064 mA (-0.313) | 0.077 mA | 525 s |

Limit: settle within 10 us. Every order ends within 1% of the operating point's current
(final_op_ratio 1.000 at every corner); avdd last is the worst order at every corner, and the
late case runs in it.

**The figures at 3.000 us are a kick at reset release, not the loop.** A copy of the deck that
writes the waveforms (`signoff sim` at ss_1p08V_0C, build/startup_work/explore_ss0, 2026-12-24)
shows, in both drvdd orders: the current enters the band at 2.929 us and sits at -0.78% of the
operating point's at 3.000 us, still rising (-0.52% at 3.1 us, -0.12% at 3.5 us, -0.02% at
4 us). rst_n's 50 ps edge first lifts it to -0.38%, then at the edge's end pulls it to -1.42%
(3.000056 us): out of the band from 3.0000509 to 3.0000734 us, 22 ps, back at -0.86% by
3.000086 us; vbp, vbc and fb move by 0.4 mV with it, and dvdd by less than 0.05 mV. The last
exit is the kick's, 3.00008 us; the loop's own would be 2.929 us. With avdd last the current is
still at -7.96% at the release; the same kick rides on it and the loop enters the band at
3.891 us. At tt (build/startup_work/explore_tt) the kick swings the settled current of the drvdd
orders from -0.04% to +0.38% and -0.76% (3.000058 us), inside the band; with avdd last the
current sits at -0.60% at the release, the kick takes it to -1.32%, out of the band for 17 ps
(3.0000535 to 3.0000706 us), and that is the 3.00007 us printed: the loop's own entry was at
2.651 us. The kick moves the current by about 0.7% of full scale for tens of picoseconds, a
charge near 1 fC; the row counts it, as its words say.

`tests/cases/startup_check.sp` runs a copy of the bench's settling, order and late-vref
arithmetic on waveforms of known answer (tests/test_startup_check.py): an RC settling of known
time in each order, the worst of three picked at each place and with three unequal figures
rising and falling, a current ending 2% high or low (no figure), 0.5% off (a figure), one order
without a figure (no settle_us: the second or the third), a current entering the band 2.89 us
before the end (no figure) and 3.09 us before it (its figure), runs of 12.9 us (no figure), a
late case stopped before 4.9 us (no reading), and a deck without the outn ammeter (fails).
There is no zero-current state: the op-amp's bias comes from its own rppd (R6), so with fb at 0
it pulls vbp down; the casbias branch follows vbp. With vref absent the loop does not turn the
array off at once: with both inputs near 0 V the input pair runs out of headroom and the first
stage's pull weakens as fb falls, so the current falls slowly, from about a third of full scale
5 us after the supplies towards the operating point's 0.05 to 0.09 mA. The datasheet states both.

## Output resistance (benches/rout.sp: the bias chain with its loop closed, one unit, its switch on, outp at 150 mV)

`signoff sim signoff/dac.toml rout --corner NAME`, schematic: rout_mohm = 403 at ss_1p08V_100C
(limit 2 Mohm); 408 tt, 293 ss 0 C, 387 ff 0 C. The bench reads -1 / Re(i(vout)) from a 1 Hz
small-signal run. `sizing/design/bias_rout_check.sp` checks it at ss 100 C against two dc points
at 140 and 160 mV (403.2 against 403.5 Mohm, reltol 1e-7: docs/notes/bias-rout-check-tolerance.md)
and on a known answer (3 Mohm in parallel with a current source: 3.000).

## Cascode bias: tables and simulation

XMD is sized at ss_1p08V_0C from the tables so that Vsg(XMD) - Vsg(M2) = Vdsat1 + 50 mV, then
moved so that the worst corner, table figure + SIM_GAP, is 50 mV + 3 sigma(vbc). The tables hold
XMD at Vsd 0.6 V (it sits at 0.8 V) and M2 at 0.3 V (0.15 to 0.46 V in use), XMP's current grows
with its larger Vsd, and XMD (1 um) and M2 (0.25 um) differ in threshold by a corner-dependent
amount, so the table figure is off by -22 to +27 mV against simulation (SIM_GAP in
size_bias.py, measured with bias_op.sp on these sizes). Simulation then gives M1 57 to 91 mV
over Vdsat (bias_op.sp, table above); with sigma(vbc) 1.9 mV measured, 3 sigma leaves M1 51 mV
at ss 0 C. The gaps must be measured again when the unit's sizes change.

## The rppd warnings in the whole-converter benches

The whole-converter benches print (read here in this round's convert run at tt)
`OSDI(debug) n.xdut.xbias.xref.xrset.nr1: WARNING: V(i1,c) voltage is greater than specified by
vmax` and the same for `V(i2,c)`, then the same pair for `xbias.xoa.xrz` and `xbias.xoa.xrb`:
all three rppd of the bias chain (Rset, the Miller zero resistor, the op-amp's bias resistor),
both ends, six lines each time the operating point needs dynamic gmin stepping (six in the
convert run at tt of this round, `signoff sim signoff/dac.toml convert --corner tt_1p20V_27C`,
lines 11 to 16 of its run.log, between "Starting dynamic gmin stepping" and "Dynamic gmin
stepping completed"; a deck that reaches an operating point twice can print them twice). i1 and i2 are
the r3_cmc model's inner nodes behind each head resistance, c its body terminal (avss here). The
model's vmax is between 1e9 and 1e10 V (an rppd driven to 1e9 V in a lone op prints nothing, to
1e10 V it prints the warning; ngspice with the kit's r3_cmc.osdi): the warning fires only on the
Newton iterates that run away on the way to the operating point (in the convert run during
gmin stepping; in the array bench, before it had a starting guess, in the first plain Newton
attempt at some seeds: docs/notes/array-bench-op.md), and never at a solution: the operating
point that follows is normal. The same happens in the rout bench at ss 0 C (four lines in this
round's run). No fix is needed
in the circuit; the warning is not an error and changes no figure. A starting guess for vbp,
vbc and fb removes them from the array bench; the whole-converter benches' decks are not this
block's.

## Decoupling and area

vbp: 20 pF MIM to avdd (115 x 115 um); vbc: 20 pF MIM to avdd (115 x 115 um); Miller capacitor
15 pF (100 x 100 um). The top plates are on the bias nets, the bottom plates on avdd (Miller:
bottom plate on the op-amp output). The vbp decoupling is part of the loop's load, so it is
sized with the output pole: more of it lowers the output pole (gm6 would have to grow with it).

## Mismatch and full scale (design review D6)

`make mismatch`: 30 seeds of the array bench at tt and ss 0 C; figures and runs in
`docs/design/mismatch.md`. With four replicas and the L 2 um mirror load, full scale at tt was
5.994 mA, 3 sigma 5.894 to 6.093 mA (inside 5.88 to 6.12 by 14 uA); eight replicas and the L 4 um
load gave 5.992 mA, 3 sigma 5.921 to 6.063 mA (extracted array). Estimate of the parts (kit
coefficients, not a run): op-amp input offset ~1.5 mV sigma (0.3%), replicas against the array
0.6% / sqrt(8) = 0.21%.

## Open points

- The tail and sink ratios still miss by 3.5 to 13% from their drain voltages (table above); a
  cascode or a drain-matched reference would close it, and nothing now needs it.
- The R1 margin at the switch-gate crossing (cs lifted by the crossing voltage while switching)
  was not run here; the glitch bench's cs_lift_mv at ss 0 C is the figure to hold against the
  97 mV (ss 0 C) and 69 mV (ss 100 C) margins.
- If the unit's sizes change, dac_ref's replicas and XMP must follow (size.py --check says so)
  and the SIM_GAP figures must be measured again with bias_op.sp.
