# Array bench: an operating point that took minutes at ff

**Symptom.** `signoff sim signoff/dac_array.toml array` (extracted array, mismatch on) finished
each sample in seconds, except ff_1p32V_0C sample 2, still in dynamic gmin stepping after two
minutes; its log, like tt sample 4's, held the rppd "V(i1,c) greater than vmax" warnings before
the stepping began.

**Cause.** The bench starts the operating point from zero: the first plain Newton attempt on
the closed current loop (op-amp, eight replicas, 256 units) runs away at some seeds, and the
stepping that follows is slow on the extracted array.

**Fix.** A starting guess (.nodeset) for vbp, vbc and fb at the levels bias_op.sp finds (vbp
avdd - 0.53 V, vbc avdd - 0.74 V, fb 0.5 V). The eight ff samples then ran in seconds with no
vmax warning; the answer is the loop's, not the guess's (vbp 0.812 to 0.814 V against the
0.816 V of bias_op.sp).
