# dac_decoder flow: slack timed against the wrong edges

**Failure.** The flow bench printed 2.81 ns of setup slack and 0.95 ns of hold slack (the CI run
of 823028c) for a decoder that has half a period on each side (design review G4).

**Cause.** flow/orfs/constraint.sdc put the inputs' and the outputs' delays, 1.0 ns each,
against clk rising, as for a block between registers on one edge. The system changes d,
test_en and test_idx at clk falling, the decoder registers them at clk rising and the latches
take its outputs at clk falling: each path has 2.5 ns, not 5 ns less 1 ns, so about 1.5 ns of
the printed setup slack did not exist. No test read the constraint file, and the flow bench
printed only the worst slack, not which edge it came from.

**Fix.** The inputs' delay from clk falling (`set_input_delay -clock_fall`, 0 to 1.0 ns), the
outputs against clk falling with the latch's setup time and minus its hold time
(`set_output_delay -clock_fall`, 0.221 and -0.166 ns), both measured on the latch's transistors
by sizing/design/latch_setup.sp at ss 1.08 V 0 C and 100 C (docs/design/latch.md).
flow/orfs_decoder.py reads the run's constraints and fails when an input or output delay is not
on clk falling, prints each input group's worst slack and the pin setup and hold that follow
from them, and tests/test_orfs_decoder.py holds it to known answers. The flow bench of
2026-12-25 (build/flow): setup slack 0.499 ns, hold slack 2.460 ns, 0 route violations; the
setup path from d[7] at the slow corner (docs/datasheet.md, pin timing).
