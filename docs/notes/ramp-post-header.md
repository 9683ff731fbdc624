# The ramp's post found no header for its block decks

**Seen:** the first ramp whose post ran the model's sigma and Rout decks (`signoff sim
signoff/dac.toml ramp --corner tt_1p20V_27C`, 2026-12-24) gave no figures at its three seeds:
"the ramp's block decks need the run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST".

**Cause:** signoff sets SIGNOFF_HEADER in a deck bench's post too, but writes that file only for
command benches; the run folder of a deck holds run.sp and cells.spice.

**Fix:** the post takes the run's own model lines, corner, temperature, seed and parameters from
run.sp, between its title and its `.include cells.spice`, into blocks_header.spice, and fails if
run.sp has no model lines and .temp there (measure/post.py run_header); the netlist is
cells.spice, with the unit's schematic added when the ramp's netlist has no dac_unit. The same
three seeds then gave inl_diff_lsb 0.019 at each.
