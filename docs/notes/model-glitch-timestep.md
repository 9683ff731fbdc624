# Model bench: the glitch deck stopped on a timestep too small

**Seen.** benches/model/glitch.sp stopped with "Timestep too small ... trouble with node avdd"
twice: at tt_1p20V_27C sample 1 on the copy with the unit-width slip (trapezoidal integration, at
35 ns), and at ss_1p08V_0C sample 1 with gear and the design unchanged (at 25 ns); in the same
batches the other runs went through.

**Cause (likely, not proven).** The deck had the package and pin decoupling but none of the macro's own MIM
decoupling, so avdd, dvdd and drvdd were each a 1 nH node with only the 2 nF pin capacitor
behind 0.2 ohm, not what dac_top gives them.

**Fix.** The macro's decoupling as in dac_top (avdd 2, dvdd 4, drvdd 8 cap_cmim of 50 x 50 um)
and gear, as the converter's decks. All 8 runs of the row's corners and seeds then went through
(build/model_all, 2026-12-23), and the 8 runs with the planted fault too.
