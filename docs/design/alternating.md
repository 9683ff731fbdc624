# Alternating codes

Design review H2: the step deck with its codes alternating 0 and 255 every clock, the pattern
that stopped the simulator at the avdd package node (docs/notes/supply-timestep-stop.md).
`make step-alternating` runs benches/alternating.sp, the step deck's circuit, integration and
maximum step (trapezoidal, 500 ps) with the sequence of benches/stimulus.py `alternating` (three
codes of 0, then 255 and 0 in turn for 30 pairs), from `sizing/alternating.toml` (a
configuration that CI does not run: the four locked corners as its own copies, the cells of
signoff/dac.toml) with `signoff sim ... --corner CASE -j 1`, four runs at once, one run folder a
corner under build/alternating/; `sizing/crossings.py` copies every figure into the tables below.
The array is the drawn one, extracted (C only); every other block is its schematic. The "from"
column is signoff's values.csv, which says "schematic" for these runs.

Figures (measure/post.py `alternating`): settle_lsb, the largest distance of any code of the
sequence from its level 3 ns after its launching edge (the settle row's time; the row's bound
0.5 LSB; settle_255_lsb and settle_0_lsb for each code alone), and read_lsb, the same at the
reading time (4.9 ns). The levels are the step bench's DC levels from the operating point (code
0 the operating point itself; code 255 its total current x (1 - 2/256)). Beside them the droop of
each pair at its pins and the grounds' motion against the board, from the first launch to the
end.

## Figures

<!-- CROSSINGS: written by sizing/crossings.py -->
<!-- /CROSSINGS -->
