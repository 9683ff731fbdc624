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

**Fix:** a sg13g2_buf_2 (1.6 um of gate) between the clk pin and the buf_16 (spice/dac_top.sp).
Held-code feedthrough at ff 0 C fell to 0.09 LSB (`--out build/supplies/step_ff3`). The data pins
then did the same when they changed together (255 to 0): with a sg13g2_buf_1 (1.39 um) on each
pin they kicked the held output by 0.71 LSB at ff 0 C, 0.1 ns after the next code's data arrived,
and the up step gave no settle figure there. Step bench at ff_1p32V_0C (schematic blocks,
extracted array, one run each, `signoff sim signoff/dac.toml step --corner ff_1p32V_0C`), with
the data pin's input cell:

| input cell | gate on the pin | data_kick_lsb | settle_ns |
|---|---|---|---|
| sg13g2_buf_1 | 1.39 um | 0.71 | no figure |
| sg13g2_dlygate4sd1_1 | 0.84 um | 0.438 | 2.171 |
| dac_din, nmos 0.15 um and pmos 0.30 um, then sg13g2_inv_1 | 0.45 um | 0.223 | 2.154 |
| the same with pmos 0.15 um | 0.30 um | 0.192 | 2.146 |

The data pins now go to dac_din (spice/dac_din.sp): a minimum inverter, pmos twice the nmos so
its trip point stays near half dvdd, then a sg13g2_inv_1 for the decoder's fan-out. The kick
falls with the gate on the pin, as the charge does.

**Failure met on the way:** the first dac_din had its ports in the order (input, output) while
dac_top wires receivers as the kit cells are, output first; the pin drove the receiver's output
and code 255 came out 16 LSB low. Fix: (y, a) as the kit's cells.
