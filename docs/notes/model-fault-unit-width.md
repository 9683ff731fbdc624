# Model fault: a unit-width slip that the inl_model row does not catch

**Seen.** The first planted fault for the model was the unit source XM1 entered 1.552 um wide for
15.52 um in spice/dac_unit.sp. On a patched copy, `signoff sim signoff/dac.toml model -j 4`
(2026-12-23, 4 corners x 2 seeds, schematic) gave sigma_pct 1.62 to 1.97 (0.54 to 0.62 without
it) and inl_lsb 0.47 to 0.58 LSB: three times the figure, under the 0.75 LSB limit, so the row
passed and the fault was not caught. The tt sample 1 glitch deck of that copy also stopped on a
timestep too small (docs/notes/model-glitch-timestep.md).

**Cause.** At the vbp that the reference replicas set, a tenth of the width carries about an eighth
of the current (2.4 to 3.3 uA) at the same overdrive, so gm/ID stays where it was and sigma(I)/I
grows only as one over the root of the area: sqrt(10). The row has a factor of four of margin
(0.165 to 0.191 LSB). A slip of the length as well, keeping the current, would need a length below
the kit's minimum of 0.13 um. The hv PMOS in XM1's place, tried the same way at tt, left 0.09 uA a
unit and sigma 2.9%, and the bench stopped on its glitch figure (-59 LSB x ns per unit, outside the
model's range) rather than on the INL.

**Fix.** The planted fault is a wiring slip that the model reads: tests/faults/top_bit_ports.patch
puts binary bits 2 and 3 on each other's cs port in spice/dac_top.sp. On a patched copy, the same
run gave inl_lsb 4.15 to 4.18 LSB at all 8 runs (row missed: the fault is caught). The model
computes the transfer that the netlists wire, rather than refusing a slot of the wrong weight.
