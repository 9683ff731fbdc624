* dac_opamp: two-stage Miller op-amp of the full-scale current loop.
* Ports: inp (non-inverting input: fb, the voltage on Rset), inn (inverting input: vref, 0.5 V),
*        out (drives vbp; range avdd-0.75 .. avdd-0.35 V), avdd, avss.
* Stage 1: NMOS pair XM1 (inn) / XM2 (inp), long L (Vth ~0.2 V) in weak inversion at vcm 0.5 V,
* PMOS mirror load XM3/XM4, tail XM5. Stage 2: PMOS common source XM6 with NMOS sink XM7.
* Miller compensation XCC in series with the zero resistor XRZ (rppd), from stage-1 output o1
* to out. Own bias: rppd XRB from avdd into the NMOS diode XMB (no zero-current state; it does
* not depend on vbp); XM5 and XM7 mirror XMB at its current density. The bias moves with avdd
* and the rppd sheet resistance (~1.7x across the corners), and so do gm1 and gm6 together.
* Polarity: fb up -> o1 down -> XM6 on harder -> out (vbp) up -> reference current down.
* Sizes from sizing/size_bias.py on build/tables/tt_1p20V_27C (loop crossover 0.5 MHz with
* gm_ref x Rset from the unit's gm/ID, output pole 3.2 x crossover on C_vbp, Miller zero at
* 2 x the output pole); docs/design/bias.md. rppd lengths count the kit's head resistance.
* as/ad/ps/pd are left out: the kit's subckt computes the junction areas from w and ng (its
* pre-layout formula).
.subckt dac_opamp inp inn out avdd avss
XRB avdd nb avss rppd w=0.5u l=169.69u b=0 ; 86.3 kohm: 10 uA into XMB at tt
XMB nb nb avss avss sg13_lv_nmos w=5.71u l=2u ng=1 m=1 ; bias diode, 10 uA from rppd at gm/ID 12 (tt), long L
XM5 tail nb avss avss sg13_lv_nmos w=0.57u l=2u ng=1 m=1 ; tail 1.00 uA: XMB density
XM1 n1 inn tail avss sg13_lv_nmos w=3.62u l=4u ng=1 m=1 ; input (inn), gm/ID 22 at 0.50 uA: gm1 11 uS for 0.5 MHz crossover with Cc 15 pF
XM2 o1 inp tail avss sg13_lv_nmos w=3.62u l=4u ng=1 m=1 ; input (inp), matches XM1
XM3 n1 n1 avdd avdd sg13_lv_pmos w=0.98u l=2u ng=1 m=1 ; mirror diode, gm/ID 11.2: Vsg equal to XM6's at tt (no systematic offset), long L
XM4 o1 n1 avdd avdd sg13_lv_pmos w=0.98u l=2u ng=1 m=1 ; mirror, matches XM3
XM6 out o1 avdd avdd sg13_lv_pmos w=22.22u l=0.5u ng=2 m=1 ; second stage, gm 0.44 mS at gm/ID 12 (36 uA): output pole 3.2 x crossover on C_vbp 43 pF
XM7 out nb avss avss sg13_lv_nmos w=20.72u l=2u ng=2 m=1 ; second-stage sink 36 uA: XMB density
XRZ o1 nz avss rppd w=1u l=21.57u b=0 ; 5.6 kohm: Miller zero at 2 x the output pole
XCC nz out cap_cmim w=99.95u l=99.95u ; 15 pF Miller capacitor
.ends dac_opamp
