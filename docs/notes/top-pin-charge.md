# Pin charge moved the whole macro against the board ground (held-code feedthrough 0.75 LSB)

**Seen:** with the drivers' output stages on their own pair (drvdd/drvss) and every ground through
the package, the held code still moved by +-0.63 LSB at each clock edge at ff_1p32V_0C (step
bench, `--out build/supplies/step_ff`, schematic), while the drivers' pair itself moved by less
than 0.1 mV across its pins. sizing/design/top_probe_cm.sp (code 255 held, ff 0 C, nodes against the board
ground) showed every macro node, all three pairs alike, and
both outputs moving 7 to 9 mV against the board ground at each clock edge (0.75 LSB
differential). The same probe on a copy of the harness whose clock source was referenced to dvss instead of the
board (one line changed, not kept): 0.05 LSB, every pair within 1 mV.

**Cause:** the clock comes from the board; the charge of the clk pin's gate (sg13g2_buf_16's
input, 11.2 um of gate) returns through the package inductance and lifts the whole macro against
the board ground, the loads' reference; the outputs' unequal capacitance to the macro (on and
off switches) turns part of that into a differential current. The data pins do the same when
they change: each fed up to 8 decoder cells.

**Fix:** a sg13g2_buf_2 (1.6 um of gate) between the clk pin and the buf_16, and a sg13g2_buf_1
(1.4 um) on each data pin before the decoder (spice/dac_top.sp). Held-code feedthrough at ff 0 C
fell to 0.09 LSB (`--out build/supplies/step_ff3`). The 8 data pins changing together (255 to 0)
still kick the held output by 0.71 LSB there, 0.1 ns after the next code's data arrive (open:
signoff/pending, dac:spec:settle); next: less gate on each data pin (sg13g2_dlygate4sd1_1 has
0.84 um against buf_1's 1.39 um, if its delay fits the half cycle), or the data pins' return
tied to the other grounds.
