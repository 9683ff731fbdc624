# unit10_headroom: a vector made after the first op was gone at the next

**Symptom.** The first unit10_headroom.sp stopped its Newton steps at once at ss_bcs_1p08V_100C:
"vector iloop is not available or has zero length", "RHS ... invalid", "no such vector nvbp" in
every pass, and sim.py failed on the errors.

**Cause.** `let iloop = i(Vlsense)` after the first `op` puts iloop in that op's plot; the next
`op` makes a new current plot, where the name does not exist.

**Fix.** The steps read i(Vlsense) itself in every pass (every op plot holds it, and the loop
circuit does not change between passes), as unit_headroom.sp reads i(Vsense); the figures are
computed after the last op.
