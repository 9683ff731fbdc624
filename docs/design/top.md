# Top level and benches: dac_top, the harness, the measurements

Files: `spice/dac_top.sp`, `sizing/order.py` (switching order), `benches/harness.inc` and the
decks in benches/, `benches/stimulus.py` (code sequences), `measure/` (figures), tests in
`tests/test_measure.py` and `tests/test_generated.py`. Figures below are schematic (kit
pre-layout junction areas, estimated wire loads), from `signoff sim` runs named beside them.

## dac_top

- The decoder (kit cells, `build/decoder/dac_decoder.sp`) registers d on clk rising; 19
  dac_latch launch its outputs on clk falling: 15 segments of weight 16 and 4 binary bits of
  weight 1, 2, 4, 8 (the latch's driver and the switch scale with the parameter wt).
- One sg13g2_buf_16 drives one clock net to the 19 latches and the decoder's 19 flip-flops
  (~175 fF with wire; 89 ps at 200 fF in the delay table at tt). rst_n is buffered by one
  sg13g2_buf_2.
- Switching order: sizing/order.py searches all orders of the 15 thermometer slots (2^15
  subsets) for the one whose running sum of quadratic (centre-to-edge) errors stays nearest its
  straight line; worst residue 17.2 (rows^2 units) against 60.8 in plain slot order. The order
  (seg0 first): slots 2, 3, 4, 1, 5, 12, 13, 6, 0, 8, 11, 14, 9, 15, 10. tests/test_generated.py
  checks that dac_top wires exactly this order.
- The spare unit (cs20) has its switch gates tied to dvdd (outp side off) and dvss (outn side
  on): it steers to outn for good.
- Decoupling: 15 pF of MIM on dvdd, 7.4 pF on avdd, beside dac_bias's 20 pF on vbp and on vbc.

## Harness (benches/harness.inc)

avdd and dvdd through 0.5 ohm + 1 nH each with 2 nF + 0.2 ohm at the pins; avss and dvss on the
ground grid (docs/notes/bench-ground-bounce.md); clk from 50 ohm with 50 ps edges; d and rst_n
through kit sg13g2_buf_2 on the system's own logic supply, changing at clk falling; vref 0.5 V
through 1 kohm; outputs through 0 V ammeters into 25 ohm (the step bench adds 2 pF per side).
rst_n is low through the operating point and released at 1.25 ns; three codes of 0 come first, so
no measured code launches within 20 ns of the release.

## Timing and figures (measure/post.py)

- Launching edge: each falling 50% crossing of the clk macro pin; code j of a sequence is put on
  d at source falling edge j and launches at pin falling edge j + 1; edges must be evenly spaced
  (a lost edge fails the measurement). Codes are read 4.9 ns after their launching edge.
- convert: error_lsb is the worst distance from the line through the readings of 0 and 255 (each
  read at the start and the end; the line runs through their means), in that line's LSB;
  fullscale_ma is outp's current at 255; drift_lsb the larger spread of the repeated 0 and 255.
- ramp: DNL and INL of one reading of every code, endpoint line.
- step: 0 -> 255 -> 0, each held 100 ns; both final levels are DC levels from the operating
  point (docs/notes/bench-step-final-level.md); settle_ns is the worse direction; droop_mv the
  dvdd pin's lowest point within 10 ns of either step below its level before it.
- glitch: the ideal step sits at the converter's own output delay, timed on 128 -> 129 (bit 0
  alone, no carry) as the first crossing of the midpoint between the settled levels; the area
  of the difference is integrated over each two-cycle hold of 127 -> 128 and 128 -> 127, in units
  of the measured 128 -> 129 step; area_lsb_ns is the worse magnitude. cs_lift_mv is the largest
  rise of any slot's cs node above its level before a carry transition.
- power: the mean of v x i of the avdd, dvdd and vref sources over the 200 ns of seeded
  pseudo-random codes (ngspice meas in the deck).
