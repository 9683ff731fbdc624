* dac10_ref: reference branch of the 10-bit's full-scale current loop
.subckt dac10_ref avdd vbp vbc fb avss
* 32 UNIT REPLICAS (sizing/size_bias10.py): separate instances, so that their mismatch averages
XM1_01 x01 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_01 fb vbc x01 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_02 x02 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_02 fb vbc x02 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_03 x03 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_03 fb vbc x03 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_04 x04 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_04 fb vbc x04 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_05 x05 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_05 fb vbc x05 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_06 x06 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_06 fb vbc x06 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_07 x07 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_07 fb vbc x07 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_08 x08 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_08 fb vbc x08 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_09 x09 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_09 fb vbc x09 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_10 x10 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_10 fb vbc x10 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_11 x11 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_11 fb vbc x11 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_12 x12 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_12 fb vbc x12 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_13 x13 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_13 fb vbc x13 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_14 x14 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_14 fb vbc x14 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_15 x15 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_15 fb vbc x15 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_16 x16 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_16 fb vbc x16 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_17 x17 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_17 fb vbc x17 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_18 x18 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_18 fb vbc x18 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_19 x19 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_19 fb vbc x19 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_20 x20 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_20 fb vbc x20 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_21 x21 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_21 fb vbc x21 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_22 x22 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_22 fb vbc x22 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_23 x23 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_23 fb vbc x23 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_24 x24 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_24 fb vbc x24 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_25 x25 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_25 fb vbc x25 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_26 x26 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_26 fb vbc x26 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_27 x27 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_27 fb vbc x27 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_28 x28 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_28 fb vbc x28 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_29 x29 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_29 fb vbc x29 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_30 x30 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_30 fb vbc x30 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_31 x31 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_31 fb vbc x31 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
XM1_32 x32 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; replica of dac10_unit XM1
XM2_32 fb vbc x32 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; replica of dac10_unit XM2
* RSET: the loop holds fb at vref, so each unit carries vref / (32 Rset); the 8-bit's 2.656 kohm would carry 0.30% more
XRSET fb avss avss rppd w=4u l=40.84u b=0 ; 2.664 kohm (0.5 V / 187.7 uA) at 260 ohm/sq, heads counted (~10 squares, 4 um wide for area)
.ends dac10_ref
