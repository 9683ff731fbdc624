* dac_ref: reference branch of the full-scale current loop.
* Ports: avdd, vbp (source gates, driven by the op-amp), vbc (cascode gates, from dac_casbias),
*        fb (the voltage on Rset, to the op-amp's inp), avss.
* Four replicas of the array's unit (XM1 source + XM2 cascode, the very W, L and ng of dac_unit,
* read from sizing/size_array.py), four separate instances so that their mismatch averages,
* sum 4 x 23.53 uA = 94.1 uA into the rppd Rset = 0.5 V / 94.1 uA = 5.31 kohm: the loop holds
* fb at vref, so each unit carries vref / (4 Rset). Rset's length counts the kit's rppd head
* resistance (sizing/size_bias.py, checked by sizing/design/bias_rppd.sp).
* as/ad/ps/pd are left out: the kit's subckt computes the junction areas from w and ng (its
* pre-layout formula).
.subckt dac_ref avdd vbp vbc fb avss
XM1A xa vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; replica of dac_unit XM1 (size_array.py)
XM2A fb vbc xa avdd sg13_lv_pmos w=21.34u l=0.35u ng=2 m=1 ; replica of dac_unit XM2 (size_array.py)
XM1B xb vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; replica of dac_unit XM1 (size_array.py)
XM2B fb vbc xb avdd sg13_lv_pmos w=21.34u l=0.35u ng=2 m=1 ; replica of dac_unit XM2 (size_array.py)
XM1C xc vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; replica of dac_unit XM1 (size_array.py)
XM2C fb vbc xc avdd sg13_lv_pmos w=21.34u l=0.35u ng=2 m=1 ; replica of dac_unit XM2 (size_array.py)
XM1D xd vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; replica of dac_unit XM1 (size_array.py)
XM2D fb vbc xd avdd sg13_lv_pmos w=21.34u l=0.35u ng=2 m=1 ; replica of dac_unit XM2 (size_array.py)
XRSET fb avss avss rppd w=2u l=40.84u b=0 ; Rset 5.312 kohm at 260 ohm/sq, heads counted (~20 squares)
.ends dac_ref
