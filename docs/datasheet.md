# pyrite-steer: datasheet

Engineering notes on the 8-bit, 200 MS/s current-steering DAC hard macro for IHP SG13G2
(sg13_lv devices only), the analog display output of a graphics processor. Figures name the run
that made them and say whether they come from the schematic, the extracted layout or the model.

## The design

The converter steers 255 equal PMOS unit currents (23.5 uA each at typical) between two outputs,
outp and outn, each loaded by 25 ohm to the board ground: 6 mA full scale per side, 1 LSB =
23.5 uA (0.59 mV per side). The four MSBs are unary, 15 segments of 16 units; the four LSBs are
binary (1, 2, 4 and 8 units); a spare unit steers to outn for good. The 16 x 16 array sits in a
ring of dummies, so that every unit, the LSB units included, has the same neighbours; each of
the 20 slots takes the left half of one row and the right half of its mirror row, which cancels
linear gradients, and the segments switch in an order that cancels the quadratic one
(sizing/order.py; after "A Module Generator for High Speed CMOS Current Output Digital/Analog
Converters", section III, DAC Architecture). A two-stage Miller op-amp sets the full scale from
vref across an rppd resistor; a high-swing cascode bias holds the cascodes.

```
 d[7:0] test_en test_idx[4:0] rst_n               clk
        |                                          |
  dac_din (one minimum gate per data pin)         sg13g2_buf_2 -> sg13g2_buf_16
        v                                          |
  dac_decoder: thermometer decoder and test mode, registered on clk rising (kit cells)
        | seg[14:0] bin[3:0]
  19 x dac_latch: TSPC flip-flop on dvdd, launches on clk falling; output stage on drvdd/drvss
        | gp/gn
  20 x dac_switch -> cs1..cs20 -> dac_array (16 x 16 units, dummy ring, vbp/vbc tapped mid-row)
        ^ vbp, vbc
  dac_bias: dac_opamp + dac_ref (rppd Rset, 8 unit replicas) + dac_casbias
                                                           outp, outn -> 25 ohm per side
```

| pin | direction | function |
|---|---|---|
| avdd, avss | supply | array, bias chain (1.2 V, 1.08 to 1.32 V) |
| dvdd, dvss | supply | clock buffers, data receivers, decoder, latch flip-flops |
| drvdd, drvss | supply | the switch drivers' output stages, at dvdd's level |
| vref | in | full-scale reference, 0.5 V |
| clk | in | 200 MHz; the launching edge is clk falling at the pin |
| rst_n | in | asynchronous, active low: every group to outn |
| d0 .. d7 | in | the code, sampled at clk rising |
| test_en, test_idx0 .. test_idx4 | in | production test mode |
| outp, outn | out | complementary current outputs, taken differentially (outp - outn); outn is the dump |

## Electrical characteristics

Every locked row of the specification with its limit and its figure at each corner. The
whole-converter and bias rows simulate every block as transistors, the 19 latches and their
drivers included, with the array as extracted from its layout (capacitance only); the decoder is
kit cells, except in the ramp (dnl and agreement), where it is its own RTL under d_cosim, a
logic simulation of the same SystemVerilog (docs/notes/sim-cost-step.md). Every bench takes its
supplies as the integration requirements below give them. dnl, settle and glitch are figures of
the differential output outp - outn, in its LSB of 1.18 mV.

<!-- CHARACTERISTICS: written by docs/datasheet.py -->
| row | limit | tt_1p20V_27C | ss_1p08V_100C | ss_1p08V_0C | ff_1p32V_0C | from |
|---|---|---|---|---|---|---|
| convert_tt | <= 0.5 LSB | 0.01341 | - | - | - | schematic, extracted array |
| convert | <= 0.5 LSB | 0.01341 | 0.01872 | 0.01549 | 0.01403 | schematic, extracted array |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6 | - | - | - | schematic, extracted array |
| fullscale | >= 5.1 and <= 6.9 mA | 6 | 5.381 | 5.479 | 6.691 | schematic, extracted array |
| dnl | <= 0.5 LSB | 0.06376 | 0.05963 | 0.06924 | 0.06591 | schematic, extracted array |
| inl_model | <= 0.75 LSB | 0.1789 | 0.1664 | 0.1906 | 0.1816 | model (schematic block decks) |
| agreement | <= 0.15 LSB | 0.005303 | 0.004286 | 0.006628 | 0.007047 | schematic, extracted array |
| sfdr | >= 50 dBc | 62.71 | 62.47 | 62.18 | 62.59 | model (schematic block decks) |
| settle | <= 3 ns | 1.993 | 2.432 | 2.114 | 2.044 | schematic, extracted array |
| glitch | <= 2.5 LSB*ns | 0.4967 | 0.664 | 0.6514 | 0.4223 | schematic, extracted array |
| rout | >= 2 MOhm | - | 403.5 | - | - | schematic |
| phase_margin | >= 55 deg | 78.71 | 79.85 | 78.54 | 77.71 | schematic, extracted array |
| startup | <= 10 us | 3 | 4.364 | 3.89 | 2.603 | schematic, extracted array |
| power | <= 20 mW | 9.811 | - | - | - | schematic, extracted array |
| logic_bench | <= 0 failures | 0 | - | - | - | RTL in Icarus |
| logic_reset | <= 0 outputs | 0 | - | - | - | RTL in Icarus |
| flow_setup | >= 0 ns | 0.4988 | - | - | - | routed decoder (OpenROAD flow) |
| flow_hold | >= 0 ns | 2.46 | - | - | - | routed decoder (OpenROAD flow) |
| flow_route | <= 0 violations | 0 | - | - | - | routed decoder (OpenROAD flow) |

Run: bash .ci/run on a clean clone of 7228898, 2026-12-25 (README.md). Each cell is the worst figure at that corner over its mismatch samples; '-' where the row is not set at that corner or has no figure yet.
<!-- /CHARACTERISTICS -->

Further figures of the same run (step bench, schematic with the extracted array): held-code
clock feedthrough 0.066 / 0.049 / 0.052 / 0.085 LSB at tt / ss 100 C / ss 0 C / ff 0 C; the
data pins' kick on a held code 0.146 / 0.096 / 0.104 / 0.220 LSB; droop across each supply pair
at its pins after a full-scale step, dvdd 14.4 / 9.3 / 9.4 / 21.8 mV, avdd 57.0 / 54.4 / 57.8 /
54.8 mV, drvdd 76.2 / 45.0 / 43.3 / 125.7 mV (signoff/pending `supply-droop`); the ground pins
move up to 0.51 V from the board ground for under one cycle after a full-scale step
(441 / 254 / 282 / 510 mV; signoff/pending `ground-step`). From the ramp bench's test-mode
readings at its eight runs: the model's INL from them against the ramp's INL within 0.004 to
0.007 LSB (the agreement row), and the production test's INL of outp beside the ramp's own. Full
scale with mismatch, 30 seeds (make mismatch, extracted array, docs/design/mismatch.md): tt mean
5.992 mA, 3 sigma 5.921 to 6.063 mA; ss 0 C 5.471 mA. Untrimmed, the full scale follows the rppd
sheet resistance across corners (5.38 to 6.69 mA in the same run: 6.000 / 5.381 / 5.479 /
6.691 mA).

## Integration requirements

- **Supplies.** Three pairs, avdd/avss, dvdd/dvss and drvdd/drvss, each 1.08 to 1.32 V;
  drvdd sits at dvdd's level. What the benches model (benches/supplies.inc), and so what the
  figures above assume:
  - every supply pin and every ground pin reaches the board through a package inside the window
    0 to 0.5 ohm and 0.5 to 1 nH a pin (the benches: 0.5 ohm + 1 nH). At the window's four
    corners the full-scale step settles in 1.87 to 2.57 ns (outp - outn; outp alone, against its
    own 0.59 mV LSB, fails the 3 ns with a package of no resistance, 0 ohm with 0.5 or 1 nH a
    pin) and the glitch stays within 0.40 to 0.67 LSB*ns at tt, ss 1.08 V 100 C and ff 1.32 V
    0 C; with 2 nH a pin it settles in 3.89 ns at tt, over the 3 ns limit (make supply-sweep,
    2026-12-24, schematic with the extracted array, docs/design/supply_sweep.md);
  - dvdd/dvss is the SoC's core grid and needs 2 nF with at most 0.2 ohm of its on-die
    decoupling across it beside the macro (1 nF and 0.5 nF moved only dvdd's droop with the
    first cut's decoupling: docs/design/supply_sweep.md's history);
  - avdd/avss and drvdd/drvss need nothing beyond the package: the macro carries their
    decoupling and its damping (spice/dac_decap.sp: 369 pF and 1.48 nF of PMOS capacitor of
    1 um channels, behind 2.5 and 1.25 ohm of rppd, with 7.4 and 29.6 pF of MIM; and 15 pF of
    MIM on dvdd), so that no package inside the window leaves a supply under-damped. The MOS
    capacitors take 1,500 tiles of 14.72 x 10.62 um (the kit PCell's outline with its nwell),
    0.234 mm2 before their nwell ties, with the 35,000 um2 of MIM above them (not drawn yet;
    docs/design/supplies.md), and leak 12.4 uA at tt (sizing/design/decap_cap.sp).
  Any pair may rise first or last: the start-up bench runs drvdd before and after dvdd and avdd
  after both, with the whole macro, and settles within 1% of the operating point's current in
  each (the startup row). Hold rst_n low until every pair is up: the start-up row is run so,
  and releasing it earlier was not simulated.
- **vref.** 0.5 V, from a source of about 1 kohm (the benches' source); the full scale follows
  vref in proportion.
- **Clock.** 200 MHz, driven through 50 ohm with 50 ps edges in the benches; the clk pin is one
  sg13g2_buf_2 input. d is sampled at clk rising and reaches the output after the next clk
  falling edge (the launching edge); change d at clk falling.
- **Pin timing.** Change d, test_en and test_idx at clk falling; the decoder takes them at the
  next clk rising, half a period later. Each must be stable from its setup time before clk
  rising until its hold time after it:

  | pins | setup before clk rising | hold after clk rising | latest change after clk falling |
  |---|---|---|---|
  | d0 .. d7 | 1.001 ns | 0.040 ns | 1.499 ns |
  | test_en | 0.929 ns | -0.048 ns | 1.571 ns |
  | test_idx0 .. test_idx4 | 0.844 ns | -0.017 ns | 1.656 ns |

  From the flow bench's run of 2026-12-25 (`python3 flow/orfs_decoder.py --out build/flow`: the
  decoder through the kit's stock OpenROAD flow, routed, OpenSTA with the extracted SPEF at the
  slow, 1.08 V 125 C, and fast, 1.32 V -40 C, Liberty with a 5% derate; the worse corner of
  each figure) and its constraints (flow/orfs/constraint.sdc): the inputs change 0 to 1.0 ns
  after clk falling, so that setup = 2.5 ns - 1.0 ns - the group's worst setup slack (d 0.499
  ns, test_en 0.571, test_idx 0.656, all at slow) and hold = 2.5 ns + 0 ns - its worst hold
  slack (d 2.460 ns at slow, test_en 2.548 and test_idx 2.517 at fast). Any change inside the
  last column's time after clk falling, as early as the falling edge itself, meets both. The
  outputs are timed against clk falling with the latch's setup time, 0.221 ns, and hold time,
  0.166 ns (sizing/design/latch_setup.sp, schematic latch at ss 1.08 V 0 C and 100 C,
  docs/design/latch.md); their worst slacks are 1.542 ns (setup, slow) and 2.607 ns (hold,
  fast). The figures are at the decoder's ports of the flow's own routed decoder: the macro's
  clock buffers (sg13g2_buf_2, sg13g2_buf_16) and data receivers (dac_din) lie outside it, so
  at the macro's pins the clock buffers' delay takes from the setup and adds to the hold, and
  the receiver's delay on d does the opposite; neither was timed here. rst_n is timed from clk
  falling too (recovery and removal at the decoder's registers) and is not in the table.
- **Reset.** rst_n low steers every group to outn; release it between clock edges. The
  decoder's outputs are known from the first reset edge, whatever its inputs (the reset test,
  tb/dac_decoder_reset_tb.sv).
- **Test mode.** test_en high with test_idx 0 .. 14 steers segment 0 .. 14 to outp, 15 .. 18
  binary bit 0 .. 3, 19 .. 31 nothing; every other group and the spare go to outn. Change the
  index at clk falling, like d; read with the clock running, and hold a reading several
  cycles after a full-scale change: 4.9 ns after a step to code 255, outp still sits 0.3 LSB
  high (docs/notes/test-reading-tail.md); the benches hold codes 255 and 0 four cycles.
  The production test (prodtest/) takes the 19 readings, code 0 and code 255, corrects each
  reading to its code's output voltage with the unit's Rout and gives INL and DNL of outp.
- **Minimum clock.** The latches' flip-flops are TSPC with keepers on their outputs
  (spice/dac_latch.sp), so they hold with the clock slow or stopped. At ff, 1.32 V, 100 C (the
  fastest leakage) and at ss, 1.08 V, 0 C (where a keeper fights hardest), every test-mode
  reading stays within 0.0012 LSB of its 200 MHz value with the clock stopped high or low for
  20 us, and at ff 1.32 V 100 C with the clock slowed to a 6 us period (0.167 MHz, 50% duty);
  the readings after a stop equal those of the running clock from the first launching edge
  (make min-clock, 2026-12-24, schematic latches with the extracted array,
  docs/design/min_clock.md). 20 us and 6 us are the longest the runs tried, not limits found.
  The other locked corners, other duty cycles and longer stops were not run.

## Start-up, vref absent or late

Start-up bench (benches/startup.sp: the whole macro, spice/dac_top.sp with its kit-cell decoder,
every pair from 0 in 1 us through the package, every node at 0, rst_n low until 1 us after the
last pair, the clock stopped and the data pins low; schematic blocks with the extracted array; the
CI run named in the table above; docs/design/bias.md): the array current (outp + outn) enters and
stays within 1% of the same circuit's operating point, judged over runs of 13 us that must end
3 us inside the band, in 2.24 / 3.42 / 3.00 / 2.07 us at tt / ss 100 C / ss 0 C / ff 0 C with
drvdd rising before dvdd, 1.91 / 3.41 / 3.00 / 1.54 us with drvdd after dvdd, and
3.00 / 4.36 / 3.89 / 2.60 us with avdd rising after both, the slowest order at every corner; in
2.73 / 4.28 / 3.17 / 2.06 us counted from vref's start when vref comes 5 us late (avdd last).
The 3.00 us figures are the reset release: the rst_n edge kicks the current out of the band for
tens of picoseconds (at ss 0 C to -1.42% for 22 ps; the loop itself was in the band from
2.93 us; docs/notes/startup-band-at-end.md). The row depends on rst_n staying low through
power-up. With vref absent the loop does not turn the array off at once: 5 us after the
supplies (avdd last) it still carries 2.15 / 1.96 / 2.40 / 2.06 mA (outp + outn, every group on
outn in reset), falling by 0.17 to 0.33 mA a microsecond, towards the operating point with vref
at 0, 0.057 / 0.051 / 0.085 / 0.077 mA.

## Output noise (estimate)

An estimate from `.noise`, not a measurement of the clocked converter: ngspice has no periodic
noise analysis and its devices are silent in transient. sizing/design/output_noise.sp holds the
bias chain, the schematic array and the 20 switches at code 255 with 25 ohm per side, ideal
supplies and no clock, and reads the differential output noise (`python3 sizing/sim.py
sizing/design/output_noise.sp --corner NAME`, 2026-12-23):

| corner | density at 1 MHz | density at 10 MHz | integrated, 1 kHz to 100 MHz |
|---|---|---|---|
| tt_1p20V_27C | 25.1 nV/rtHz | 3.52 nV/rtHz | 43.6 uV rms, 0.037 LSB rms |
| ss_1p08V_100C | 21.3 nV/rtHz | 2.68 nV/rtHz | 39.9 uV rms, 0.034 LSB rms |

One LSB here is the nominal differential step, 2 x 25 ohm x 6 mA / 255 = 1.18 mV. The density
falls with frequency: the bias chain's noise, common to every unit, dominates below the loop's
bandwidth. The switches' and latches' clocked noise and the supplies' noise are not in it.

## Area

The drawn array with its dummy ring: 36,997 um2 (dac_array.area_um2, signoff run
signoff/dac_array.toml in the CI run named in the table above). The rest of the macro is not drawn; area is
reported only. The macro's own decoupling (spice/dac_decap.sp, not drawn) needs about 0.092 mm2:
92,100 um2 of PMOS capacitor with 35,000 um2 of MIM above it (docs/design/supplies.md).

## Curves

From the CI run's waveforms (docs/datasheet.py):

![DNL and INL against code, typical](datasheet/dnl_inl_tt.png)

![Full-scale step at each corner](datasheet/step_corners.png)

![127 to 128 at each corner](datasheet/glitch_127_128.png)

![The model's spectrum at 10 MHz](datasheet/spectrum_model.png)

![The drawn array](dac_array.png)

The spectrum is the model's (model/converter.py, docs/design/model.md) for the array whose SFDR
is the median of 201 drawn arrays, with the block figures of the model bench's typical run
(sample 1) in the CI run named above: a full-scale 10.01 MHz sine at 200 MS/s, held samples plus
each transition's glitch.
