* dac_latch operating point with rst_n low: every node at a rail, gp high, gn low
* Design-time deck (sizing/sim.py sizing/design/latch_op.sp --corner NAME). Eight latches with
* rst_n low, d and clk held at each of their four combinations, weights 1 and 16, each gp/gn
* loaded by its dac_switch pair (spice/dac_switch.sp) into outputs held at 0.1 V, cs fed by wt x
* 23.53 uA (bench-side stand-in of the array). .op, then every internal node of every latch is
* printed with its fraction of dvdd; a node between 5% and 95% counts as mid-rail. Prints
* op_midrail = (count) and op_wrong = (latches whose gp is not high or gn not low).
.include spice/dac_latch.sp
.include spice/dac_switch.sp
.param sup={dvdd}
vdd dvdd 0 {sup}
vrst rst_n 0 0
vlo lo 0 0
vhi hi 0 {sup}
vout outp 0 0.1
voun outn 0 0.1
XL1 lo lo rst_n gp1 gn1 dvdd 0 dvdd 0 dac_latch wt=1
XS1 cs1 gp1 gn1 outp outn dac_switch wt=1
Ics1 dvdd cs1 23.53u
XL2 lo hi rst_n gp2 gn2 dvdd 0 dvdd 0 dac_latch wt=1
XS2 cs2 gp2 gn2 outp outn dac_switch wt=1
Ics2 dvdd cs2 23.53u
XL3 hi lo rst_n gp3 gn3 dvdd 0 dvdd 0 dac_latch wt=1
XS3 cs3 gp3 gn3 outp outn dac_switch wt=1
Ics3 dvdd cs3 23.53u
XL4 hi hi rst_n gp4 gn4 dvdd 0 dvdd 0 dac_latch wt=1
XS4 cs4 gp4 gn4 outp outn dac_switch wt=1
Ics4 dvdd cs4 23.53u
XL5 lo lo rst_n gp5 gn5 dvdd 0 dvdd 0 dac_latch wt=16
XS5 cs5 gp5 gn5 outp outn dac_switch wt=16
Ics5 dvdd cs5 376.48u
XL6 lo hi rst_n gp6 gn6 dvdd 0 dvdd 0 dac_latch wt=16
XS6 cs6 gp6 gn6 outp outn dac_switch wt=16
Ics6 dvdd cs6 376.48u
XL7 hi lo rst_n gp7 gn7 dvdd 0 dvdd 0 dac_latch wt=16
XS7 cs7 gp7 gn7 outp outn dac_switch wt=16
Ics7 dvdd cs7 376.48u
XL8 hi hi rst_n gp8 gn8 dvdd 0 dvdd 0 dac_latch wt=16
XS8 cs8 gp8 gn8 outp outn dac_switch wt=16
Ics8 dvdd cs8 376.48u
.control
op
let mid = 0
let wrong = 0
let f = v(xl1.ck)/v(dvdd)
echo latch1 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 ck
end
let f = v(xl1.c_s)/v(dvdd)
echo latch1 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 c_s
end
let f = v(xl1.rst)/v(dvdd)
echo latch1 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 rst
end
let f = v(xl1.db)/v(dvdd)
echo latch1 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 db
end
let f = v(xl1.p_a)/v(dvdd)
echo latch1 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_a
end
let f = v(xl1.p_x)/v(dvdd)
echo latch1 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_x
end
let f = v(xl1.p_e)/v(dvdd)
echo latch1 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_e
end
let f = v(xl1.p_y)/v(dvdd)
echo latch1 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_y
end
let f = v(xl1.p_f)/v(dvdd)
echo latch1 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_f
end
let f = v(xl1.p_g)/v(dvdd)
echo latch1 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 p_g
end
let f = v(xl1.q_p)/v(dvdd)
echo latch1 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 q_p
end
let f = v(xl1.n_a)/v(dvdd)
echo latch1 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_a
end
let f = v(xl1.n_x)/v(dvdd)
echo latch1 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_x
end
let f = v(xl1.n_e)/v(dvdd)
echo latch1 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_e
end
let f = v(xl1.n_y)/v(dvdd)
echo latch1 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_y
end
let f = v(xl1.n_f)/v(dvdd)
echo latch1 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_f
end
let f = v(xl1.n_g)/v(dvdd)
echo latch1 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 n_g
end
let f = v(xl1.q_n)/v(dvdd)
echo latch1 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 q_n
end
let f = v(xl1.a_1)/v(dvdd)
echo latch1 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 a_1
end
let f = v(xl1.a_2)/v(dvdd)
echo latch1 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 a_2
end
let f = v(xl1.a_3)/v(dvdd)
echo latch1 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 a_3
end
let f = v(xl1.b_1)/v(dvdd)
echo latch1 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 b_1
end
let f = v(xl1.b_2)/v(dvdd)
echo latch1 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 b_2
end
let f = v(xl1.b_3)/v(dvdd)
echo latch1 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 b_3
end
let f = v(gp1)/v(dvdd)
echo latch1 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 gp
end
let f = v(gn1)/v(dvdd)
echo latch1 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch1 gn
end
if v(gp1) < 0.95*v(dvdd) or v(gn1) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl2.ck)/v(dvdd)
echo latch2 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 ck
end
let f = v(xl2.c_s)/v(dvdd)
echo latch2 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 c_s
end
let f = v(xl2.rst)/v(dvdd)
echo latch2 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 rst
end
let f = v(xl2.db)/v(dvdd)
echo latch2 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 db
end
let f = v(xl2.p_a)/v(dvdd)
echo latch2 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_a
end
let f = v(xl2.p_x)/v(dvdd)
echo latch2 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_x
end
let f = v(xl2.p_e)/v(dvdd)
echo latch2 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_e
end
let f = v(xl2.p_y)/v(dvdd)
echo latch2 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_y
end
let f = v(xl2.p_f)/v(dvdd)
echo latch2 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_f
end
let f = v(xl2.p_g)/v(dvdd)
echo latch2 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 p_g
end
let f = v(xl2.q_p)/v(dvdd)
echo latch2 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 q_p
end
let f = v(xl2.n_a)/v(dvdd)
echo latch2 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_a
end
let f = v(xl2.n_x)/v(dvdd)
echo latch2 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_x
end
let f = v(xl2.n_e)/v(dvdd)
echo latch2 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_e
end
let f = v(xl2.n_y)/v(dvdd)
echo latch2 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_y
end
let f = v(xl2.n_f)/v(dvdd)
echo latch2 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_f
end
let f = v(xl2.n_g)/v(dvdd)
echo latch2 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 n_g
end
let f = v(xl2.q_n)/v(dvdd)
echo latch2 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 q_n
end
let f = v(xl2.a_1)/v(dvdd)
echo latch2 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 a_1
end
let f = v(xl2.a_2)/v(dvdd)
echo latch2 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 a_2
end
let f = v(xl2.a_3)/v(dvdd)
echo latch2 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 a_3
end
let f = v(xl2.b_1)/v(dvdd)
echo latch2 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 b_1
end
let f = v(xl2.b_2)/v(dvdd)
echo latch2 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 b_2
end
let f = v(xl2.b_3)/v(dvdd)
echo latch2 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 b_3
end
let f = v(gp2)/v(dvdd)
echo latch2 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 gp
end
let f = v(gn2)/v(dvdd)
echo latch2 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch2 gn
end
if v(gp2) < 0.95*v(dvdd) or v(gn2) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl3.ck)/v(dvdd)
echo latch3 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 ck
end
let f = v(xl3.c_s)/v(dvdd)
echo latch3 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 c_s
end
let f = v(xl3.rst)/v(dvdd)
echo latch3 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 rst
end
let f = v(xl3.db)/v(dvdd)
echo latch3 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 db
end
let f = v(xl3.p_a)/v(dvdd)
echo latch3 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_a
end
let f = v(xl3.p_x)/v(dvdd)
echo latch3 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_x
end
let f = v(xl3.p_e)/v(dvdd)
echo latch3 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_e
end
let f = v(xl3.p_y)/v(dvdd)
echo latch3 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_y
end
let f = v(xl3.p_f)/v(dvdd)
echo latch3 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_f
end
let f = v(xl3.p_g)/v(dvdd)
echo latch3 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 p_g
end
let f = v(xl3.q_p)/v(dvdd)
echo latch3 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 q_p
end
let f = v(xl3.n_a)/v(dvdd)
echo latch3 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_a
end
let f = v(xl3.n_x)/v(dvdd)
echo latch3 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_x
end
let f = v(xl3.n_e)/v(dvdd)
echo latch3 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_e
end
let f = v(xl3.n_y)/v(dvdd)
echo latch3 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_y
end
let f = v(xl3.n_f)/v(dvdd)
echo latch3 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_f
end
let f = v(xl3.n_g)/v(dvdd)
echo latch3 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 n_g
end
let f = v(xl3.q_n)/v(dvdd)
echo latch3 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 q_n
end
let f = v(xl3.a_1)/v(dvdd)
echo latch3 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 a_1
end
let f = v(xl3.a_2)/v(dvdd)
echo latch3 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 a_2
end
let f = v(xl3.a_3)/v(dvdd)
echo latch3 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 a_3
end
let f = v(xl3.b_1)/v(dvdd)
echo latch3 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 b_1
end
let f = v(xl3.b_2)/v(dvdd)
echo latch3 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 b_2
end
let f = v(xl3.b_3)/v(dvdd)
echo latch3 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 b_3
end
let f = v(gp3)/v(dvdd)
echo latch3 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 gp
end
let f = v(gn3)/v(dvdd)
echo latch3 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch3 gn
end
if v(gp3) < 0.95*v(dvdd) or v(gn3) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl4.ck)/v(dvdd)
echo latch4 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 ck
end
let f = v(xl4.c_s)/v(dvdd)
echo latch4 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 c_s
end
let f = v(xl4.rst)/v(dvdd)
echo latch4 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 rst
end
let f = v(xl4.db)/v(dvdd)
echo latch4 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 db
end
let f = v(xl4.p_a)/v(dvdd)
echo latch4 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_a
end
let f = v(xl4.p_x)/v(dvdd)
echo latch4 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_x
end
let f = v(xl4.p_e)/v(dvdd)
echo latch4 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_e
end
let f = v(xl4.p_y)/v(dvdd)
echo latch4 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_y
end
let f = v(xl4.p_f)/v(dvdd)
echo latch4 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_f
end
let f = v(xl4.p_g)/v(dvdd)
echo latch4 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 p_g
end
let f = v(xl4.q_p)/v(dvdd)
echo latch4 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 q_p
end
let f = v(xl4.n_a)/v(dvdd)
echo latch4 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_a
end
let f = v(xl4.n_x)/v(dvdd)
echo latch4 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_x
end
let f = v(xl4.n_e)/v(dvdd)
echo latch4 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_e
end
let f = v(xl4.n_y)/v(dvdd)
echo latch4 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_y
end
let f = v(xl4.n_f)/v(dvdd)
echo latch4 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_f
end
let f = v(xl4.n_g)/v(dvdd)
echo latch4 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 n_g
end
let f = v(xl4.q_n)/v(dvdd)
echo latch4 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 q_n
end
let f = v(xl4.a_1)/v(dvdd)
echo latch4 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 a_1
end
let f = v(xl4.a_2)/v(dvdd)
echo latch4 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 a_2
end
let f = v(xl4.a_3)/v(dvdd)
echo latch4 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 a_3
end
let f = v(xl4.b_1)/v(dvdd)
echo latch4 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 b_1
end
let f = v(xl4.b_2)/v(dvdd)
echo latch4 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 b_2
end
let f = v(xl4.b_3)/v(dvdd)
echo latch4 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 b_3
end
let f = v(gp4)/v(dvdd)
echo latch4 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 gp
end
let f = v(gn4)/v(dvdd)
echo latch4 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch4 gn
end
if v(gp4) < 0.95*v(dvdd) or v(gn4) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl5.ck)/v(dvdd)
echo latch5 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 ck
end
let f = v(xl5.c_s)/v(dvdd)
echo latch5 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 c_s
end
let f = v(xl5.rst)/v(dvdd)
echo latch5 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 rst
end
let f = v(xl5.db)/v(dvdd)
echo latch5 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 db
end
let f = v(xl5.p_a)/v(dvdd)
echo latch5 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_a
end
let f = v(xl5.p_x)/v(dvdd)
echo latch5 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_x
end
let f = v(xl5.p_e)/v(dvdd)
echo latch5 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_e
end
let f = v(xl5.p_y)/v(dvdd)
echo latch5 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_y
end
let f = v(xl5.p_f)/v(dvdd)
echo latch5 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_f
end
let f = v(xl5.p_g)/v(dvdd)
echo latch5 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 p_g
end
let f = v(xl5.q_p)/v(dvdd)
echo latch5 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 q_p
end
let f = v(xl5.n_a)/v(dvdd)
echo latch5 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_a
end
let f = v(xl5.n_x)/v(dvdd)
echo latch5 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_x
end
let f = v(xl5.n_e)/v(dvdd)
echo latch5 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_e
end
let f = v(xl5.n_y)/v(dvdd)
echo latch5 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_y
end
let f = v(xl5.n_f)/v(dvdd)
echo latch5 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_f
end
let f = v(xl5.n_g)/v(dvdd)
echo latch5 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 n_g
end
let f = v(xl5.q_n)/v(dvdd)
echo latch5 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 q_n
end
let f = v(xl5.a_1)/v(dvdd)
echo latch5 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 a_1
end
let f = v(xl5.a_2)/v(dvdd)
echo latch5 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 a_2
end
let f = v(xl5.a_3)/v(dvdd)
echo latch5 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 a_3
end
let f = v(xl5.b_1)/v(dvdd)
echo latch5 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 b_1
end
let f = v(xl5.b_2)/v(dvdd)
echo latch5 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 b_2
end
let f = v(xl5.b_3)/v(dvdd)
echo latch5 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 b_3
end
let f = v(gp5)/v(dvdd)
echo latch5 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 gp
end
let f = v(gn5)/v(dvdd)
echo latch5 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch5 gn
end
if v(gp5) < 0.95*v(dvdd) or v(gn5) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl6.ck)/v(dvdd)
echo latch6 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 ck
end
let f = v(xl6.c_s)/v(dvdd)
echo latch6 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 c_s
end
let f = v(xl6.rst)/v(dvdd)
echo latch6 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 rst
end
let f = v(xl6.db)/v(dvdd)
echo latch6 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 db
end
let f = v(xl6.p_a)/v(dvdd)
echo latch6 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_a
end
let f = v(xl6.p_x)/v(dvdd)
echo latch6 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_x
end
let f = v(xl6.p_e)/v(dvdd)
echo latch6 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_e
end
let f = v(xl6.p_y)/v(dvdd)
echo latch6 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_y
end
let f = v(xl6.p_f)/v(dvdd)
echo latch6 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_f
end
let f = v(xl6.p_g)/v(dvdd)
echo latch6 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 p_g
end
let f = v(xl6.q_p)/v(dvdd)
echo latch6 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 q_p
end
let f = v(xl6.n_a)/v(dvdd)
echo latch6 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_a
end
let f = v(xl6.n_x)/v(dvdd)
echo latch6 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_x
end
let f = v(xl6.n_e)/v(dvdd)
echo latch6 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_e
end
let f = v(xl6.n_y)/v(dvdd)
echo latch6 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_y
end
let f = v(xl6.n_f)/v(dvdd)
echo latch6 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_f
end
let f = v(xl6.n_g)/v(dvdd)
echo latch6 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 n_g
end
let f = v(xl6.q_n)/v(dvdd)
echo latch6 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 q_n
end
let f = v(xl6.a_1)/v(dvdd)
echo latch6 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 a_1
end
let f = v(xl6.a_2)/v(dvdd)
echo latch6 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 a_2
end
let f = v(xl6.a_3)/v(dvdd)
echo latch6 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 a_3
end
let f = v(xl6.b_1)/v(dvdd)
echo latch6 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 b_1
end
let f = v(xl6.b_2)/v(dvdd)
echo latch6 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 b_2
end
let f = v(xl6.b_3)/v(dvdd)
echo latch6 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 b_3
end
let f = v(gp6)/v(dvdd)
echo latch6 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 gp
end
let f = v(gn6)/v(dvdd)
echo latch6 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch6 gn
end
if v(gp6) < 0.95*v(dvdd) or v(gn6) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl7.ck)/v(dvdd)
echo latch7 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 ck
end
let f = v(xl7.c_s)/v(dvdd)
echo latch7 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 c_s
end
let f = v(xl7.rst)/v(dvdd)
echo latch7 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 rst
end
let f = v(xl7.db)/v(dvdd)
echo latch7 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 db
end
let f = v(xl7.p_a)/v(dvdd)
echo latch7 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_a
end
let f = v(xl7.p_x)/v(dvdd)
echo latch7 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_x
end
let f = v(xl7.p_e)/v(dvdd)
echo latch7 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_e
end
let f = v(xl7.p_y)/v(dvdd)
echo latch7 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_y
end
let f = v(xl7.p_f)/v(dvdd)
echo latch7 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_f
end
let f = v(xl7.p_g)/v(dvdd)
echo latch7 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 p_g
end
let f = v(xl7.q_p)/v(dvdd)
echo latch7 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 q_p
end
let f = v(xl7.n_a)/v(dvdd)
echo latch7 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_a
end
let f = v(xl7.n_x)/v(dvdd)
echo latch7 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_x
end
let f = v(xl7.n_e)/v(dvdd)
echo latch7 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_e
end
let f = v(xl7.n_y)/v(dvdd)
echo latch7 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_y
end
let f = v(xl7.n_f)/v(dvdd)
echo latch7 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_f
end
let f = v(xl7.n_g)/v(dvdd)
echo latch7 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 n_g
end
let f = v(xl7.q_n)/v(dvdd)
echo latch7 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 q_n
end
let f = v(xl7.a_1)/v(dvdd)
echo latch7 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 a_1
end
let f = v(xl7.a_2)/v(dvdd)
echo latch7 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 a_2
end
let f = v(xl7.a_3)/v(dvdd)
echo latch7 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 a_3
end
let f = v(xl7.b_1)/v(dvdd)
echo latch7 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 b_1
end
let f = v(xl7.b_2)/v(dvdd)
echo latch7 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 b_2
end
let f = v(xl7.b_3)/v(dvdd)
echo latch7 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 b_3
end
let f = v(gp7)/v(dvdd)
echo latch7 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 gp
end
let f = v(gn7)/v(dvdd)
echo latch7 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch7 gn
end
if v(gp7) < 0.95*v(dvdd) or v(gn7) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
let f = v(xl8.ck)/v(dvdd)
echo latch8 ck $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 ck
end
let f = v(xl8.c_s)/v(dvdd)
echo latch8 c_s $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 c_s
end
let f = v(xl8.rst)/v(dvdd)
echo latch8 rst $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 rst
end
let f = v(xl8.db)/v(dvdd)
echo latch8 db $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 db
end
let f = v(xl8.p_a)/v(dvdd)
echo latch8 p_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_a
end
let f = v(xl8.p_x)/v(dvdd)
echo latch8 p_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_x
end
let f = v(xl8.p_e)/v(dvdd)
echo latch8 p_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_e
end
let f = v(xl8.p_y)/v(dvdd)
echo latch8 p_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_y
end
let f = v(xl8.p_f)/v(dvdd)
echo latch8 p_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_f
end
let f = v(xl8.p_g)/v(dvdd)
echo latch8 p_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 p_g
end
let f = v(xl8.q_p)/v(dvdd)
echo latch8 q_p $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 q_p
end
let f = v(xl8.n_a)/v(dvdd)
echo latch8 n_a $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_a
end
let f = v(xl8.n_x)/v(dvdd)
echo latch8 n_x $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_x
end
let f = v(xl8.n_e)/v(dvdd)
echo latch8 n_e $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_e
end
let f = v(xl8.n_y)/v(dvdd)
echo latch8 n_y $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_y
end
let f = v(xl8.n_f)/v(dvdd)
echo latch8 n_f $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_f
end
let f = v(xl8.n_g)/v(dvdd)
echo latch8 n_g $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 n_g
end
let f = v(xl8.q_n)/v(dvdd)
echo latch8 q_n $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 q_n
end
let f = v(xl8.a_1)/v(dvdd)
echo latch8 a_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 a_1
end
let f = v(xl8.a_2)/v(dvdd)
echo latch8 a_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 a_2
end
let f = v(xl8.a_3)/v(dvdd)
echo latch8 a_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 a_3
end
let f = v(xl8.b_1)/v(dvdd)
echo latch8 b_1 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 b_1
end
let f = v(xl8.b_2)/v(dvdd)
echo latch8 b_2 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 b_2
end
let f = v(xl8.b_3)/v(dvdd)
echo latch8 b_3 $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 b_3
end
let f = v(gp8)/v(dvdd)
echo latch8 gp $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 gp
end
let f = v(gn8)/v(dvdd)
echo latch8 gn $&f
if f > 0.05 and f < 0.95
  let mid = mid + 1
  echo MIDRAIL latch8 gn
end
if v(gp8) < 0.95*v(dvdd) or v(gn8) > 0.05*v(dvdd)
  let wrong = wrong + 1
end
echo op_midrail = $&mid
echo op_wrong = $&wrong
.endc
.end
