# The ramp against its 20 ps reference

Design review H1: the ramp deck's cut (reltol 2e-3 and xtrtol 14, against 1e-3 and 7 before;
docs/notes/ramp-cost-trials.md) checked at every corner and seed that the dnl and agreement rows
run. `make ramp-reference` runs benches/ramp_ref.sp, the ramp deck's circuit, decoder and codes
with a 20 ps print and maximum step, trapezoidal, xtrtol 7 and reltol 1e-3, from
`sizing/ramp_ref.toml` (a configuration that CI does not run: the four locked corners as its own
copies, the rows' two seeds, the cells of signoff/dac.toml) with `signoff sim ... -j 8`; a seed
draws the same mismatch in both decks, since their netlists are the same. `sizing/reference.py`
sets each run's dnl_lsb, inl_lsb and inl_diff_lsb from the ramp deck (the ramp of
`signoff run signoff/dac.toml` in the same tree) beside the reference's, and fails if any differs by
more than 0.005 LSB. Both come from the schematic with the extracted array (C only).

## Figures

<!-- REFERENCE: written by sizing/reference.py -->
<!-- /REFERENCE -->
