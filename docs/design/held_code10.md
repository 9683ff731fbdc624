# Held code at 10 bits: the receivers on a pair of their own

Design review T2: settle10's band is 0.5 LSB10, 0.073 mV per side, and the 10-bit budget holds
every disturbance of a held code within 0.25 LSB10 together, 0.0623 LSB on the 8-bit's scale
(1 LSB10 = 6 mA / 1023 per side, 1 LSB8 = 6 mA / 255: a figure in LSB8 times 1023 / 255 = 4.012
is the same disturbance in LSB10). The 8-bit's figures are the step bench's (measure/post.py):
data_kick_lsb, the held output's largest excursion from its cycle's mean in the cycle in which
the next code's data arrive at the pins (that cycle's clock edges are in it too), and
feedthrough_lsb, the same in a cycle with the data unchanged, four launching edges after the
last change.

The mechanism: the data and clock receivers on their own pair, rxvdd/rxvss, at dvdd's level,
through the package like every other pair, so that the pins' gate charge returns through that
pair; and a crossing to dvdd whose charge is balanced, so that what the receivers' pair gives the
rest of the macro it takes back in the same edge. Each data pin (spice/dac_rx.sp) sees a
minimum inverter on rxvdd/rxvss, as dac_din; from its output an inverter gives the true level and
a pass gate, always on, the complement with about the same delay; two equal minimum inverters
on dvdd take them, the signal's into the sg13g2_inv_1 that drives the decoder, the balance's into
an equal, unloaded inv_1. The clock (spice/dac_rxclk.sp) keeps sg13g2_buf_2 on its pin, on
rxvdd/rxvss, then an inv_1 and a pass gate for the complement and the true clock, and two
sg13g2_buf_2 on dvdd, the signal's driving the clock tree's sg13g2_buf_16. The pair carries 3.7 pF
of MIM (50 x 50 um). The variant top is sizing/design/dac_top_rx.sp (spice/dac_top.sp unchanged);
its benches are copies of the step bench's (sizing/design/step_rx.sp, harness_rx.inc,
board_rx.inc) with the pair through the benches' package (0.5 ohm + 1 nH each pin) and nothing
beside it. The alignment of true and complement, sizing/design/rx_align.sp (dac_rx and dac_rxclk
alone, schematic): the clock's within 1.3 and 2.9 ps at ff 1.32 V 0 C (0.8 and 4.4 ps at tt), the
data's complement 7.0 and 10.7 ps ahead (9.1 and 15.4 ps at tt); a pass gate of 0.3 um channels
brings the data's within 2.6 ps, but gave a larger kick in the probe (trial 3b below).

## Figures

Step bench, the step bench's sequence (0 -> 255 -> 0, codes held 20 cycles), schematic blocks
with the extracted array (build/extracted/dac_array_sim.spice, C only), 2026-12-25, two runs at a
time at the lowest priority: before, `signoff sim signoff/dac.toml step --corner
ff_1p32V_0C,tt_1p20V_27C -j 2` (benches/step.sp on spice/dac_top.sp; the same deck as
sizing/held_code.toml's step bench); after, `signoff sim sizing/held_code.toml step_rx --corner
ff_1p32V_0C,tt_1p20V_27C -j 2` (`make held-code` runs both).

| top | corner | data_kick_lsb | in LSB10 | feedthrough_lsb | in LSB10 | settle_ns |
|---|---|---|---|---|---|---|
| dac_top | ff_1p32V_0C | 0.2205 | 0.884 | 0.0849 | 0.341 | 2.044 |
| dac_top | tt_1p20V_27C | 0.1460 | 0.586 | 0.0659 | 0.264 | 1.993 |
| dac_top_rx | ff_1p32V_0C | 0.1043 | 0.418 | 0.0450 | 0.181 | 2.088 |
| dac_top_rx | tt_1p20V_27C | 0.1032 | 0.414 | 0.0438 | 0.176 | 2.100 |

The receivers' pair halves the data kick at ff 0 C and cuts it by 29% at tt, and cuts the clock
feedthrough by 47% and 34%. The clock feedthrough alone meets the 0.25 LSB10 budget at both
corners (0.181 and 0.176 LSB10); the data kick misses it at both (0.418 and 0.414 LSB10, 1.7 x),
and together they are 0.60 and 0.59 LSB10 (the data kick's cycle holds that cycle's clock edges as
well, so the sum counts the clock twice; the kick alone misses). The budget is not reached.
settle_ns rose by 0.04 and 0.11 ns, the stages added in front of the clock tree (measured from the
clk pin). The droops across the pairs moved by under 0.4 mV, the ground swings after the step
by up to 14 mV (dvss at ff 0 C, 476.6 to 462.9 mV) and hold_end_lsb by under 0.0004 LSB.

## Where the charge goes (probe)

sizing/design/top_probe_pins.sp and top_probe_pins_rx.sp (`python3 sizing/sim.py DECK --corner
ff_1p32V_0C`, 2026-12-25, schematic blocks and the schematic array, the benches' supplies and
package): code 255 held from 7.5 ns, the eight data pins falling at 37.5 ns, ammeters in the data
pins and the clock's 50 ohm, each package pin's inductor current. Excursions are the probe's own
(max and min of ip - in about its cycle's mean, LSB of the run); charges are over the 2 ns after
the falling edge in the data's cycle less the same 2 ns of the clock-only cycle before it.

| case | held cycle, LSB | data cycle, LSB | avss against the board, held / data cycle, mV p-p |
|---|---|---|---|
| dac_top, sources on the board (as the benches) | 0.081 | 0.197 | 2.13 / 4.81 |
| dac_top, data, clock and reset sources on the die's dvdd/dvss | 0.032 | 0.035 | 0.03 / 0.02 |
| dac_top_rx as above (trial 3, step bench figures in the table above) | 0.045 | 0.107 | 1.26 / 2.95 |

On dac_top the eight pins give up 9.6 fC when they fall, and the clk pin 4.5 fC at each falling
edge. They take it from the whole macro: dvss, avss and drvss swing 2.1 to 2.6 mV against the
board at every clock edge and 4.3 to 5.8 mV when the data change, all three alike (by
reading the netlists: the latches' output-stage gates, 255 weights of them between dvdd's
pre-drivers and drvdd, and the drvss-avss tie hold the three pairs together); in the 2 ns window the dvdd pair returns a net 4.5 fC, the avdd
and drvdd pairs under 0.2 fC, and the rest is still on the macro's and the loads' capacitance.
With every source on the die, nothing crosses from the board and the macro stays within 30 uV:
what is left, 0.032 LSB, is the clock's own edge current inside dvdd (dvss moves 0.94 mV across
the core grid's decoupling), the floor that no receiver can remove. On dac_top_rx the receivers'
pair returns a net 10.0 fC against the pins' 9.9 fC, and the net charge that crosses to dvdd in
the data's cycle is 0.45 fC (9.6 fC with the crossing unbalanced): the pins' charge is kept out
of the macro's grounds. What still moves them is the crossing's current within each edge: the
two halves switch a few ps apart and with unequal waveforms, and the receivers' pair, light and
on 1 nH a pin, jumps 24 mV (held) to 67 mV (data) against the board, which the crossing gates
carry into dvdd (in trial 3b's waveform, spikes of up to 120 uA at the pins' edge that cancel
within about 200 ps). The macro's grounds
then swing 1.3 and 2.9 mV, not 2.1 and 4.8.

## Substrate

The benches tie no ground to another but drvss to avss (10 ohm, spice/dac_top.sp); dvss and, in
the variant, rxvss reach the rest only through devices and the package. On silicon the
receivers' nmos share the p-substrate with the core. The same probe with rxvss tied to dvss by an
rppd of w = 20 um, l = 0.5 um (about 10 ohm, the drvss-avss tie's size): 0.140 LSB held, 0.299 LSB
in the data's cycle, worse than dac_top without the pair, since the receivers' own edge current
then returns through dvss. The mechanism needs the receivers' ground isolated from the core's
substrate by far more than 10 ohm. With a plain 100 ohm resistor in the tie (the same probe, run
again with `--minutes 36` beside a CI run): 0.058 LSB held and 0.110 in the data's cycle, near
the isolated pair's 0.045 and 0.107. A 1 kohm tie stopped at sizing/sim.py's 30-minute limit
beside the CI run: no figure. The tie's resistance that the layout gives was not estimated; no
isolation structure is drawn.

## Cost

- Pins: two, rxvdd and rxvss (the 10-bit's top the same two). The integrator supplies a pair at
  dvdd's level (1.08 to 1.32 V, the same level as dvdd at every corner; an offset between them
  was not simulated), through the package window the datasheet states for every pin (0 to
  0.5 ohm, 0.5 to 1 nH; only 0.5 ohm + 1 nH was run), with nothing beside the macro: the macro
  carries its 3.7 pF. The pair's current was not measured (its devices switch a few fF each).
- Area, not drawn: the MIM, 2,500 um2 (50 x 50 um); the receivers, counted in sg13g2_inv_1 tiles
  (5.44 um2) for the hand-drawn devices, about 38 um2 a data pin and 38 um2 for the clock against
  11 and 9 um2 for dac_din and the clk pin's buf_2: about 245 um2 more.
- Timing: two stages more on each data pin and one buf_2 and a pass gate more before the clock
  tree; settle_ns rose by 0.04 to 0.11 ns; the pin timing of the datasheet was not timed again.

Not run: the ss corners, the supply sweep's window, the glitch, the alternating sequence, the
ramp and the start-up (rxvdd rising before or after dvdd) on the variant; mismatch.
