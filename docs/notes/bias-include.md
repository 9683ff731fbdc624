# dac_bias: nested includes defined the sub-blocks twice

**Symptom.** dac_bias.sp first carried `.include` lines for dac_opamp, dac_ref and dac_casbias,
while dac_top.sp (and every bench) includes those files itself: each subcircuit would be read
twice, and the sign-off runner, which drops a deck's own copies of listed cells, would still
find them through dac_bias.sp.

**Fix.** dac_bias.sp includes nothing; every deck includes each block it uses, root-relative
(`.include spice/dac_opamp.sp` ...), as the benches do.
