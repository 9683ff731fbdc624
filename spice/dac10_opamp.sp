* dac10_opamp: two-stage Miller op-amp of the 10-bit's full-scale current loop
.subckt dac10_opamp inp inn out avdd avss
* OWN BIAS: the 8-bit's (dac_opamp); rppd from avdd, independent of vbp (no zero-current state)
XRB avdd nb avss rppd w=0.5u l=169.69u b=0 ; 86.3 kohm, heads counted: 10 uA into XMB at tt
XMB nb nb avss avss sg13_lv_nmos w=5.7u l=2u ng=10 m=1 ; bias diode, 10 uA from rppd at gm/ID 12 (tt), long L; 10 fingers of 0.57 um
* STAGE 1: the 8-bit's; NMOS pair in weak inversion at vcm 0.5 V, PMOS mirror load
* polarity: fb (inp) up -> o1 down -> XM6 on harder -> out (vbp) up -> reference current down
XM5 tail nb avss avss sg13_lv_nmos w=0.57u l=2u ng=1 m=1 ; tail 1.00 uA: 1 XMB finger
XM1 n1 inn tail avss sg13_lv_nmos w=3.26u l=4u ng=1 m=1 ; input (inn), gm/ID 22: gm1 9.88 uS; crossover aim 0.52 MHz with Cc 15 pF and the 10-bit's gm_ref Rset 5.00
XM2 o1 inp tail avss sg13_lv_nmos w=3.26u l=4u ng=1 m=1 ; input (inp), matches XM1
XM3 n1 n1 avdd avdd sg13_lv_pmos w=1.73u l=4u ng=1 m=1 ; mirror diode, gm/ID 11.1: Vsg equal to XM6's at tt (no systematic offset), long L
XM4 o1 n1 avdd avdd sg13_lv_pmos w=1.73u l=4u ng=1 m=1 ; mirror, matches XM3
* STAGE 2: out drives vbp, range avdd-0.75 .. avdd-0.35 V; sized for the 10-bit's C_vbp (sizing/size_bias10.py)
XM6 out o1 avdd avdd sg13_lv_pmos w=37.84u l=0.5u ng=4 m=1 ; second stage, gm 0.74 mS at gm/ID 12 (62 uA): output pole 3.2 x crossover on C_vbp 70.4 pF; fingers of 9.46 um (wider PMOS fingers fall off the model)
XM7 out nb avss avss sg13_lv_nmos w=35.34u l=2u ng=62 m=1 ; second-stage sink 62 uA: 62 XMB fingers
* MILLER COMPENSATION: Cc in series with the zero resistor (rppd, heads counted), o1 to out
XRZ o1 nz avss rppd w=1u l=17.28u b=0 ; 4.51 kohm: Miller zero at 2 x the output pole
XCC nz out cap_cmim w=99.95u l=99.95u ; 15 pF Miller capacitor
.ends dac10_opamp
