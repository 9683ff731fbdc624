# startup bench: the operating point failed at ss 1.08 V 0 C once the deck held the whole top

**Seen:** with benches/startup.sp instancing dac_top and its kit-cell decoder
(build/decoder/dac_decoder.sp), the first `op` (every source at its final value, rst_n low)
failed at ss_1p08V_0C: dynamic gmin stepping, true gmin stepping and source stepping failed,
then "Transient op failed, timestep too small", with singular-matrix warnings at a decoder
flip-flop's noise node (xdut.xdec.x67, sg13g2_dfrbpq_1). The bench printed "the operating
point's loop is off its set point: no figure". At tt the same op converged after dynamic gmin
stepping.

**Tried** (the op alone on the bench's netlist, `signoff sim` at ss_1p08V_0C, 2026-12-24, run
folders build/startup_work/op_v*, not kept):

| change | result |
|---|---|
| none (KLU) | fails |
| itl1=1000 | fails |
| gminsteps=100 srcsteps=100 | fails |
| rshunt=1e12 | fails |
| the decoder replaced by one low cell (the previous deck's stand-in) | 5.50164 mA, fb - vref 0.283 mV |
| SPARSE in place of KLU | 5.50164 mA, 0.283 mV |
| gmin=1e-10 | 5.50164 mA, 0.283 mV |
| `.nodeset` of the reset state's levels: rstb, clki, clkb and the 19 decoder outputs at 0 | 5.50164 mA, 0.283 mV |

**Cause:** the decoder's 83 kit cells solved by KLU from no initial guess; not found further.

**Fix:** the deck gives the nodesets (initial guesses only: the circuit is unchanged, and the
uic transients do not use them). gmin=1e-10 would change the circuit in every analysis, and
SPARSE cannot be chosen for the op alone (`option` in the control block does not switch the
solver after `reset`).
