# Top level and benches: dac_top, the harness, the measurements

Files: `spice/dac_top.sp`, `sizing/order.py` (switching order), `benches/harness.inc` and the
decks in benches/, `benches/stimulus.py` (code sequences), `measure/` (figures), tests in
`tests/test_measure.py` and `tests/test_generated.py`. Figures below are schematic (kit
pre-layout junction areas, estimated wire loads), from `signoff sim` runs named beside them.

## dac_top

- The decoder (kit cells, `build/decoder/dac_decoder.sp`) registers d on clk rising; 19
  dac_latch launch its outputs on clk falling: 15 segments of weight 16 and 4 binary bits of
  weight 1, 2, 4, 8 (the latch's driver and the switch scale with the parameter wt). Each latch
  and its switch are one dac_slice (spice/dac_slice.sp), in every bench, the ramp included (its
  flip-flops were XSPICE logic there until design review G3: docs/notes/sim-cost-step.md).
- The clk pin drives one sg13g2_buf_2 (1.6 um of gate), which drives one sg13g2_buf_16 onto one
  clock net to the 19 latches and the decoder's 19 flip-flops (~175 fF with wire; 89 ps at
  200 fF in the delay table at tt). Each data pin drives one dac_din (spice/dac_din.sp: a
  minimum inverter, 0.45 um of gate, then a sg13g2_inv_1) before the decoder; with a
  sg13g2_buf_1 (1.39 um) the eight pins changing together kicked a held code by 0.71 LSB at
  ff 0 C, with dac_din by 0.22 LSB. rst_n is buffered by one sg13g2_buf_2. The small input cells keep the pins' charge
  small: it returns through the package to the board, which moves the whole macro against the
  loads' ground (docs/notes/top-pin-charge.md).
- Switching order: sizing/order.py searches all orders of the 15 thermometer slots for the one
  whose running sum of quadratic (centre-to-edge) errors stays nearest its straight line, exactly,
  over the counts of switched slots at each distance from the centre (2 x 3^7 states; the same
  order as the earlier search over the 2^15 subsets, tests/test_order.py); worst residue 17.2
  (rows^2 units) against 60.8 in plain slot order. The order
  (seg0 first): slots 2, 3, 4, 1, 5, 12, 13, 6, 0, 8, 11, 14, 9, 15, 10. tests/test_generated.py
  checks that dac_top wires exactly this order.
- The spare unit (cs20) has its switch gates tied to dvdd (outp side off) and dvss (outn side
  on): it steers to outn for good (one unit: the clock's dip on dvdd moves it by far less than
  0.01 LSB).
- Supply pairs: avdd/avss (array, bias), dvdd/dvss (clock buffers, decoder, the latches'
  flip-flops and pre-drivers) and drvdd/drvss (the latches' output stages, i.e. the switch gates;
  design review D3, D8), each with its own pins; drvdd's level is dvdd's at every corner. drvss
  is tied to avss by a 10 ohm rppd (XRgt), as the substrate would tie them: without it the switch
  gates' capacitance to cs and avdd and the two packages' inductance rang at ~2 GHz after every
  full-scale step (docs/notes/top-chip-ring.md). drvss has no tie to dvss.
- Decoupling: spice/dac_decap.sp (docs/design/supplies.md): dvdd 15 pF of MIM; avdd 7.4 pF of
  MIM and 369 pF of PMOS (1 um channels) through 2.5 ohm; drvdd 29.6 pF of MIM and 1.48 nF of
  PMOS through 1.25 ohm; beside dac_bias's 20 pF on vbp and on vbc.

## Harness (benches/harness.inc)

benches/harness.inc is benches/board.inc (supplies, reference, data and reset buffers, loads) with
the 200 MHz clock and the macro, test pins low; the minimum-clock benches put their own clock and
test pins on the same board (benches/min_clock.inc, docs/design/min_clock.md). The start-up bench
(benches/startup.sp) instances the same dac_top with the kit-cell decoder on a board of its own:
the pairs ramp from 0 through the same supply_pair and grid_decap in three orders, rst_n is low
from a 50 ohm source until 1 us after the last pair, the clock is stopped low at its 50 ohm
source and the data and test pins are held low (docs/design/bias.md).

Every supply pair (avdd/avss, dvdd/dvss, drvdd/drvss) through the package (benches/supplies.inc,
also used by the rout, loop, startup and array benches and the model's block decks): supply and
ground each through 0.5 ohm + 1 nH; across dvdd/dvss alone 2 nF + 0.2 ohm at the pins, the SoC's
core grid; avdd and drvdd have the macro's own decoupling alone (design review D2, D7, G1;
docs/design/supplies.md). The datasheet states this as the integration requirement. The loads, clock, data and vref return to the board ground (node 0).
clk from 50 ohm with 50 ps edges; d and rst_n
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
  point (docs/notes/bench-step-final-level.md); settle_ns is the worse direction. Droop is read
  across each pair at its pins: droop_mv (dvdd - dvss), avdd_droop_mv, drv_droop_mv (drvdd -
  drvss), each the lowest point within 10 ns of either step below the level before it;
  ground_mv is the largest distance of avss, dvss or drvss from the board ground in those
  windows. feedthrough_lsb is the held-code feedthrough: in every clock cycle (launching edge to
  launching edge) whose code equals the four before it, the largest distance of the differential
  output from that cycle's mean, in LSB; the worse of the holds of 255 and 0
  (feedthrough_255_lsb, feedthrough_0_lsb).
- glitch: the ideal step sits at the converter's own output delay, timed on 128 -> 129 (bit 0
  alone, no carry) as the first crossing of the midpoint between the settled levels; the area
  of the difference is integrated over each two-cycle hold of 127 -> 128 and 128 -> 127, in units
  of the measured 128 -> 129 step; area_lsb_ns is the worse magnitude. cs_lift_mv is the largest
  rise of any slot's cs node above its level before a carry transition.
- power: the mean of v x i of the avdd, dvdd and vref sources over the 200 ns of seeded
  pseudo-random codes (ngspice meas in the deck).

## Supplies, held-code feedthrough and settling (schematic, earlier supply model)

The runs of this section had 2 nF + 0.2 ohm of ideal decoupling across every pair at the pins
and the MIM-only decoupling; with the present supply model and dac_decap.sp see
docs/design/supplies.md, docs/design/supply_sweep.md and the CI run in README.md.

`signoff sim signoff/dac.toml step --corner C -j 1 --samples 0 --out build/supplies/step_C`, one
corner at a time, with the supply model above, the drivers' pair and the input cells; schematic
(kit pre-layout junction areas, estimated wire loads). At ff 0 C (run build/supplies/step_ff3) the
post stops at the settle figure, so the other figures of that row were read from its step.dat
with the same functions of measure/post.py (feedthrough, data_kick, the droop and ground loops of
step), and the down step's settling alone with settle_time. tt's feedthrough and data kick were
re-read (`python3 -m measure.post step --dir
build/supplies/step_tt/spec/step/tt_1p20V_27C`) after that split.

| corner | settle_ns | feedthrough_lsb | data_kick_lsb | droop_mv (dvdd) | avdd_droop_mv | drv_droop_mv | ground_mv |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 2.38 | 0.065 | 0.497 | 15.7 | 5.42 | 21.4 | 467 |
| ss_1p08V_100C | 2.19 | 0.050 | 0.334 | 10.1 | 5.81 | 10.6 | 278 |
| ss_1p08V_0C | 2.23 | 0.054 | 0.377 | 10.2 | 6.21 | 10.1 | 302 |
| ff_1p32V_0C | no figure: the data kick, 1.43 x the 0.5 LSB band, falls inside the up step's window (down step alone: 2.14) | 0.089 | 0.715 | 23.4 | 6.70 | 39.0 | 464 |

- Held-code feedthrough (aim 0.25 LSB, design review D3): met at every corner, 0.050 to 0.089 LSB
  (0.55 LSB at ff 0 C with the switch gates on dvdd and the grounds on node 0).
- data_kick_lsb: the held output's excursion in the cycle in which the next code's data reach
  the pins (all 8 bits change at 255 -> 0); the settle window of the up step runs to the down
  step's launch and so includes it. At ff 0 C it exceeds the band and the settle row stays open
  (signoff/pending); docs/notes/top-pin-charge.md.
- ground_mv: a full-scale step moves the ground pins up to 0.47 V from the board ground (tt,
  drvss) for less than one cycle: at tt the next cycle's grounds stay within 1 mV, and the outputs
  settle inside 2.4 ns. The 0.4 V ringing of docs/notes/bench-ground-bounce.md did not come back
  as ringing, but the excursion is as large; it stays open (signoff/pending: ground-step).
- Droop across each pair is over the plan's 20 mV on drvdd at tt (21.4 mV) and at ff (39.0 mV), and over 5 mV on avdd at every corner (signoff/pending: supply-droop). At these edge
  rates the pin decoupling's 0.2 ohm sets it, not the on-macro MIM: the switch gates draw
  ~14 pC in ~100 ps.

Glitch with the same supply model (`signoff sim signoff/dac.toml glitch --corner C -j 1 --samples 0
--out build/supplies/glitch_C`, schematic): area_lsb_ns 0.491 (tt), 0.658 (ss_1p08V_100C), 0.655
(ss_1p08V_0C), 0.410 (ff_1p32V_0C), limit 2.5; cs_lift_mv 20.7, 19.7, 19.6, 24.8.

## Power-up order (design time)

`python3 sizing/sim.py sizing/design/latch_powerup.sp --corner tt_1p20V_27C` (schematic): two latch
slices (weights 1 and 16, each with its dac_switch and its dac_unit copies, dac_bias from vref),
every pair through benches/supplies.inc, the clock running and rst_n low until 1 us. Order 1:
avdd and drvdd ramp in 0 to 200 ns, dvdd in 400 to 600 ns; order 2: dvdd before drvdd.

| | order 1 (drvdd first) | order 2 (dvdd first) |
|---|---|---|
| one pair up, other down (300 to 390 ns): dvdd / drvdd current | -0.14 uA / 2.7 uA | 22.5 uA (clock) / 0.25 nA |
| gp16, gn16 then | 1.200, 1.200 V (every switch off) | 0.059 V, 0.000 V (both switches on) |
| both up, rst_n low (990 ns): gp, gn (weights 1 and 16) | 1.200, 0.000 V | 1.200, 0.000 V |
| after release, d low (1.0 to 1.5 us): gp lowest, gn highest | 1.192, 0.0078 V | 1.192, 0.0077 V |
| after release: outp / outn current | 0.0 / 0.397 mA | 0.0 / 0.397 mA |
| largest supply current | 13.4 mA dvdd, 13.2 mA drvdd | 13.4 mA, 13.2 mA |

- Both orders come out of reset with every group on outn and stay there after the release.
- The largest currents are the pin decoupling charging (2 nF x 1.2 V in 200 ns = 12 mA) and
  come at the ramps; with one pair up and the other down no current flows between them beyond
  leakage (2.7 uA from drvdd with dvdd down).
- drvdd up and dvdd down (design review D8): the pre-drivers sit at 0, every output stage drives
  high and every switch is off; cs rose to 1.085 V (avdd 1.2 V) and the array's current stopped
  there (no path to the outputs), which harms nothing: no device sees more than the supply.
  dvdd up and drvdd down: the gates stay near 0 and both switches of a pair are on.
- Not shown by this deck: the bias loop had not started in the 300 to 390 ns window (the array
  current was ~0 in both orders; startup takes ~4.6 us), so the split of the current in order 2
  and cs in order 1 with the loop running were not simulated. Only tt was run.
- The whole top from 1 us ramps with the loop running, in three orders (drvdd before dvdd, drvdd
  after dvdd, avdd after both) at the four locked corners, is the start-up bench's
  (benches/startup.sp, docs/design/bias.md); it reads the array current, not gp, gn or cs.
