* dac_bias: the full-scale current loop and the cascode bias, assembled
.subckt dac_bias avdd avss vref vdrv vbp vbc
* BLOCKS (decks include dac_opamp.sp, dac_ref.sp and dac_casbias.sp beside this file)
* vdrv (op-amp output) is its own port: dac_top joins it to vbp; benches/loop.sp opens the loop there
XOA fb vref vdrv avdd avss dac_opamp ; inp = fb, inn = vref: vbp up -> fb down -> vdrv down (negative feedback)
XREF avdd vbp vbc fb avss dac_ref
XCB avdd vbp vbc avss dac_casbias
* DECOUPLING (kit MIM: top plate on the bias net, bottom plate on avdd)
XCVBP vbp avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbp decoupling, part of C_vbp: the loop's output pole is sized on it
XCVBC vbc avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbc decoupling
* BIAS-TO-ARRAY ROUTE
XCW1 vbp avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
XCW2 vbc avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
.ends dac_bias
