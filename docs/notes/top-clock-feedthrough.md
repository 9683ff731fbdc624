# Clock edges reach the outputs through the off switches (settle row open at ff 0 C)

**Seen:** step bench at ff_1p32V_0C (signoff sim step, schematic): the output never stays inside
the 0.5 LSB band, because every clock edge, rising and falling, with the data unchanged, moves
the differential output by ~0.55 LSB for ~100 ps (1.10 x the band). At tt and the ss corners the
same spikes stay inside the band (settle 1.86 / 2.37 / 2.08 ns).

**Cause (sizing/design/top_probe_hold.sp at ff 0 C, code 255 held):** each clock edge draws a
current spike from dvdd (clock buffer, latch clock gates, decoder flip-flops); the dvdd pin dips
1.56 mV. The off switch of every unit has its gate at dvdd through its driver's pull-up, so all
255 off gates dip with it: through their gate-source capacitance they pull the cs nodes down
(0.45 mV), which dips the on switches' current into outp (0.49 LSB), and through their
gate-drain overlap they pull charge out of outn (0.37 LSB).

**Tried:** four times the on-macro decoupling (dvdd 15 pF to 67 pF, avdd 7.4 pF to 34 pF of
MIM): the clock-edge dip stayed at 1.56 mV and the step's dvdd droop went from 33 to 30 mV at tt
(avdd 10.3 to 9.9 mV), since at these edge rates the bench's pin decoupling (2 nF with 0.2 ohm
in series) and not the on-macro capacitance sets the pin's impedance. For 8% the area (4.5 x)
was not worth it: the decoupling went back to 15 pF and 7.4 pF.

**Also measured (same deck, ff 0 C, with a copy of dac_top whose clock buffer was smaller):** the
dvdd dip is 1.56 mV with sg13g2_buf_16, 1.41 mV with buf_8 and 1.17 mV with buf_4, and the
largest excursion of the differential output below its held level 0.74, 0.71 and 0.52 LSB (of
52.6 uA, ff's LSB; the probe's own reading, not the bench's band): a slower clock edge helps by
30% at most, since the latches and the decoder draw their own share at each edge.

**Done (design review D3, D8):** the latches' output stages moved to a supply pair of their own,
drvdd/drvss (spice/dac_latch.sp, spice/dac_top.sp), at dvdd's level at every corner, with its own
pins, package and pin decoupling in the harness; the clock buffer, the flip-flops, the pre-drivers
and the decoder stay on dvdd/dvss. With every ground through the package as well, two more paths
showed up and were closed: a ring between the analog and driver grounds
(docs/notes/top-chip-ring.md) and the pin charge of the clock and data inputs moving the whole
macro against the board ground (docs/notes/top-pin-charge.md). Held-code feedthrough, now a figure
of the step bench (feedthrough_lsb): 0.089 LSB at ff_1p32V_0C (`--out build/supplies/step_ff3`,
schematic), against the 0.25 LSB aim; the other corners are in docs/design/top.md.

**Next:** the 8 data pins changing together still kick a held output by up to 0.71 LSB at
ff 0 C (docs/notes/top-pin-charge.md).
