# startup bench: the d_cosim decoder does not survive `reset`

**Seen:** a copy of benches/startup.sp with the decoder as d_cosim (benches/decoder_cosim.inc in
place of build/decoder/dac_decoder.sp; `signoff sim` at tt_1p20V_27C, 2026-12-24,
build/startup_work/cosim_tt, not kept) printed after the first `reset`: "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 16/0",
"output counts: 19/0". The second operating point (vref absent) failed, the third order's
transient stopped at 0.369 us with 'timestep too small', and every analysis after the first ran
with a decoder that had no ports.

**Cause:** Icarus' VVP runs once in an ngspice process; `reset` makes a new d_cosim instance that
gets no simulation. The start-up deck needs a reset between its operating points and transients.

**Fix:** the start-up deck keeps the kit-cell decoder, held in reset by rst_n. The ramp, one
transient with no reset, keeps d_cosim.
