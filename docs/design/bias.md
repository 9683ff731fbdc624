# Bias chain: dac_opamp, dac_ref, dac_casbias, dac_bias

The bias chain sets the unit current (full scale 255 x 23.53 uA = 6.0 mA per side at typical)
and the cascode gate of the 256 array units. Sizes come from `sizing/size_bias.py` on the gm/ID
tables (`build/tables/<corner>`) and from the unit's own sizes (`sizing/size_array.py`); the
rppd and cap_cmim sizes come from the same script (`python3 sizing/size_bias.py --check` compares
them with the netlists; `python3 sizing/size.py --check` compares the transistors).
Every figure below says which deck and corner produced it. All runs are pre-layout, on the
schematic, with the kit's junction areas from w and ng and estimated wire loads.

## Blocks and ports

| block | ports (order) | what |
|---|---|---|
| dac_opamp | inp inn out avdd avss | two-stage Miller; NMOS pair (L 4 um, weak inversion) at vcm 0.5 V, PMOS mirror load, PMOS second stage XM6 with NMOS sink XM7; Cc 15 pF (MIM) in series with Rz 5.6 kohm (rppd); own bias: rppd 86 kohm from avdd into the NMOS diode XMB (10 uA at tt) |
| dac_ref | avdd vbp vbc fb avss | four separate replicas of the unit (XM1 + XM2, the unit's W, L, ng) into Rset = 5.31 kohm (rppd w 2 um, l 40.84 um: 20.3 squares plus 2 x 17.5 ohm of heads) |
| dac_casbias | avdd vbp vbc avss | XMP (one unit M1 at vbp) -> NMOS mirror -> diode XMD at vbc (M2's length) |
| dac_bias | avdd avss vref vdrv vbp vbc | the three blocks; op-amp inp = fb, inn = vref, out = vdrv; 20 pF MIM vbp-to-avdd, 20 pF MIM vbc-to-avdd, 50 fF route estimate on each of vbp and vbc |

The top level joins vdrv and vbp; the loop bench opens them with its probe. Loop sign: vbp up ->
reference current down -> fb down -> o1 up -> XM6 weaker -> vbp down (negative feedback). The
decks `.include` dac_opamp, dac_ref and dac_casbias beside dac_bias (dac_bias.sp includes
nothing).

## Loop plan (sizing/size_bias.py, tables at tt_1p20V_27C)

- Loop gain = op-amp gain x gm_ref x Rset, with gm_ref x Rset = (gm/ID of M1) x Vref. M1's gm/ID
  at the unit's density (W 12.26 um, L 0.95 um) from the tables: 8.59 tt, 7.41 ss 100 C,
  9.00 ss 0 C, 9.17 ff 0 C, so gm_ref x Rset = 4.29, 3.71, 4.50, 4.58 (the plan's 4.5 at the
  cold corners; the tables agree).
- C_vbp = 256 unit gates (Cgg per um from the tables x 12.26 um x 256 = 22.8 pF at tt) + 4
  replica gates + the casbias mirror gate + 20 pF decoupling + 50 fF route = 43.3 pF at tt
  (42.6 to 44.1 pF across corners). The array's own gate-line wire (0.52 pF, in dac_array.sp)
  adds to it in the benches.
- Crossover aim 0.5 MHz at tt: gm1 = 2 pi x 0.5 MHz x Cc / 4.29 = 11 uS with Cc = 15 pF, at
  gm/ID 22 (0.5 uA a side, weak inversion: the largest input area for the current).
- Output pole gm6 / C_vbp at 3.2 x crossover: gm6 = 0.44 mS at gm/ID 12 (36 uA).
- Miller zero at 2 x the output pole: Rz = (1 + C_vbp / (2 Cc)) / gm6 = 5.6 kohm. Rz and the
  bias resistor are both rppd, so Rz x gm6 (and the zero-to-pole ratio) holds across corners.
- The mirror load XM3/XM4 (L 2 um) has the gm/ID that gives it XM6's Vsg at tt, so the
  first stage sees no systematic imbalance there.

## Measured (sizing/design/bias_op.sp: dac_bias + dac_array + 20 dac_switch at mid code, 25 ohm loads, ideal supplies)

| figure | tt_1p20V_27C | ss_1p08V_100C | ss_1p08V_0C | ff_1p32V_0C |
|---|---|---|---|---|
| vbp (V) | 0.638 | 0.505 | 0.474 | 0.791 |
| avdd - vbp (V), range avdd-0.75 .. avdd-0.35 | 0.562 | 0.575 | 0.606 | 0.529 |
| vbc (V) | 0.428 | 0.293 | 0.288 | 0.573 |
| fb - vref, systematic offset (mV) | 1.61 | 2.09 | 1.92 | 1.31 |
| unit current (uA) | 23.60 | 21.19 | 21.56 | 26.30 |
| full scale 255 units (mA) | 6.019 | 5.405 | 5.500 | 6.707 |
| M1 Vsd - Vdsat, array unit r07 c07 (mV) | 67 | 52 | 52 | 79 |
| M2 Vsd - Vdsat, same unit (mV) | 295 | 141 | 167 | 445 |
| M1 Vsd - Vdsat, reference replica XM1A (mV) | 67 | 52 | 53 | 78 |
| bias power from avdd, array excluded (mW) | 0.242 | 0.185 | 0.187 | 0.315 |
| op-amp bias XMB / tail / second stage (uA) | 9.9 / 0.73 / 46 | 7.7 / 0.54 / 34 | 7.4 / 0.42 / 35 | 12.7 / 1.08 / 61 |
| gm6 / (2 pi C_vbp) (MHz), C_vbp from the list above | 1.85 | 1.36 | 1.64 | 2.27 |

All rows are from the final sizes (XMD 1.28 um; `docs/notes/bias-cascode-margin.md`). Bias
power limit 0.5 mW (avdd, array excluded): 0.24 mW at typical.

Full scale at typical: 6.019 mA (+0.3%) with ideal supplies; 6.006 mA x 255/256 = 5.98 mA
(-0.3%) in the startup bench, where avss sits ~3 mV above the bench ground through the package
(6 mA x 0.5 ohm) while vref is referenced to the bench ground: Rset then sees 0.497 V.

## Loop (benches/loop.sp: Tian probe between vdrv and vbp, full array at mid code, package model)

| corner | ugf_mhz | pm_deg | gm_db | dc loop gain (dB) | output pole / crossover |
|---|---|---|---|---|---|
| tt_1p20V_27C | 0.358 | 82.9 | 48.3 | 72.4 | 5.2 |
| ss_1p08V_100C | 0.185 | 83.6 | 52.7 | 68.5 | 7.3 |
| ss_1p08V_0C | 0.244 | 84.1 | 50.5 | 71.9 | 6.7 |
| ff_1p32V_0C | 0.599 | 81.9 | 44.9 | 74.3 | 3.8 |

Limits and budgets: phase margin >= 55 deg (plan 65 at typical, >= 58 at the corners),
crossover <= 1 MHz, output pole >= 2.5 x crossover: met at every corner with room. The crossover
at tt is 0.36 MHz, not the 0.5 MHz the sizing aims at: the tail XM5 (W 0.57 um) carries 0.73 uA,
not 1.0 uA, because the tables are swept at W = 10 um and the narrow tail has a higher threshold
than XMB (W 5.71 um). The loop is slower and more stable than planned; the bias resistor moves
the crossover 3.2x from ss 100 C to ff 0 C (bias 1.7x, the weak-inversion gm/ID with
temperature), and both ends are checked above. The gain margin is read where the phase first
reaches -180 deg after the crossover.

`sizing/design/bias_tian_check.sp` runs a copy of the bench's control arithmetic on loops of
known gain (run at tt): DC 100 with poles at 1 kHz, 200 kHz and 2 MHz gives ugf 0.090932 MHz,
63.577 deg, 26.896 dB against 0.090934 MHz, 63.577 deg, 26.896 dB from the transfer function;
the same loop at a DC gain of 0.5 prints no ugf_mhz or pm_deg; with the sign swapped (positive
feedback) it prints no figure. The copy must be kept equal to the bench's.

## Start-up (benches/startup.sp: supplies from 0 in 1 us, every node at 0, package model)

| corner | settle_us (vref with the supplies) | late_settle_us (vref from 5 us, counted from its start) | array current with vref absent (mA) | final array current, 256 units (mA) |
|---|---|---|---|---|
| tt_1p20V_27C | 1.87 | 3.56 | 2.05 | 6.006 |
| ss_1p08V_100C | 4.59 | 5.94 | 1.89 | 5.396 |
| ss_1p08V_0C | 4.23 | 4.93 | 2.39 | 5.491 |
| ff_1p32V_0C | 1.93 | 2.44 | 1.93 | 6.687 |

Limit: settle within 10 us. `sizing/design/bias_startup_check.sp` runs a copy of the bench's
settling arithmetic on an RC waveform of known answer (3.909 us against 3.9085 us, and 3.908
against 3.9075 us for the late case) and on a current still moving at the end (no figure).
There is no zero-current state: the op-amp's bias comes from its own
rppd (R6), so with fb at 0 it pulls vbp down; the casbias branch follows vbp. With vref absent
the loop does not turn the array off: with both inputs near 0 V the input pair works only once fb
has risen to about one Vgs plus the tail's headroom, so the loop settles with ~2 mA in the array
(0.3 of full scale). The datasheet states this.

## Output resistance (benches/rout.sp: the bias chain with its loop closed, one unit, its switch on, outp at 150 mV)

rout_mohm = 378 at ss_1p08V_100C (limit 2 Mohm); 451 tt, 309 ss 0 C, 462 ff 0 C. The bench reads
-1 / Re(i(vout)) from a 1 Hz small-signal run. `sizing/design/bias_rout_check.sp` checks it at
ss 100 C against two dc points at 140 and 160 mV with tight tolerances (371.9 against 372.1 Mohm
with the first-cut XMD) and on a known answer (3 Mohm in parallel with a current source: 3.000).

## Cascode bias: tables and simulation

XMD is sized at ss_1p08V_0C from the tables so that Vsg(XMD) - Vsg(M2) = Vdsat1 + 50 mV, with
M2's length so that their thresholds track. The tables hold XMD at Vsd 0.6 V (it sits at 0.8 V)
and M2 at 0.3 V (0.14 to 0.45 V in use), and XMP's current grows with its larger Vsd, so the table
figure is off by -32 to +11 mV against simulation depending on corner (SIM_GAP in
size_bias.py, measured with bias_op.sp). XMD is sized so that table figure + gap >= 50 mV at
every corner; simulation then gives 52 to 79 mV. The gaps must be measured again when the
unit's sizes change.

## Decoupling and area

vbp: 20 pF MIM to avdd (115 x 115 um); vbc: 20 pF MIM to avdd (115 x 115 um); Miller capacitor
15 pF (100 x 100 um). The top plates are on the bias nets, the bottom plates on avdd (Miller:
bottom plate on the op-amp output). The vbp decoupling is part of the loop's load, so it is
sized with the output pole: more of it lowers the output pole (gm6 would have to grow with it).

## Open points

- Random offset of the op-amp (an estimate from the kit's mismatch coefficients, not a run):
  input pair WL 14.5 um2 (1.0 mV per device), loads WL 2.0 um2 (1.6 mV per device, times
  gm3/gm1 ~0.5): ~1.8 mV sigma at the input, 0.36% of full scale; the systematic 1.3 to 2.1 mV
  adds +0.3 to +0.4%. The fullscale_tt row has 2% of room.
- The tail and the second stage do not carry the table currents (narrow XM5; XM7 at a higher
  Vds than XMB): a mirror of equal fingers (m) would bring the crossover to the plan's 0.5 MHz.
- The benches print OSDI debug warnings "V(i1,c) voltage is greater than specified by vmax"
  from the rppd model during Newton iterations (the model's vmax default is 9.9e9 V, so only
  iteration voltages trip it); the operating points are normal and no error is reported.
- Mismatch: bias_op.sp at tt with the kit's mismatch models, seeds 1 to 4: fb - vref = +2.86,
  -0.41, -0.27, +1.54 mV; full scale 6.011, 5.982, 6.004, 6.030 mA; M1 margin 64 to 71 mV. Four
  seeds are no yield figure. The loop and start-up benches were not run with mismatch, nor were
  any of the benches run through the sign-off command (only through sizing/sim.py).
- If the unit's sizes change, dac_ref's replicas must follow (size.py --check says so) and the
  SIM_GAP figures must be measured again with bias_op.sp.
