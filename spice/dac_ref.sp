* dac_ref: reference branch of the full-scale current loop
.subckt dac_ref avdd vbp vbc fb avss
* EIGHT UNIT REPLICAS (sizing/size_array.py): separate instances, so that their mismatch averages
XM1A xa vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2A fb vbc xa avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1B xb vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2B fb vbc xb avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1C xc vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2C fb vbc xc avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1D xd vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2D fb vbc xd avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1E xe vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2E fb vbc xe avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1F xf vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2F fb vbc xf avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1G xg vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2G fb vbc xg avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
XM1H xh vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; replica of dac_unit XM1
XM2H fb vbc xh avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; replica of dac_unit XM2
* RSET: the loop holds fb at vref, so each unit carries vref / (8 Rset); length checked by sizing/design/bias_rppd.sp
XRSET fb avss avss rppd w=4u l=40.72u b=0 ; 2.656 kohm (0.5 V / 188 uA) at 260 ohm/sq, heads counted (~10 squares, 4 um wide for area)
.ends dac_ref
