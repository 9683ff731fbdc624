# dac_latch: the flip-flop's low output floats away with the clock stopped high

**Failure.** At ff, 1.32 V, 100 C, with the clock stopped high, the whole converter in test mode
lost every latch after 2.8 us (docs/design/min_clock.md, run of 2026-12-23): each latch's low
flip-flop output (q_p of a latch holding 1, q_n of one holding 0) rose to 0.67 V, the fixed
inverter behind it switched, both gates of every group went high, every switch turned off on
both sides, and 200 ns of 200 MHz clock after the stop did not bring the readings back (design
review G2).

**Cause.** The TSPC stages are dynamic. With ck = NAND(clk, rst_n) low (clk high), stage 3's
pull-down stack is cut off by its clocked device, so a low flip-flop output is held by nothing
but its capacitance, and the off pull-up (one device, 1.29 um) out-leaks the off pull-down stack
(two in series). With ck high (clk low), stage 2 neither precharges nor, with stage 1 low,
evaluates: its high node leaks down through the evaluate device and the reset device.

**Fix.** Keepers before the stages that scale with the weight (spice/dac_latch.sp, sized by
sizing/size_latch.py to at most 10% of the stage each one fights): a weak inverter from the
fixed inverter's output back onto each flip-flop output (XMP15/16, XMN15/16), and a weak
pull-up on each stage-2 node from the flip-flop output (XMP17, XMN17). With unchanged data no
keeper switches, and each adds the same delay at every weight: the crossing moves by 22 ps at
tt and 34 ps at ss 0 C with the skew across weights unchanged (docs/design/latch.md). A
latch-level deck (sizing/design/latch_hold.sp) with the keepers held every gate at its rail
through 20 us stopped high and low at ss 1.08 V 0 C and 100 C, with d held and with d changed
during the high stop (the old value kept, the new one launched on the first falling edge); the
converter held every test-mode reading within 0.0012 LSB through 20 us stopped high and low at
ff 1.32 V 100 C and at ss 1.08 V 0 C (make min-clock, docs/design/min_clock.md).
