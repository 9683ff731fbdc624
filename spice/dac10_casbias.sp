* dac10_casbias: high-swing cascode bias of the 10-bit's array: vbc holds each unit's M1 at Vdsat + 50 mV
.subckt dac10_casbias avdd vbp vbc avss
* EIGHT-UNIT BRANCH: XMP copies eight unit currents (46.9 uA, the 8-bit's branch current), the NMOS mirror sinks it from the vbc diode
* no start-up path: with vbp at avdd the branch carries nothing and vbc rests at avdd (array off)
XMP nc vbp avdd avdd sg13_lv_pmos w=42.08u l=1.2u ng=16 m=1 ; 8 unit XM1s (the unit's fingers) at vbp: the branch current tracks the unit current
XMN1 nc nc avss avss sg13_lv_nmos w=52.52u l=4u ng=4 m=1 ; NMOS mirror diode, gm/ID 12 (tt), long L: 0.85 mV of sigma(vbc) with XMN2
XMN2 vbc nc avss avss sg13_lv_nmos w=52.52u l=4u ng=4 m=1 ; mirror, matches XMN1
* VBC DIODE (sizing/size_bias10.py: tables at ss_1p08V_0C, then the per-corner SIM_GAP)
XMD vbc vbc avdd avdd sg13_lv_pmos w=8.32u l=1u ng=4 m=1 ; vbc diode: Vsg 774 mV = Vsg(M2) 545 + Vdsat1 + 50 mV at ss_1p08V_0C + 4 mV so every corner keeps 50 mV + 3 sigma (gm/ID 5.3); sigma(vbc) 1.34 mV
.ends dac10_casbias
