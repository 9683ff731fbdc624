* dac_latch for the 10-bit's loads: gp/gn crossing, edges and skew across the loads of dac10_slice
* Design-time deck (sizing/sim.py sizing/design/latch10_tran.sp --corner NAME). Six dac10_slice,
* weights 1, 2, 4, 8, 16 and 32 units (bits 0..4, a segment), on one clock net from a kit
* sg13g2_buf_4, each latch loading its dac10_switch, drains on outp/outn held at 0.1 V; cs is fed
* by wt x 5.865 uA with 3.75 fF per unit (a quarter of latch_tran.sp's 15 fF: the 10-bit unit's
* cascode drain is a quarter of the 8-bit's), from its own supply (bench-side stand-ins of dac10_array).
* Per transition and weight: tx/vx = time and voltage where gp and gn cross, dly = tx - clk edge,
* don/doff = the on-going gate's fall / the off-going gate's rise through dvdd/2 after the clk edge,
* lift = highest cs after the edge (cs0 = cs before it); at the 8.5 ns transition tfall/triser = the
* on-going gate's 80..20% fall and the off-going gate's 20..80% rise; gpp/gnpp = peak-to-peak of gp and
* gn around a clock edge with unchanged data; idd = average current of the six latches from dvdd
* (drivers and switch gates included; bench cells on their own supply vdb).
* Clock, reset and data as latch_tran.sp: launches at 8.5 (0->1), 13.5 (unchanged 1), 18.5 (1->0),
* 23.5 (unchanged 0), 28.5 (0->1), 33.5 (1->0) ns.
.include spice/dac_latch.sp
.include spice/dac10_switch.sp
.include spice/dac10_slice.sp
.include sg13g2_stdcell.spice
.param sup={dvdd}
.param iu={6m/1023}
vdd dvdd 0 {sup}
vdb dvdb 0 {sup}
vda vdda 0 {sup+0.3}
vss dvss 0 0
vout outp 0 0.1
voun outn 0 0.1
vck ck_src 0 pulse(0 {sup} 1n 50p 50p 2.45n 5n)
Xckb clk ck_src dvdb dvss sg13g2_buf_4
vrst rst_src 0 pwl(0 0 6.95n 0 7.0n {sup})
Xrb1 rst_b rst_src dvdb dvss sg13g2_inv_1
Xrb2 rst_n rst_b dvdb dvss sg13g2_inv_1
vd d_src 0 pwl(0 0 6.3n 0 6.35n {sup} 16.3n {sup} 16.35n 0 26.3n 0 26.35n {sup} 31.3n {sup} 31.35n 0)
Xdb1 d_b d_src dvdb dvss sg13g2_inv_1
Xdb2 d d_b dvdb dvss sg13g2_inv_1
.subckt load10 d clk rst_n outp outn dvdd dvss vdda wt=1
XSL d clk rst_n cs op on dvdd dvss dvdd dvss dac10_slice wt={wt}    ; output stages on the same supply here
vp op outp 0
vn on outn 0
Ics vdda cs {wt*iu}
XCcs cs dvss cparasitic c={wt*3.75f}
.ends
X1 d clk rst_n outp outn dvdd dvss vdda load10 wt=1
X2 d clk rst_n outp outn dvdd dvss vdda load10 wt=2
X4 d clk rst_n outp outn dvdd dvss vdda load10 wt=4
X8 d clk rst_n outp outn dvdd dvss vdda load10 wt=8
X16 d clk rst_n outp outn dvdd dvss vdda load10 wt=16
X32 d clk rst_n outp outn dvdd dvss vdda load10 wt=32
.option method=gear reltol=1e-4
.tran 1p 36n
* launching edges at the latch clk pins (clk falling 50%)
.meas tran tck1 when v(clk)='sup/2' fall=2
.meas tran tck2 when v(clk)='sup/2' fall=4
.meas tran tck3 when v(clk)='sup/2' fall=6
.meas tran tck4 when v(clk)='sup/2' fall=7
* weight 1: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w1 when v(x1.xsl.gp)=v(x1.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w1 find v(x1.xsl.gp) when v(x1.xsl.gp)=v(x1.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w1 param='tx1w1-tck1'
.meas tran on1w1 when v(x1.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w1 when v(x1.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w1 param='on1w1-tck1'
.meas tran doff1w1 param='off1w1-tck1'
.meas tran lift1w1 max v(x1.cs) from=8.5n to=10.5n
.meas tran tx2w1 when v(x1.xsl.gp)=v(x1.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w1 find v(x1.xsl.gp) when v(x1.xsl.gp)=v(x1.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w1 param='tx2w1-tck2'
.meas tran on2w1 when v(x1.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w1 when v(x1.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w1 param='on2w1-tck2'
.meas tran doff2w1 param='off2w1-tck2'
.meas tran lift2w1 max v(x1.cs) from=18.5n to=20.5n
.meas tran tx3w1 when v(x1.xsl.gp)=v(x1.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w1 find v(x1.xsl.gp) when v(x1.xsl.gp)=v(x1.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w1 param='tx3w1-tck3'
.meas tran on3w1 when v(x1.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w1 when v(x1.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w1 param='on3w1-tck3'
.meas tran doff3w1 param='off3w1-tck3'
.meas tran lift3w1 max v(x1.cs) from=28.5n to=30.5n
.meas tran tx4w1 when v(x1.xsl.gp)=v(x1.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w1 find v(x1.xsl.gp) when v(x1.xsl.gp)=v(x1.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w1 param='tx4w1-tck4'
.meas tran on4w1 when v(x1.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w1 when v(x1.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w1 param='on4w1-tck4'
.meas tran doff4w1 param='off4w1-tck4'
.meas tran lift4w1 max v(x1.cs) from=33.5n to=35.5n
* weight 1: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w1 when v(x1.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w1 when v(x1.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w1 when v(x1.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w1 when v(x1.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw1 param='f20w1-f80w1'
.meas tran triserw1 param='r80w1-r20w1'
.meas tran cs0w1 avg v(x1.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw1 pp v(x1.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw1 pp v(x1.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw1 pp v(x1.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw1 pp v(x1.xsl.gn) from=22.5n to=25.5n
* weight 2: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w2 when v(x2.xsl.gp)=v(x2.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w2 find v(x2.xsl.gp) when v(x2.xsl.gp)=v(x2.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w2 param='tx1w2-tck1'
.meas tran on1w2 when v(x2.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w2 when v(x2.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w2 param='on1w2-tck1'
.meas tran doff1w2 param='off1w2-tck1'
.meas tran lift1w2 max v(x2.cs) from=8.5n to=10.5n
.meas tran tx2w2 when v(x2.xsl.gp)=v(x2.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w2 find v(x2.xsl.gp) when v(x2.xsl.gp)=v(x2.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w2 param='tx2w2-tck2'
.meas tran on2w2 when v(x2.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w2 when v(x2.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w2 param='on2w2-tck2'
.meas tran doff2w2 param='off2w2-tck2'
.meas tran lift2w2 max v(x2.cs) from=18.5n to=20.5n
.meas tran tx3w2 when v(x2.xsl.gp)=v(x2.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w2 find v(x2.xsl.gp) when v(x2.xsl.gp)=v(x2.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w2 param='tx3w2-tck3'
.meas tran on3w2 when v(x2.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w2 when v(x2.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w2 param='on3w2-tck3'
.meas tran doff3w2 param='off3w2-tck3'
.meas tran lift3w2 max v(x2.cs) from=28.5n to=30.5n
.meas tran tx4w2 when v(x2.xsl.gp)=v(x2.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w2 find v(x2.xsl.gp) when v(x2.xsl.gp)=v(x2.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w2 param='tx4w2-tck4'
.meas tran on4w2 when v(x2.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w2 when v(x2.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w2 param='on4w2-tck4'
.meas tran doff4w2 param='off4w2-tck4'
.meas tran lift4w2 max v(x2.cs) from=33.5n to=35.5n
* weight 2: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w2 when v(x2.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w2 when v(x2.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w2 when v(x2.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w2 when v(x2.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw2 param='f20w2-f80w2'
.meas tran triserw2 param='r80w2-r20w2'
.meas tran cs0w2 avg v(x2.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw2 pp v(x2.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw2 pp v(x2.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw2 pp v(x2.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw2 pp v(x2.xsl.gn) from=22.5n to=25.5n
* weight 4: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w4 when v(x4.xsl.gp)=v(x4.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w4 find v(x4.xsl.gp) when v(x4.xsl.gp)=v(x4.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w4 param='tx1w4-tck1'
.meas tran on1w4 when v(x4.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w4 when v(x4.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w4 param='on1w4-tck1'
.meas tran doff1w4 param='off1w4-tck1'
.meas tran lift1w4 max v(x4.cs) from=8.5n to=10.5n
.meas tran tx2w4 when v(x4.xsl.gp)=v(x4.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w4 find v(x4.xsl.gp) when v(x4.xsl.gp)=v(x4.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w4 param='tx2w4-tck2'
.meas tran on2w4 when v(x4.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w4 when v(x4.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w4 param='on2w4-tck2'
.meas tran doff2w4 param='off2w4-tck2'
.meas tran lift2w4 max v(x4.cs) from=18.5n to=20.5n
.meas tran tx3w4 when v(x4.xsl.gp)=v(x4.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w4 find v(x4.xsl.gp) when v(x4.xsl.gp)=v(x4.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w4 param='tx3w4-tck3'
.meas tran on3w4 when v(x4.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w4 when v(x4.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w4 param='on3w4-tck3'
.meas tran doff3w4 param='off3w4-tck3'
.meas tran lift3w4 max v(x4.cs) from=28.5n to=30.5n
.meas tran tx4w4 when v(x4.xsl.gp)=v(x4.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w4 find v(x4.xsl.gp) when v(x4.xsl.gp)=v(x4.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w4 param='tx4w4-tck4'
.meas tran on4w4 when v(x4.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w4 when v(x4.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w4 param='on4w4-tck4'
.meas tran doff4w4 param='off4w4-tck4'
.meas tran lift4w4 max v(x4.cs) from=33.5n to=35.5n
* weight 4: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w4 when v(x4.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w4 when v(x4.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w4 when v(x4.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w4 when v(x4.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw4 param='f20w4-f80w4'
.meas tran triserw4 param='r80w4-r20w4'
.meas tran cs0w4 avg v(x4.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw4 pp v(x4.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw4 pp v(x4.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw4 pp v(x4.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw4 pp v(x4.xsl.gn) from=22.5n to=25.5n
* weight 8: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w8 when v(x8.xsl.gp)=v(x8.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w8 find v(x8.xsl.gp) when v(x8.xsl.gp)=v(x8.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w8 param='tx1w8-tck1'
.meas tran on1w8 when v(x8.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w8 when v(x8.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w8 param='on1w8-tck1'
.meas tran doff1w8 param='off1w8-tck1'
.meas tran lift1w8 max v(x8.cs) from=8.5n to=10.5n
.meas tran tx2w8 when v(x8.xsl.gp)=v(x8.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w8 find v(x8.xsl.gp) when v(x8.xsl.gp)=v(x8.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w8 param='tx2w8-tck2'
.meas tran on2w8 when v(x8.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w8 when v(x8.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w8 param='on2w8-tck2'
.meas tran doff2w8 param='off2w8-tck2'
.meas tran lift2w8 max v(x8.cs) from=18.5n to=20.5n
.meas tran tx3w8 when v(x8.xsl.gp)=v(x8.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w8 find v(x8.xsl.gp) when v(x8.xsl.gp)=v(x8.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w8 param='tx3w8-tck3'
.meas tran on3w8 when v(x8.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w8 when v(x8.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w8 param='on3w8-tck3'
.meas tran doff3w8 param='off3w8-tck3'
.meas tran lift3w8 max v(x8.cs) from=28.5n to=30.5n
.meas tran tx4w8 when v(x8.xsl.gp)=v(x8.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w8 find v(x8.xsl.gp) when v(x8.xsl.gp)=v(x8.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w8 param='tx4w8-tck4'
.meas tran on4w8 when v(x8.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w8 when v(x8.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w8 param='on4w8-tck4'
.meas tran doff4w8 param='off4w8-tck4'
.meas tran lift4w8 max v(x8.cs) from=33.5n to=35.5n
* weight 8: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w8 when v(x8.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w8 when v(x8.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w8 when v(x8.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w8 when v(x8.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw8 param='f20w8-f80w8'
.meas tran triserw8 param='r80w8-r20w8'
.meas tran cs0w8 avg v(x8.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw8 pp v(x8.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw8 pp v(x8.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw8 pp v(x8.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw8 pp v(x8.xsl.gn) from=22.5n to=25.5n
* weight 16: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w16 when v(x16.xsl.gp)=v(x16.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w16 find v(x16.xsl.gp) when v(x16.xsl.gp)=v(x16.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w16 param='tx1w16-tck1'
.meas tran on1w16 when v(x16.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w16 when v(x16.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w16 param='on1w16-tck1'
.meas tran doff1w16 param='off1w16-tck1'
.meas tran lift1w16 max v(x16.cs) from=8.5n to=10.5n
.meas tran tx2w16 when v(x16.xsl.gp)=v(x16.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w16 find v(x16.xsl.gp) when v(x16.xsl.gp)=v(x16.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w16 param='tx2w16-tck2'
.meas tran on2w16 when v(x16.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w16 when v(x16.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w16 param='on2w16-tck2'
.meas tran doff2w16 param='off2w16-tck2'
.meas tran lift2w16 max v(x16.cs) from=18.5n to=20.5n
.meas tran tx3w16 when v(x16.xsl.gp)=v(x16.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w16 find v(x16.xsl.gp) when v(x16.xsl.gp)=v(x16.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w16 param='tx3w16-tck3'
.meas tran on3w16 when v(x16.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w16 when v(x16.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w16 param='on3w16-tck3'
.meas tran doff3w16 param='off3w16-tck3'
.meas tran lift3w16 max v(x16.cs) from=28.5n to=30.5n
.meas tran tx4w16 when v(x16.xsl.gp)=v(x16.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w16 find v(x16.xsl.gp) when v(x16.xsl.gp)=v(x16.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w16 param='tx4w16-tck4'
.meas tran on4w16 when v(x16.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w16 when v(x16.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w16 param='on4w16-tck4'
.meas tran doff4w16 param='off4w16-tck4'
.meas tran lift4w16 max v(x16.cs) from=33.5n to=35.5n
* weight 16: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w16 when v(x16.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w16 when v(x16.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w16 when v(x16.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w16 when v(x16.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw16 param='f20w16-f80w16'
.meas tran triserw16 param='r80w16-r20w16'
.meas tran cs0w16 avg v(x16.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw16 pp v(x16.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw16 pp v(x16.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw16 pp v(x16.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw16 pp v(x16.xsl.gn) from=22.5n to=25.5n
* weight 32: crossing of gp and gn after each transition (0->1: gp falls, on-going), its voltage and delay
.meas tran tx1w32 when v(x32.xsl.gp)=v(x32.xsl.gn) from=8.4n to=10.0n
.meas tran vx1w32 find v(x32.xsl.gp) when v(x32.xsl.gp)=v(x32.xsl.gn) from=8.4n to=10.0n
.meas tran dly1w32 param='tx1w32-tck1'
.meas tran on1w32 when v(x32.xsl.gp)='sup/2' fall=1 from=8.5n to=10.0n
.meas tran off1w32 when v(x32.xsl.gn)='sup/2' rise=1 from=8.5n to=10.0n
.meas tran don1w32 param='on1w32-tck1'
.meas tran doff1w32 param='off1w32-tck1'
.meas tran lift1w32 max v(x32.cs) from=8.5n to=10.5n
.meas tran tx2w32 when v(x32.xsl.gp)=v(x32.xsl.gn) from=18.4n to=20.0n
.meas tran vx2w32 find v(x32.xsl.gp) when v(x32.xsl.gp)=v(x32.xsl.gn) from=18.4n to=20.0n
.meas tran dly2w32 param='tx2w32-tck2'
.meas tran on2w32 when v(x32.xsl.gn)='sup/2' fall=1 from=18.5n to=20.0n
.meas tran off2w32 when v(x32.xsl.gp)='sup/2' rise=1 from=18.5n to=20.0n
.meas tran don2w32 param='on2w32-tck2'
.meas tran doff2w32 param='off2w32-tck2'
.meas tran lift2w32 max v(x32.cs) from=18.5n to=20.5n
.meas tran tx3w32 when v(x32.xsl.gp)=v(x32.xsl.gn) from=28.4n to=30.0n
.meas tran vx3w32 find v(x32.xsl.gp) when v(x32.xsl.gp)=v(x32.xsl.gn) from=28.4n to=30.0n
.meas tran dly3w32 param='tx3w32-tck3'
.meas tran on3w32 when v(x32.xsl.gp)='sup/2' fall=1 from=28.5n to=30.0n
.meas tran off3w32 when v(x32.xsl.gn)='sup/2' rise=1 from=28.5n to=30.0n
.meas tran don3w32 param='on3w32-tck3'
.meas tran doff3w32 param='off3w32-tck3'
.meas tran lift3w32 max v(x32.cs) from=28.5n to=30.5n
.meas tran tx4w32 when v(x32.xsl.gp)=v(x32.xsl.gn) from=33.4n to=35.0n
.meas tran vx4w32 find v(x32.xsl.gp) when v(x32.xsl.gp)=v(x32.xsl.gn) from=33.4n to=35.0n
.meas tran dly4w32 param='tx4w32-tck4'
.meas tran on4w32 when v(x32.xsl.gn)='sup/2' fall=1 from=33.5n to=35.0n
.meas tran off4w32 when v(x32.xsl.gp)='sup/2' rise=1 from=33.5n to=35.0n
.meas tran don4w32 param='on4w32-tck4'
.meas tran doff4w32 param='off4w32-tck4'
.meas tran lift4w32 max v(x32.cs) from=33.5n to=35.5n
* weight 32: edges of the 0->1 transition at 8.5 ns, on-going gate 80..20% and off-going 20..80%
.meas tran f80w32 when v(x32.xsl.gp)='0.8*sup' fall=1 from=8.5n to=10.0n
.meas tran f20w32 when v(x32.xsl.gp)='0.2*sup' fall=1 from=8.5n to=10.0n
.meas tran r20w32 when v(x32.xsl.gn)='0.2*sup' rise=1 from=8.5n to=10.0n
.meas tran r80w32 when v(x32.xsl.gn)='0.8*sup' rise=1 from=8.5n to=10.0n
.meas tran tfallw32 param='f20w32-f80w32'
.meas tran triserw32 param='r80w32-r20w32'
.meas tran cs0w32 avg v(x32.cs) from=7.5n to=8.4n
* unchanged data at 13.5 and 23.5 ns: peak-to-peak of gp and gn
.meas tran gpphw32 pp v(x32.xsl.gp) from=12.5n to=15.5n
.meas tran gnpphw32 pp v(x32.xsl.gn) from=12.5n to=15.5n
.meas tran gpplw32 pp v(x32.xsl.gp) from=22.5n to=25.5n
.meas tran gnpplw32 pp v(x32.xsl.gn) from=22.5n to=25.5n
* supply current of the six latches (drivers and switch gates included), d toggling every other cycle:
* 2 transitions in 20 ns, 63 units of weight
.meas tran idd avg i(vdd) from=8n to=28n
.end
