# dac_array layout: cs bus lines at minimum pitch, and the first dummy wire

**Failure.** With the 22 central bus lines at a 0.6 um pitch, the extraction (`signoff extract
signoff/dac_array.toml dac_array`) gave bit 0 55 fF for its one unit, 43 fF of it to the two
neighbouring bus lines, against 5.7 to 8.4 fF per unit on the thermometer lines: bringing every
line to bit 0's figure would have taken about 11 pF of dummy wire. The first dummy wire then
failed in three ways: one Metal5 plate over the blocks, 110 um wide, broke the kit's slit rule
(Slt.c.M5, 30 um without a slit); a line whose climb alone gave it more than it lacked got a
block of negative width, whose spines overlapped (Via2 spacing, and LVS found avdd shorted to
cs20); a riser moved off its spine stopped 0.13 um short of the first finger (M3.b notch).

**Cause.** The kit's extraction gives a narrow line most of its capacitance from its edges: to
the neighbours at 0.3 um about 0.15 fF/um a side, to the planes above and below about 0.05 fF/um
an edge. The dummy-wire sizing had no case for a line that its climb alone brings near the target.

**Fix.** Three bus lines between two cells' avdd pads (centres 2.24 um apart): bit 0 29.1 fF.
The comb's avdd spine joins the top dummy row's Metal4 strap (no Metal5 plate); a line that
lacks less than its climb to the blocks gets its bus extended by what it lacks and no block; a
riser lands on the spine or at least 0.4 um clear of it, on the first Metal3 cs finger. `make
cs-cap`: 28.95 to 30.92 fF per unit, largest over smallest 1.068 (extracted).
