# Array bench: the listed dac_array had no dac_unit

**Symptom.** `signoff sim signoff/dac_array.toml array` stopped with "SIGNOFF ERROR: the
schematic of dac_array has no .subckt dac_unit, which dac_array uses".

**Cause.** signoff takes a listed cell's schematic from its own files and drops the deck's copy;
spice/dac_array.sp holds only the array, whose 256 instances are dac_unit.

**Fix.** The cell's schematic is the list ["spice/dac_array.sp", "spice/dac_unit.sp"] in
signoff/dac_array.toml.
