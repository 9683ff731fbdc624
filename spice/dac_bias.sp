* dac_bias: the full-scale current loop and the cascode bias, assembled.
* Ports: avdd, avss, vref (0.5 V from the bench through 1 kohm), vdrv (op-amp output),
*        vbp (the source gate line: reference replicas, casbias mirror, array), vbc (cascode gates).
* The converter's top level joins vdrv and vbp (the loop bench opens them with its probe).
* Loop: vbp up -> reference current down -> fb down -> op-amp (inp = fb, inn = vref) pulls vbp
* down: negative feedback; the op-amp holds V(Rset) = vref, so each unit carries vref / (4 Rset).
* Decoupling to avdd (kit MIM, top plate on the bias net, bottom plate on avdd): 20 pF on vbp
* (with the 256 unit gates, ~43 pF: the loop's output pole is sized on it), 20 pF on vbc.
* Wire loads: the route from the bias to the array's centre taps, ~200 um each (estimate).
* Decks .include spice/dac_opamp.sp, dac_ref.sp and dac_casbias.sp beside this file.
.subckt dac_bias avdd avss vref vdrv vbp vbc
XOA fb vref vdrv avdd avss dac_opamp
XREF avdd vbp vbc fb avss dac_ref
XCB avdd vbp vbc avss dac_casbias
XCVBP vbp avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbp decoupling
XCVBC vbc avdd cap_cmim w=115.42u l=115.42u ; 20 pF vbc decoupling
XCW1 vbp avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
XCW2 vbc avss cparasitic c=50f ; estimate: ~200 um bias-to-array route
.ends dac_bias
