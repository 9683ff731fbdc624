# The pins' charge through the macro's grounds: 0.25 LSB10 not reached with the receivers on their own pair

**Seen:** the 10-bit budget holds every disturbance of a held code within 0.25 LSB10 (0.0623 LSB
on the 8-bit's scale). The step bench on spice/dac_top.sp, `signoff sim signoff/dac.toml step
--corner ff_1p32V_0C,tt_1p20V_27C -j 2`, 2026-12-25, schematic with the extracted array:
data_kick_lsb 0.2205 at ff 1.32 V 0 C and 0.1460 at tt (0.884 and 0.586 LSB10), feedthrough_lsb
0.0849 and 0.0659 (0.341 and 0.264 LSB10).

**Cause:** the data and clock sources stand on the board; the charge of the pins' gates (9.6 fC
when the eight data pins fall, 4.5 fC at each falling clk edge, sizing/design/top_probe_pins.sp
at ff 0 C, schematic) is taken from the whole macro, whose grounds swing 2.1 to 2.6 mV against
the board at every clock edge and 4.3 to 5.8 mV when the data change. The same probe with the
sources on the die's dvdd/dvss leaves the macro within 30 uV and the held output within 0.032 LSB
(clock-only cycle) and 0.035 LSB (data cycle): the clock's own edge current inside dvdd is that
floor, the pins are the rest.

**Trials** (probe: sizing/design/top_probe_pins_rx.sp or a copy with the change, `python3
sizing/sim.py ... --corner ff_1p32V_0C`, schematic array, the probe's own excursion, LSB8; the
present top gives 0.081 held and 0.197 in the data's cycle there):

| trial | held | data cycle | run |
|---|---|---|---|
| 1. receivers on rxvdd/rxvss, single crossing to dvdd (a minimum inverter taking the receiver's output) | 0.096 | 0.268 | probe, copy |
| 2. crossing balanced: true and complement from two inverters, equal gates on dvdd (one stage apart) | 0.073 | 0.113 | probe |
| 3a. the complement through a pass gate of the inverter's delay | 0.048 | 0.082 | probe |
| 3b. 3a with the data's pass gate on 0.3 um channels (edges within 2.6 ps) | 0.045 | 0.113 | probe, copy |
| 3c. 3a with the clock's pass gate at 0.4 x inv_1 (edges within 2.9 ps): spice/dac_rx.sp, spice/dac_rxclk.sp | 0.045 | 0.107 | probe |
| 4. 3c with a minimum inverter on the clk pin in place of sg13g2_buf_2 | 0.055 | 0.083 | probe, copy |
| 4b. 4 with 50 ohm of rppd in each of the pair's rails, damping its ring | 0.053 | 0.079 | probe, copy |

Trial 1 is worse than the present top: the single crossing's gate takes more charge from the
receivers' pair than the pin's gate did. In trial 2 the net charge that crosses falls from 9.6 to
0.45 fC a data change; what is left moves with the timing and waveforms of the two halves, not
with the pins' charge (trial 4 halved the pair's own swing, 23 to 11 mV p-p, and gained nothing)
nor with the pair's ring (4b took it from 7.4 to 1.2 mV p-p and gained nothing). Step bench on
trial 3c, `signoff sim sizing/held_code.toml step_rx --corner ff_1p32V_0C,tt_1p20V_27C -j 2`,
2026-12-25, schematic with the extracted array: data_kick_lsb 0.1043 and 0.1032 (0.418 and 0.414
LSB10), feedthrough_lsb 0.0450 and 0.0438 (0.181 and 0.176 LSB10) at ff 0 C and tt.

**Result:** the clock feedthrough meets 0.25 LSB10; the data kick misses it by 1.7 x after three
recorded attempts (2, 3, 4), best 0.418 LSB10 at ff 0 C on the step bench. docs/design/held_code10.md
has the figures, the charge's path and the cost (two pins, a pair at dvdd's level through the
package window, 2,500 um2 of MIM and about 245 um2 of receivers, not drawn). It holds only with
the receivers' ground isolated from the core's: tied to dvss by a 10 ohm rppd as the substrate
might (probe, trial 3c), 0.140 held and 0.299 in the data's cycle, worse than without the pair.
A plain 100 ohm tie: 0.058 held, 0.110 in the data's cycle (probe, run again with `--minutes 36`
beside a CI run); a 1 kohm tie stopped at sizing/sim.py's 30-minute limit there: no figure. Next: a crossing with no
instantaneous residue (a differential one, or the decoder's first rank on the receivers' pair
with the crossing at the latches), and the isolation the pair needs.
