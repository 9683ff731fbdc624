# The first MOS decoupling was wired as diodes (settle 4.5 ns at every corner)

**Seen:** the first spice/dac_decap.sp with PMOS bulk capacitors settled in 4.50 / 4.86 / 4.53 /
4.56 ns at tt / ss 100 C / ss 0 C / ff 0 C (step bench, `signoff sim signoff/dac.toml step`,
build/work/s1, schematic with the extracted array), where the same sizes as NMOS capacitors had
settled in 2.19 ns at tt; avdd and drvdd sat 12 and 15 mV below their sources before the step,
and the output crept back with a 0.6 LSB tail at 4 ns.

**Cause:** the capacitor's instance line gave the drain the gate's net (`XMdr drvss drvss drva
drva`): each bulk capacitor was a diode-connected PMOS from the damping resistor's node to ground,
conducting milliamperes through the package and the 1.43 ohm resistor, so the pair's level moved
with the load and the tail followed that resistor and the diode's conductance.

**Fix:** drain, source and nwell on the resistor's node, gate alone on the ground
(`XMdr drva drvss drva drva`, `XMda ava avss ava ava`). The step bench's DC levels now show the
package's drop alone.
