* dac10_bias: the 10-bit's full-scale current loop and cascode bias, assembled
.subckt dac10_bias avdd avss vref vdrv vbp vbc
* BLOCKS (decks include dac10_opamp.sp, dac10_ref.sp and dac10_casbias.sp beside this file)
* vdrv (op-amp output) is its own port: the top joins it to vbp; the loop bench opens the loop there
XOA fb vref vdrv avdd avss dac10_opamp ; inp = fb, inn = vref: vbp up -> fb down -> vdrv down (negative feedback)
XREF avdd vbp vbc fb avss dac10_ref
XCB avdd vbp vbc avss dac10_casbias
* DECOUPLING (kit MIM: top plate on the bias net, bottom plate on avdd)
XCVBP vbp avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbp decoupling, part of C_vbp (70 pF at tt from the tables): dac10_opamp's output pole is sized on it
XCVBC vbc avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbc decoupling
* BIAS-TO-ARRAY ROUTE
XCW1 vbp avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
XCW2 vbc avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
.ends dac10_bias
