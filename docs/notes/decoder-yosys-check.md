# dac_decoder synthesis: "used but has no driver" on every output

**Failure.** flow/synth_decoder.ys ended in `check -assert` with 19 problems: every seg and bin
wire "is used but has no driver", although the mapped netlist had 19 sg13g2_dfrbpq_1 cells.

**Cause.** The script mapped to the kit's cells with dfflibmap and abc but never loaded the
cells' definitions, so yosys knew neither the direction of the Q pin of sg13g2_dfrbpq_1 nor any
other cell pin: to `check`, nothing drove the outputs.

**Fix.** `read_liberty -lib` of the typical Liberty file before reading the RTL: the cells are
then known black boxes with pin directions. The JSON netlist carries those directions, and
flow/decoder_spice.py uses them to prove that every output is driven by a cell output.
`splitnets -ports` was dropped as well: the Verilog netlist keeps vector ports for the Icarus
check (flow/decoder_gate_check.sh), and the SPICE writer names the bits (d[3] -> d3) itself.
