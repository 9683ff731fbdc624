* two devices of two fingers each, one dummy, one capacitor (written for tests/test_merge_fingers.py)
.subckt cell avdd g1 g2 out
X0 out g1 mid avdd sg13_lv_pmos ad=1p pd=2u as=3p ps=6u w=4u l=0.5u pre_layout=0
X1 mid g1 out avdd sg13_lv_pmos ad=3p pd=6u as=1p ps=2u w=4u l=0.5u pre_layout=0
X2 avdd g2 mid avdd sg13_lv_pmos ad=5p pd=10u as=2p ps=4u w=8u l=1u pre_layout=0
X3 avdd avdd avdd avdd sg13_lv_pmos ad=5p pd=10u as=2p ps=4u w=8u l=1u pre_layout=0
X4 mid g2 avdd avdd sg13_lv_pmos ad=2p pd=4u as=5p ps=10u w=8u l=1u pre_layout=0
C0 out avdd 1e-15
.ends cell
