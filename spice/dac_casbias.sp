* dac_casbias: high-swing cascode bias: vbc holds each unit's M1 at Vdsat + 50 mV
.subckt dac_casbias avdd vbp vbc avss
* TWO-UNIT BRANCH: XMP copies twice the unit current, the NMOS mirror sinks it from the vbc diode
* no start-up path: with vbp at avdd the branch carries nothing and vbc rests at avdd (array off)
XMP nc vbp avdd avdd sg13_lv_pmos w=31.04u l=0.95u ng=4 m=1 ; 2 unit XM1s (the unit's fingers) at vbp: the branch current tracks the unit current
XMN1 nc nc avss avss sg13_lv_nmos w=52.68u l=4u ng=4 m=1 ; NMOS mirror diode, gm/ID 12 (tt), long L: 0.89 mV of sigma(vbc) with XMN2
XMN2 vbc nc avss avss sg13_lv_nmos w=52.68u l=4u ng=4 m=1 ; mirror, matches XMN1
* VBC DIODE (sizing/size_bias.py: tables at ss_1p08V_0C, then the per-corner SIM_GAP)
XMD vbc vbc avdd avdd sg13_lv_pmos w=7.68u l=1u ng=4 m=1 ; vbc diode: Vsg 789 mV = Vsg(M2) 545 + Vdsat1 + 50 mV at ss_1p08V_0C + 12 mV so every corner keeps 50 mV + 3 sigma (gm/ID 5.1); sigma(Vt) 0.79 mV, sigma(vbc) 1.49 mV in all
.ends dac_casbias
