# dac10_top: the 10-bit converter's top level and its first transient

Files: `spice/dac10_top.sp`, `spice/dac10_slice.sp` (dac_latch and dac10_switch of one slot),
`benches/harness10.inc` and `benches/convert10.sp` (the bench), `benches/stim/convert10.inc`
(written by benches/stimulus.py), `measure/post.py` convert10 (its figures), `sizing/convert10.toml`
(the configuration that runs it, outside CI), tests in `tests/test_dac10_top.py` and
`tests/test_convert10.py`. Every figure below is **schematic**: the blocks' netlists with the kit's
pre-layout junction areas and the estimated wire loads written in them; the array is
`spice/dac10_array.sp` (written by sizing/array_map.py --side 32), which carries no wiring at all.

## dac10_top

- Pins: dac_top's, plus d8, d9 (after d7) and test_idx5 (after test_idx4).
- Clock and reset: the clk pin drives one sg13g2_buf_2, as dac_top's (its gate charge returns to the
  board's clock through the package), which drives two sg13g2_buf_16 in parallel onto one clock net
  to the 36 latches and the decoder's 36 flip-flops. Load: 36 x 1.9 fF of latch clock gate, 36 x
  2.8 fF of sg13g2_dfrbpq_1 clock pin and about 600 um of wire (120 fF), about 300 fF. From the delay
  table at tt, one buf_16 at 300 fF takes 103 ps with a 66 ps fall; two at 150 fF each take 81 ps
  with a 39 ps fall (dac_top's one buf_16 at 200 fF: 89 ps, 48 ps). The buf_2 then drives two buf_16
  inputs, 96 ps against 76 ps into one (delay table), so pin to clock net is about 177 ps against
  179 ps with one buf_16: the sharper edge into the latches' clock gates is the reason for the pair. The clock
  net was not simulated at this load: the figures are the table's, lumped. rst_n: one sg13g2_buf_2
  (static), as dac_top's.
- Data pins: one dac_din each, d0..d9, as dac_top's; the test pins go straight to the decoder, as
  there.
- Decoder: the instance `Xdec` follows the port order of the 5 + 5 decoder's netlist
  (`.subckt dac10_decoder clk rst_n d0..d9 test_en test_idx0..5 seg0..seg30 bin0..bin4 dvdd dvss`),
  which both its kit-cell netlist (build/decoder/dac10_decoder.sp) and its d_cosim model
  (benches/dac10_decoder_cosim.inc) have; tests/test_dac10_top.py compares the instance with the
  d_cosim model's ports.
- Segments: 31 dac10_slice of 32 units, seg i on the i-th slot of `python3 sizing/order.py --side
  32` (cs4, cs7, cs8, cs9, cs5, ...); netlist/slots.py reads the order back from dac10_top.sp and
  tests/test_dac10_top.py holds it equal to sizing/order.py's (and sees two swapped segments).
- Bits 0..4: dac10_slice of 1, 2, 4, 8 and 16 units on cs32..cs36 (slot 15); the spare's
  dac10_switch on cs37 with its outp gate at dvdd (off) and its outn gate at dvss (on), as dac_top's.
- Latch drive: spice/dac10_slice.sp gives dac_latch its drive for each load (docs/design/latch.md,
  "The 10-bit's loads"): crossings of the six loads within 2.6 ps at tt, 6.2 ps at ss_1p08V_0C.
- dac10_array and dac10_bias (vbp and the op-amp's output one net, as dac_top's).
- Output wiring, ground tie and decoupling as dac_top's: 150 fF per output (estimate), drvss tied to
  avss through 10 ohm of rppd (the switch gates' ring of docs/notes/top-chip-ring.md: 1023
  quarter-unit gates are 256 of dac_top's, the same capacitance), and dac_decap. dac_decap serves
  because the charges it was sized for repeat: the array takes the same 6 mA from avdd, and a
  full-scale step moves 1023 x 7.2 fF of switch gate and 36 x 10 fF of latch wire, 7.7 pF from drvdd,
  against dac_top's 255 x 29.4 fF + 19 x 10 fF, also 7.7 pF (the table's gate with the x 1.5
  allowance of sizing/size_latch.py). What differs is dvdd: about twice the clock charge (36 latches
  and 36 decoder flip-flops against 19 and 19) on the same 15 pF of MIM and the core grid's 2 nF;
  no run here measured its droop.

## convert10 (benches/convert10.sp)

The 10-bit converter on the 8-bit's board (benches/board.inc: the same supplies through the package,
the core grid's decoupling, vref through 1 kohm, data and reset buffers, 25 ohm loads through
ammeters; benches/harness10.inc adds the d8 and d9 buffers, the clock and the test pins), the decoder
as d_cosim of its RTL (benches/dac10_decoder_cosim.inc, build/decoder/dac10_decoder.vvp), every latch
as transistors. The integration, tolerances and steps are convert.sp's (gear, KLU, reltol 2e-3,
chgtol 1e-15, 500 ps maximum step). Codes (after three of 0): 0, 1023, 1, 31, 32, 511, 512, 1022,
0, 1023, each read 4.9 ns after its launching edge; 72.5 ns. Figures (measure/post.py convert10):
error_lsb from the endpoint line through the mean readings of 0 and 1023, in that line's LSB, as
convert's; each code's level against that line (inl_CODE_lsb) and against the ideal, code x 6 mA /
1023 per side from code 0's level (ideal_CODE_lsb, in LSB10 = 5.865 uA); the DNL of each step
between two adjacent codes read (0 -> 1, 31 -> 32, 511 -> 512, 1022 -> 1023), in both LSBs.

Run of 2026-12-25: `nice -n 19 signoff sim sizing/convert10.toml convert10 --corner tt_1p20V_27C -j 1
--samples 0 --out build/convert10/tt`, one ngspice thread, beside one other ngspice run of this
tree and other work on the machine.

| code | endpoint line (LSB10) | against the ideal (LSB10) |
|---|---|---|
| 0 (first / second read) | -0.044 / +0.044 (the mean is the line) | 0 (the reference) |
| 1 | +0.015 | +0.015 |
| 31 | -0.026 | -0.019 |
| 32 | -0.029 | -0.022 |
| 511 | +0.009 | +0.114 |
| 512 | +0.009 | +0.115 |
| 1022 | +0.018 | +0.229 |
| 1023 (mean of two) | 0 | +0.211 |

| figure | value |
|---|---|
| error_lsb (worst reading against the endpoint line) | 0.0440 LSB10 (limit of the convert10 rows: 0.5) |
| drift_lsb (0 and 1023, start against end) | 0.0879 LSB10 |
| DNL 0 -> 1, 31 -> 32, 511 -> 512, 1022 -> 1023 | +0.015, -0.003, +0.0002, -0.018 LSB10 (ideal LSB: +0.015, -0.003, +0.0005, -0.018) |
| worst INL at these codes, endpoint line / ideal | 0.029 / 0.229 LSB10 |
| fullscale_ma (outp at 1023) | 6.0012 mA |
| endpoint LSB | 5.8663 uA a side (ideal 5.8651) |
| first measured launching edge | 22.525 ns |

- The worst reading is set by the drift: the second read of code 0, 4.9 ns after the step from 1022,
  sits 1.03 uA (0.088 LSB10) of differential current above the first, and the array's total
  current (outp + outn) is 6.0065 mA there against 6.0077 mA at the first read: a tail of the
  near-full-scale step. The 8-bit's convert in the same minutes (below) drifts by 0.023 LSB8,
  1.08 uA: the same tail in current, four times as many of the 10-bit's LSBs. It is 18% of the
  settle10 band (0.5 LSB10), 4.9 ns after the step, at typical; the other corners were not run.
- Against the ideal, the levels carry the full-scale error (+2.5 uA over 12 mA differential,
  +0.21 LSB10 at 1023); the endpoint line takes it out.
- This is a check of the assembled converter at one corner without mismatch, not of the DNL rows:
  the unit's sigma (about 1%) is not in the run.
- The run with the first cut of the latch drive (the table's load, every pre-driver 1 at 0.13 um;
  build/convert10/try1) gave the same readings within 0.4 uA (error_lsb 0.0347, drift 0.069).

### Cost (design review T1)

| run | simulated | processor time | per simulated ns | time points | per point |
|---|---|---|---|---|---|
| convert10, tt (above) | 72.5 ns | 552.8 s | 7.62 s | 3,855 (53 a ns) | 143 ms |
| convert (8-bit), tt, schematic array, kit-cell decoder, in the same minutes | 142.5 ns | 327.9 s | 2.30 s | 3,593 (25 a ns) | 91 ms |

Both with `/usr/bin/time` around `nice -n 19 signoff sim ... -j 1 --samples 0` (user time; wall time
equal within 0.1%), the 8-bit's as `signoff sim signoff/dac.toml convert --corner tt_1p20V_27C
--schematic`; both include one operating point. The 10-bit costs 3.3 x the 8-bit per simulated ns
on these sequences, over the plan's 2.5 x: 1.57 x per time point (the device count: 2,048 array,
74 switch and 36 x 59 latch devices against 512, 40 and 19 x 59, the 10-bit's decoder as d_cosim,
the 8-bit's as kit cells) and 2.1 x the time points per ns. The points double in every clock cycle,
not after the large steps alone (counted from the two runs' waveforms, launching edge to launching
edge): 171 to 176 in a cycle that holds code 0 (the clock alone) against 84, 271 to 329 in a cycle
with a code change, full-scale or 31 -> 32, against 113 to 144. Which part sets the step was not
found. At this rate 400 ns of the 10-bit's transient take about 51 minutes of one core.

## Not done

- Any corner but tt; mismatch; the step, glitch and power benches of the 10-bit; the kit-cell
  decoder in this bench (d_cosim only); the clock net simulated at its load; dvdd's droop.
- signoff/dac10.toml and the 10-bit's rows: sizing/convert10.toml's one row is the project's own.
- What sets the 10-bit's time step (the cost figure above is measured, not explained).
