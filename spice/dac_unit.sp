* dac_unit: one LSB current source of the 16 x 16 array
.subckt dac_unit avdd vbp vbc d
* SOURCE XM1 AND CASCODE XM2: 23.53 uA out of d (sizing/size_array.py)
XM1 s2 vbp avdd avdd sg13_lv_pmos w=15.52u l=0.95u ng=2 m=1 ; gm/ID 10 at ss 0 C (Vdsat 181 mV): R1 margin at ss 100 C; shortest L with sigma(I)/I 0.62% ss, 0.59% tt <= 0.65%
XM2 d vbc s2 avdd sg13_lv_pmos w=26.48u l=0.25u ng=2 m=1 ; cascode gm/ID 19 at ss 0 C, vsb 0.3 (Vdsat 124 mV): R1 margin at ss 100 C; short L for low vbc and cs capacitance
.ends dac_unit
