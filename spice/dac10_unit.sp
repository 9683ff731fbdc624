* dac10_unit: one LSB current source of the 32 x 32 array
.subckt dac10_unit avdd vbp vbc d
* SOURCE XM1 AND CASCODE XM2: 5.865 uA out of d (sizing/size_array10.py)
XM1 s2 vbp avdd avdd sg13_lv_pmos w=5.26u l=1.2u ng=2 m=1 ; gm/ID 10.5 at ss 0 C (Vdsat 175 mV): R1 margin 66 mV at ss bcs 1.08 V 100 C with the loop's 6.42 uA; shortest L with sigma(I)/I 0.95% ss, 0.90% tt
XM2 d vbc s2 avdd sg13_lv_pmos w=6.6u l=0.25u ng=2 m=1 ; cascode gm/ID 19 at ss 0 C, vsb 0.3 (Vdsat 124 mV): the 8-bit's at a quarter of its current
.ends dac10_unit
