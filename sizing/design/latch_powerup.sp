latch_powerup: two latch slices (weight 1 and 16) through power-up, drvdd before or after dvdd
* Run: python3 sizing/sim.py sizing/design/latch_powerup.sp --corner NAME (both orders in one run)
* Order 1: avdd and drvdd ramp 0 .. 200 ns, dvdd 400 .. 600 ns. Order 2: avdd and dvdd first, drvdd
* second. rst_n (system) low until 1 us; d low (the decoder's output in reset); clk running.
.include spice/dac_latch.sp
.include spice/dac_switch.sp
.include spice/dac_unit.sp
.include spice/dac_opamp.sp
.include spice/dac_ref.sp
.include spice/dac_casbias.sp
.include spice/dac_bias.sp
.include benches/supplies.inc
.include sg13g2_stdcell.spice

* SUPPLIES
.param tdrv=0 tdv=400n
vsa sa 0 pwl(0 0 200n {vdd})
xpa sa avdd avss supply_pair
vsd sd 0 pwl(0 0 {tdv} 0 {tdv+200n} {dvdd})
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap
vsr sr 0 pwl(0 0 {tdrv} 0 {tdrv+200n} {dvdd})
xpr sr drvdd drvss supply_pair
vsoc soc 0 {dvdd}

* SYSTEM: clock, reset, data
vck ck_src 0 pulse(0 {dvdd} 0 50p 50p 2.45n 5n)
vrs rst_src 0 pwl(0 0 1u 0 1.00005u {dvdd})
xbr rst_pin rst_src soc 0 sg13g2_buf_2
vref vref_src 0 0.5
rref vref_src vref 1k

* MACRO SIDE: clock and reset buffers on dvdd as in dac_top, d low from a cell on dvdd
xbc clkb ck_src dvdd dvss sg13g2_buf_16
xbrst rstb rst_pin dvdd dvss sg13g2_buf_2
xd0 dlo dvss dvdd dvss sg13g2_buf_2
xbias avdd avss vref vbp vbp vbc dac_bias

* SLICES: weight 1 and 16, each on its own units
.subckt slice d clk rst_n gp gn cs outp outn avdd vbp vbc dvdd dvss drvdd drvss wt=1
XL d clk rst_n gp gn dvdd dvss drvdd drvss dac_latch wt={wt}
XS cs gp gn outp outn dac_switch wt={wt}
.ends slice
x1 dlo clkb rstb gp1 gn1 cs1 outp outn avdd vbp vbc dvdd dvss drvdd drvss slice wt=1
xu1 avdd vbp vbc cs1 dac_unit
x16 dlo clkb rstb gp16 gn16 cs16 outp outn avdd vbp vbc dvdd dvss drvdd drvss slice wt=16
xu16a avdd vbp vbc cs16 dac_unit
xu16b avdd vbp vbc cs16 dac_unit
xu16c avdd vbp vbc cs16 dac_unit
xu16d avdd vbp vbc cs16 dac_unit
xu16e avdd vbp vbc cs16 dac_unit
xu16f avdd vbp vbc cs16 dac_unit
xu16g avdd vbp vbc cs16 dac_unit
xu16h avdd vbp vbc cs16 dac_unit
xu16i avdd vbp vbc cs16 dac_unit
xu16j avdd vbp vbc cs16 dac_unit
xu16k avdd vbp vbc cs16 dac_unit
xu16l avdd vbp vbc cs16 dac_unit
xu16m avdd vbp vbc cs16 dac_unit
xu16n avdd vbp vbc cs16 dac_unit
xu16o avdd vbp vbc cs16 dac_unit
xu16p avdd vbp vbc cs16 dac_unit

* LOADS
vmp outp outp_r 0
rlp outp_r 0 25
vmn outn outn_r 0
rln outn_r 0 25

.control
option method=gear reltol=1e-4
save vsd#branch vsr#branch vmp#branch vmn#branch gp1 gn1 gp16 gn16 drvdd drvss dvdd dvss cs1 cs16
let k = 1
while k <= 2
  if k = 2
    alterparam tdrv = 400n
    alterparam tdv = 0
    reset
  end
  tran 1n 1.5u 0 1n uic
  let idv = -i(vsd)
  let idr = -i(vsr)
  let iop = i(vmp)
  let ion = i(vmn)
  * one supply up, the other down (300 .. 390 ns); both up in reset (900 .. 990 ns); released (1.3 .. 1.49 us)
  meas tran idv_one avg idv from=300n to=390n
  meas tran idr_one avg idr from=300n to=390n
  meas tran idv_rst avg idv from=900n to=990n
  meas tran idr_rst avg idr from=900n to=990n
  meas tran idv_run avg idv from=1.3u to=1.49u
  meas tran idr_run avg idr from=1.3u to=1.49u
  meas tran idv_max max idv from=0 to=1.5u
  meas tran idv_min min idv from=0 to=1.5u
  meas tran idr_max max idr from=0 to=1.5u
  meas tran idr_min min idr from=0 to=1.5u
  meas tran iop_one avg iop from=300n to=390n
  meas tran ion_one avg ion from=300n to=390n
  meas tran cs16_one avg v(cs16) from=300n to=390n
  meas tran gp16_one avg v(gp16) from=300n to=390n
  meas tran gn16_one avg v(gn16) from=300n to=390n
  meas tran gp1_rst find v(gp1) at=990n
  meas tran gn1_rst find v(gn1) at=990n
  meas tran gp16_rst find v(gp16) at=990n
  meas tran gn16_rst find v(gn16) at=990n
  meas tran gp1_run min v(gp1) from=1.0u to=1.5u
  meas tran gn1_run max v(gn1) from=1.0u to=1.5u
  meas tran gp16_run min v(gp16) from=1.0u to=1.5u
  meas tran gn16_run max v(gn16) from=1.0u to=1.5u
  meas tran iop_run avg iop from=1.3u to=1.49u
  meas tran ion_run avg ion from=1.3u to=1.49u
  let order = k
  print order
  let k = k + 1
end
.endc
.end
