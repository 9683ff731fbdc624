# Test-mode full-scale reading 0.3 LSB high after a full-scale step

**Seen:** the first ramp with the production test's readings in front of its codes (code 0,
test indices 0..18, code 255, one cycle each; `signoff sim signoff/dac.toml ramp --corner
tt_1p20V_27C`, extracted array, three seeds) stopped in its post: the corrected groups summed to
0.26 LSB below the full-scale reading, over the procedure's 0.1 LSB closure tolerance, at all
three seeds.

**Cause:** the full-scale reading came 4.9 ns after a step from index 18 (8 units on outp) to
code 255. outp was then still 0.32 LSB above its level in the ramp (where 255 follows 254): 1.87
LSB at 2 ns, 0.45 at 3 ns, 0.39 at 4 ns, 0.32 at 4.9 ns, a slow tail inside the settle row's
0.5 LSB band. The ramp's own code 0, read one cycle after that 255, was 0.007 LSB high for the
same reason. Rout (411 Mohm at that corner) accounts for 0.003 LSB of closure.

**Fix:** the bench takes the readings as a tester does, static: code 255 and code 0 each held 4
cycles and read in the last, then the 19 indices (steps of at most 16 units), then two cycles of
code 0 before the ramp (benches/stimulus.py). The datasheet's test-mode timing says to hold a
reading after a full-scale change.
