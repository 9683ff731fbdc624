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

`make ramp-reference` ran on 2026-12-25 in a clone of 8f912ea whose build/signoff/dac/spec/ramp
holds the ramp of the CI run of 6b1f852 (the same ramp deck, netlist and seeds as 8f912ea: no file
that the ramp reads changed between the two), its eight reference runs side by side on 8 cores,
3,241 to 3,530 s each (the cut deck's runs took 1,747 to 1,895 s in that CI run); beside them ran
only short design decks at the lowest priority. Every figure of the cut deck lies within 0.0039 LSB
of the reference, inside H1's 0.005 LSB:

<!-- REFERENCE: written by sizing/reference.py -->
| figure | run | deck | reference | difference |
|---|---|---|---|---|
| dnl_lsb | ff_1p32V_0C_sample_1 | 0.06591 | 0.06542 | 0.00049 |
| dnl_lsb | ff_1p32V_0C_sample_2 | 0.04563 | 0.04177 | 0.00385 |
| dnl_lsb | ss_1p08V_0C_sample_1 | 0.06924 | 0.06810 | 0.00114 |
| dnl_lsb | ss_1p08V_0C_sample_2 | 0.04274 | 0.04448 | 0.00174 |
| dnl_lsb | ss_1p08V_100C_sample_1 | 0.05963 | 0.05980 | 0.00017 |
| dnl_lsb | ss_1p08V_100C_sample_2 | 0.03621 | 0.03721 | 0.00100 |
| dnl_lsb | tt_1p20V_27C_sample_1 | 0.06376 | 0.06425 | 0.00049 |
| dnl_lsb | tt_1p20V_27C_sample_2 | 0.04051 | 0.04118 | 0.00067 |
| inl_lsb | ff_1p32V_0C_sample_1 | 0.07183 | 0.07273 | 0.00089 |
| inl_lsb | ff_1p32V_0C_sample_2 | 0.07278 | 0.07268 | 0.00010 |
| inl_lsb | ss_1p08V_0C_sample_1 | 0.07614 | 0.07670 | 0.00056 |
| inl_lsb | ss_1p08V_0C_sample_2 | 0.07798 | 0.07769 | 0.00029 |
| inl_lsb | ss_1p08V_100C_sample_1 | 0.06664 | 0.06677 | 0.00013 |
| inl_lsb | ss_1p08V_100C_sample_2 | 0.06604 | 0.06632 | 0.00028 |
| inl_lsb | tt_1p20V_27C_sample_1 | 0.07155 | 0.07173 | 0.00018 |
| inl_lsb | tt_1p20V_27C_sample_2 | 0.07060 | 0.07196 | 0.00136 |
| inl_diff_lsb | ff_1p32V_0C_sample_1 | 0.00648 | 0.00567 | 0.00081 |
| inl_diff_lsb | ff_1p32V_0C_sample_2 | 0.00705 | 0.00574 | 0.00131 |
| inl_diff_lsb | ss_1p08V_0C_sample_1 | 0.00663 | 0.00677 | 0.00014 |
| inl_diff_lsb | ss_1p08V_0C_sample_2 | 0.00663 | 0.00491 | 0.00172 |
| inl_diff_lsb | ss_1p08V_100C_sample_1 | 0.00429 | 0.00612 | 0.00184 |
| inl_diff_lsb | ss_1p08V_100C_sample_2 | 0.00397 | 0.00434 | 0.00037 |
| inl_diff_lsb | tt_1p20V_27C_sample_1 | 0.00530 | 0.00705 | 0.00175 |
| inl_diff_lsb | tt_1p20V_27C_sample_2 | 0.00511 | 0.00742 | 0.00231 |

Largest difference of each figure (tolerance 0.005):

| figure | largest difference | run | within |
|---|---|---|---|
| dnl_lsb | 0.00385 | ff_1p32V_0C_sample_2 | yes |
| inl_lsb | 0.00136 | tt_1p20V_27C_sample_2 | yes |
| inl_diff_lsb | 0.00231 | tt_1p20V_27C_sample_2 | yes |
<!-- /REFERENCE -->

## Against the deck before its cut

Before the reference ran, the ramp of the CI run of 0435863 (the cut deck: gear, reltol 2e-3, xtrtol
14, chgtol 1e-15) against the ramp of the CI run of 9ce9683 (reltol 1e-3, xtrtol 7, the default
chgtol), both on clean clones with the same netlist (schematic with the extracted array) and the
rows' seeds, so that each run draws the same mismatch in both. Written by sizing/reference.py
(`python3 sizing/reference.py CUT/build/signoff/dac/spec/ramp BEFORE/build/signoff/dac/spec/ramp
DOC 0.005 dnl_lsb inl_lsb inl_diff_lsb`, with the two clones' folders), "reference" here meaning
the deck before the cut:

| figure | run | deck | reference | difference |
|---|---|---|---|---|
| dnl_lsb | ff_1p32V_0C_sample_1 | 0.06591 | 0.06694 | 0.00103 |
| dnl_lsb | ff_1p32V_0C_sample_2 | 0.04563 | 0.03971 | 0.00592 |
| dnl_lsb | ss_1p08V_0C_sample_1 | 0.06924 | 0.06803 | 0.00121 |
| dnl_lsb | ss_1p08V_0C_sample_2 | 0.04274 | 0.04284 | 0.00011 |
| dnl_lsb | ss_1p08V_100C_sample_1 | 0.05963 | 0.06045 | 0.00082 |
| dnl_lsb | ss_1p08V_100C_sample_2 | 0.03621 | 0.03602 | 0.00019 |
| dnl_lsb | tt_1p20V_27C_sample_1 | 0.06376 | 0.06389 | 0.00013 |
| dnl_lsb | tt_1p20V_27C_sample_2 | 0.04051 | 0.04075 | 0.00023 |
| inl_lsb | ff_1p32V_0C_sample_1 | 0.07183 | 0.07270 | 0.00087 |
| inl_lsb | ff_1p32V_0C_sample_2 | 0.07278 | 0.07224 | 0.00054 |
| inl_lsb | ss_1p08V_0C_sample_1 | 0.07614 | 0.07696 | 0.00082 |
| inl_lsb | ss_1p08V_0C_sample_2 | 0.07798 | 0.07787 | 0.00011 |
| inl_lsb | ss_1p08V_100C_sample_1 | 0.06664 | 0.06693 | 0.00029 |
| inl_lsb | ss_1p08V_100C_sample_2 | 0.06604 | 0.06650 | 0.00046 |
| inl_lsb | tt_1p20V_27C_sample_1 | 0.07155 | 0.07221 | 0.00066 |
| inl_lsb | tt_1p20V_27C_sample_2 | 0.07060 | 0.07246 | 0.00186 |
| inl_diff_lsb | ff_1p32V_0C_sample_1 | 0.00648 | 0.00666 | 0.00018 |
| inl_diff_lsb | ff_1p32V_0C_sample_2 | 0.00705 | 0.00663 | 0.00041 |
| inl_diff_lsb | ss_1p08V_0C_sample_1 | 0.00663 | 0.00672 | 0.00009 |
| inl_diff_lsb | ss_1p08V_0C_sample_2 | 0.00663 | 0.00630 | 0.00033 |
| inl_diff_lsb | ss_1p08V_100C_sample_1 | 0.00429 | 0.00478 | 0.00049 |
| inl_diff_lsb | ss_1p08V_100C_sample_2 | 0.00397 | 0.00445 | 0.00048 |
| inl_diff_lsb | tt_1p20V_27C_sample_1 | 0.00530 | 0.00668 | 0.00137 |
| inl_diff_lsb | tt_1p20V_27C_sample_2 | 0.00511 | 0.00625 | 0.00114 |

Largest difference of each figure (tolerance 0.005):

| figure | largest difference | run | within |
|---|---|---|---|
| dnl_lsb | 0.00592 | ff_1p32V_0C_sample_2 | no |
| inl_lsb | 0.00186 | tt_1p20V_27C_sample_2 | yes |
| inl_diff_lsb | 0.00137 | tt_1p20V_27C_sample_1 | yes |

The DNL of ff 1.32 V 0 C, seed 2, moved by 0.0059 LSB between the two decks, over the 0.005 LSB
that design review H1 asks of a cut; every other figure moved by 0.0019 LSB or less. Against the
20 ps reference above, the same run's DNL is 0.04177 LSB: the cut deck lies 0.0039 LSB from it and
the deck before the cut 0.0021 LSB, both inside 0.005, so the move is the two decks' errors on
either side of the reference, not a figure that the cut lost.
