* dac_casbias: high-swing cascode bias; vbc keeps each unit's M1 at Vdsat + 50 mV.
* Ports: avdd, vbp (gate of the mirror XMP, from the current loop), vbc (cascode gate out), avss.
* XMP, one unit M1 at vbp, copies the unit current; the NMOS mirror XMN1/XMN2 sinks it from the
* diode XMD, so vbc = avdd - Vsg(XMD). XMD has M2's length and a current density chosen so that
* Vsg(XMD) - Vsg(M2) = Vdsat1 + 50 mV: M1's Vsd. Sized from the gm/ID tables at ss_1p08V_0C
* (headroom corner), then raised until every corner keeps 50 mV (sizing/size_bias.py; the
* per-corner table figures are in docs/design/bias.md). The branch starts once the op-amp pulls
* vbp down; with vbp at avdd it carries nothing and vbc rests at avdd (array off).
* as/ad/ps/pd are left out: the kit's subckt computes the junction areas from w and ng (its
* pre-layout formula).
.subckt dac_casbias avdd vbp vbc avss
XMP nc vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; unit XM1 size at vbp: the branch current tracks the unit current
XMN1 nc nc avss avss sg13_lv_nmos w=13.42u l=2u ng=2 m=1 ; NMOS mirror diode, gm/ID 12 (tt), long L
XMN2 vbc nc avss avss sg13_lv_nmos w=13.42u l=2u ng=2 m=1 ; mirror, matches XMN1
XMD vbc vbc avdd avdd sg13_lv_pmos w=1.28u l=0.35u ng=2 m=1 ; vbc diode: Vsg(M2) + Vdsat1 + 50 mV at ss 0 C (+24 mV: 50 mV at every corner in simulation)
.ends dac_casbias
