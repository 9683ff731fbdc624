* dac_unit: one LSB current source of the 16x16 array, 23.53 uA out of port d.
* Ports: avdd (supply, source and body of both devices), vbp (M1 gate, from the current loop),
*        vbc (M2 cascode gate, from dac_casbias), d (cascode drain, joins the slot's cs line).
* XM1 is the source (gm/ID 9), XM2 its cascode (gm/ID 16); both bodies at avdd.
* Sizes from sizing/size_array.py on the gm/ID tables build/tables/ss_1p08V_0C (headroom corner,
* rule R1) with M1's length the shortest that keeps sigma(I)/I <= 0.65% at ss_1p08V_0C and
* tt_1p20V_27C (kit mismatch: Vt, current factor, sigma_W 4 nm, sigma_L 2 nm); docs/design/array.md.
* as/ad/ps/pd are left out: the kit's subckt computes the junction areas from w and ng (its
* pre-layout formula). No wire load here: the array's row and column wires are in dac_array.
.subckt dac_unit avdd vbp vbc d
XM1 s2 vbp avdd avdd sg13_lv_pmos w=12.26u l=0.95u ng=2 m=1 ; gm/ID 9 at ss 0 C (Vdsat 196 mV); shortest L with sigma(I)/I 0.63% ss, 0.60% tt <= 0.65%
XM2 d vbc s2 avdd sg13_lv_pmos w=21.34u l=0.35u ng=2 m=1 ; cascode gm/ID 16 at ss 0 C, vsb 0.3 (Vdsat 134 mV); short L for low vbc and cs capacitance
.ends dac_unit
