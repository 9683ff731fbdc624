* dac_latch hold with the clock stopped for 20 us, high and low, and the restart
* Design-time deck (sizing/sim.py sizing/design/latch_hold.sp --corner NAME). Six latches of weight
* 1, each loading its dac_switch pair into outputs held at 0.1 V, cs fed by 23.53 uA. Two clocks
* from kit sg13g2_buf_4: clkh runs at 200 MHz (launching edges at 3.5, 8.5, 13.5, 18.5 ns) and stops
* high from 21 ns to 20021 ns; clkl stops low from 18.5 ns to 20018.5 ns; both then run 4 cycles
* (launching edges from 20021 ns). rst_n low until 7 ns.
*   h0, h1  clkh, d held at 0 and at 1
*   c01, c10  clkh, d moves 0 -> 1 and 1 -> 0 at 21.3 ns, after the rising edge that stops the
*             clock: the latch holds the old value through the stop and launches the new one on
*             the first falling edge after it
*   l0, l1  clkl, d held at 0 and at 1
* Prints each latch's gp and gn at the stop's end (1 ns before the restart), their peak-to-peak from
* the restart to the end (unchanged data: no movement), c01's and c10's final levels, and
* hold_wrong = the held values (0, 1) with any gp or gn more than 10% of dvdd from its state at the
* stop's end, new_wrong = the latches of c01 and c10 whose final gp or gn is more than 10% of dvdd
* from the new state.
.include spice/dac_latch.sp
.include spice/dac_switch.sp
.include sg13g2_stdcell.spice
.param sup={dvdd}
vdd dvdd 0 {sup}
vdb dvdb 0 {sup}
vss dvss 0 0
vout outp 0 0.1
voun outn 0 0.1
vckh ckh_src 0 pwl(0n 0 1n 0 1.05n {sup} 3.5n {sup} 3.55n 0 6n 0 6.05n {sup} 8.5n {sup} 8.55n 0 11n 0 11.05n {sup} 13.5n {sup} 13.55n 0 16n 0 16.05n {sup} 18.5n {sup} 18.55n 0 21n 0 21.05n {sup} 20021n {sup} 20021n 0 20023.5n 0 20023.5n {sup} 20026n {sup} 20026n 0 20028.5n 0 20028.5n {sup} 20031n {sup} 20031n 0 20033.5n 0 20033.5n {sup} 20036n {sup} 20036n 0 20038.5n 0 20038.5n {sup} 20041n {sup} 20041n 0)
Xckh clkh ckh_src dvdb dvss sg13g2_buf_4
vckl ckl_src 0 pwl(0n 0 1n 0 1.05n {sup} 3.5n {sup} 3.55n 0 6n 0 6.05n {sup} 8.5n {sup} 8.55n 0 11n 0 11.05n {sup} 13.5n {sup} 13.55n 0 16n 0 16.05n {sup} 18.5n {sup} 18.55n 0 20018.5n 0 20018.5n {sup} 20021n {sup} 20021n 0 20023.5n 0 20023.5n {sup} 20026n {sup} 20026n 0 20028.5n 0 20028.5n {sup} 20031n {sup} 20031n 0 20033.5n 0 20033.5n {sup} 20036n {sup} 20036n 0 20038.5n 0 20038.5n {sup} 20041n {sup} 20041n 0)
Xckl clkl ckl_src dvdb dvss sg13g2_buf_4
vrst rst_src 0 pwl(0 0 6.95n 0 7.0n {sup})
Xrb1 rst_b rst_src dvdb dvss sg13g2_inv_1
Xrb2 rst_n rst_b dvdb dvss sg13g2_inv_1
vd0 d0 0 0
vd1 d1 0 {sup}
vd01 d01 0 pwl(0 0 21.3n 0 21.35n {sup})
vd10 d10 0 pwl(0 {sup} 21.3n {sup} 21.35n 0)
.subckt slice d clk rst_n outp outn dvdd dvss
XL d clk rst_n gp gn dvdd dvss dvdd dvss dac_latch wt=1
XS cs gp gn outp outn dac_switch wt=1
Ics dvdd cs 23.53u
.ends
Xh0 d0 clkh rst_n outp outn dvdd dvss slice
Xh1 d1 clkh rst_n outp outn dvdd dvss slice
Xc01 d01 clkh rst_n outp outn dvdd dvss slice
Xc10 d10 clkh rst_n outp outn dvdd dvss slice
Xl0 d0 clkl rst_n outp outn dvdd dvss slice
Xl1 d1 clkl rst_n outp outn dvdd dvss slice
.control
save v(xh0.gp) v(xh0.gn) v(xh1.gp) v(xh1.gn) v(xc01.gp) v(xc01.gn) v(xc10.gp) v(xc10.gn) v(xl0.gp) v(xl0.gn) v(xl1.gp) v(xl1.gn) v(dvdd)
option method=gear reltol=1e-4
tran 10p 20044n 0 1n
let vdd = v(dvdd)[0]
let hold_wrong = 0
let new_wrong = 0
* HELD STATE: d = 0 -> gp high, gn low; d = 1 -> gp low, gn high (c01 holds 0, c10 holds 1)
meas tran h0_gp_end find v(xh0.gp) at=20020n
meas tran h0_gn_end find v(xh0.gn) at=20020n
meas tran h1_gp_end find v(xh1.gp) at=20020n
meas tran h1_gn_end find v(xh1.gn) at=20020n
meas tran c01_gp_end find v(xc01.gp) at=20020n
meas tran c01_gn_end find v(xc01.gn) at=20020n
meas tran c10_gp_end find v(xc10.gp) at=20020n
meas tran c10_gn_end find v(xc10.gn) at=20020n
meas tran l0_gp_end find v(xl0.gp) at=20017.5n
meas tran l0_gn_end find v(xl0.gn) at=20017.5n
meas tran l1_gp_end find v(xl1.gp) at=20017.5n
meas tran l1_gn_end find v(xl1.gn) at=20017.5n
if h0_gp_end < 0.9*vdd or h0_gn_end > 0.1*vdd or c01_gp_end < 0.9*vdd or c01_gn_end > 0.1*vdd or l0_gp_end < 0.9*vdd or l0_gn_end > 0.1*vdd
  let hold_wrong = hold_wrong + 1
end
if h1_gp_end > 0.1*vdd or h1_gn_end < 0.9*vdd or c10_gp_end > 0.1*vdd or c10_gn_end < 0.9*vdd or l1_gp_end > 0.1*vdd or l1_gn_end < 0.9*vdd
  let hold_wrong = hold_wrong + 1
end
* RESTART: unchanged data moves no gate; c01 and c10 take their new state
meas tran h0_gp_pp pp v(xh0.gp) from=20021n to=20044n
meas tran h0_gn_pp pp v(xh0.gn) from=20021n to=20044n
meas tran h1_gp_pp pp v(xh1.gp) from=20021n to=20044n
meas tran h1_gn_pp pp v(xh1.gn) from=20021n to=20044n
meas tran l0_gp_pp pp v(xl0.gp) from=20018.5n to=20044n
meas tran l0_gn_pp pp v(xl0.gn) from=20018.5n to=20044n
meas tran l1_gp_pp pp v(xl1.gp) from=20018.5n to=20044n
meas tran l1_gn_pp pp v(xl1.gn) from=20018.5n to=20044n
meas tran c01_gp_fin find v(xc01.gp) at=20043n
meas tran c01_gn_fin find v(xc01.gn) at=20043n
meas tran c10_gp_fin find v(xc10.gp) at=20043n
meas tran c10_gn_fin find v(xc10.gn) at=20043n
if c01_gp_fin > 0.1*vdd or c01_gn_fin < 0.9*vdd
  let new_wrong = new_wrong + 1
end
if c10_gp_fin < 0.9*vdd or c10_gn_fin > 0.1*vdd
  let new_wrong = new_wrong + 1
end
echo hold_wrong = $&hold_wrong
echo new_wrong = $&new_wrong
.endc
.end
