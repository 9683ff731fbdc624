# dac_array layout fault: a missing dummy column left orphan Metal1

**Failure.** The first planted layout fault left the right dummy column out of the loop that
places the unit cells, while a second loop still placed the dummies' tie cells. In a copy with
the patch, the kit's DRC found 36 Metal1 areas under 0.09 um2 (M1.d): the tie pieces with no
cell under them. The fault was meant to pass DRC and LVS and be caught by the placement check
only (design review D10).

**Cause.** The cells and their ties were placed from two lists, so one slip did not remove both.

**Fix.** One list of the 324 places drives both the unit cell and, on the ring, its tie
(`layout/dac_array.py`); the patch `tests/faults/layout_dummy_column.patch` shortens that list.
In a copy with it: DRC PASS, LVS PASS, and `make check-layout` fails: each of the 16 units of
column 15 lacks 3 of its eight neighbours.
