# Step bench: the final level of code 255 needed a hold the runs could not afford

**Seen:** the step bench first held code 255 for 1 us (200 cycles) so that the end of the hold
would be code 255's DC level: five current-loop time constants for a loop crossing at 0.8 MHz or
more. The loop bench then measured crossovers of 0.185 MHz (ss_1p08V_100C) to 0.599 MHz
(ff_1p32V_0C): five time constants are 4.3 us at ss 100 C, about 110 minutes of whole-converter
transient per corner at 1.5 s per simulated ns.

**Cause:** a hold long enough to settle the loop is long in simulated time, and every simulated
ns costs the same whatever the code does: the clock's edges set the time step.

**Fix:** both final levels come from the operating point, which is a DC solution: with rst_n low
every unit steers to outn, so code 0 is the operating point itself and code 255 (all units but
the spare on outp) is the operating point's total array current x (1 - 2/256). The spare's own
mismatch (sigma ~0.6% of a unit) moves that level by ~0.006 LSB; the units' output resistance
(~300 Mohm) by far less. The step now holds each code for 100 ns (20 cycles) and judges both
directions against DC levels, so a slow bias tail after either step fails the bench however
slow the loop is (tests/test_measure.py, test_step_final_levels_are_dc_so_a_slow_tail_fails).
The end of the 100 ns hold of code 255 lies 0.014 to 0.019 LSB from that DC level at tt and the
two ss corners (the step bench's hold_end_lsb, schematic, signoff sim step).

**Checked (sizing/design/step_dc.sp, tt_1p20V_27C, schematic, no mismatch):** after a 0 -> 255 step
held for 2.5 us (seven loop time constants at tt), code 255 reads 1.1e-4 LSB from the level the
bench takes from the operating point; 100 ns after the step it reads 3.2e-4 LSB from it, and
after 1 us 1.3e-4 LSB.
