model_glitch: one segment's latch and switch (dac_slice, weight 16) on 16 units, switched to outp and back
* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone; the drivers'
* pair at dvdd's level
.include $ROOT/benches/supplies.inc
vsa sa 0 {vdd}
xpa sa avdd avss supply_pair
vsd sd 0 {dvdd}
xpd sd dvdd dvss supply_pair
xgd dvdd dvss grid_decap
vsr sr 0 {dvdd}
xpr sr drvdd drvss supply_pair

* THE MACRO'S DECOUPLING (dac_decap, as in dac_top)
xdc avdd avss dvdd dvss drvdd drvss dac_decap

* REFERENCE
vrs vrs 0 0.5
rrs vrs vref 1k

* BIAS CHAIN
.include $ROOT/spice/dac_bias.sp
.nodeset v(vbp)={vdd-0.53} v(vbc)={vdd-0.74} v(xbias.fb)=0.5
xbias avdd avss vref vbp vbp vbc dac_bias

* SIXTEEN UNITS ON ONE cs LINE: a thermometer slot
xu1 avdd vbp vbc cs dac_unit
xu2 avdd vbp vbc cs dac_unit
xu3 avdd vbp vbc cs dac_unit
xu4 avdd vbp vbc cs dac_unit
xu5 avdd vbp vbc cs dac_unit
xu6 avdd vbp vbc cs dac_unit
xu7 avdd vbp vbc cs dac_unit
xu8 avdd vbp vbc cs dac_unit
xu9 avdd vbp vbc cs dac_unit
xu10 avdd vbp vbc cs dac_unit
xu11 avdd vbp vbc cs dac_unit
xu12 avdd vbp vbc cs dac_unit
xu13 avdd vbp vbc cs dac_unit
xu14 avdd vbp vbc cs dac_unit
xu15 avdd vbp vbc cs dac_unit
xu16 avdd vbp vbc cs dac_unit

* LATCH AND SWITCH OF WEIGHT 16
.include $ROOT/spice/dac_slice.sp
xsl d clk rst_n cs outp outn dvdd dvss drvdd drvss dac_slice wt=16

* CLOCK: 200 MHz, 50 ohm source, 50 ps edges; launching edge clk falling (2.525 ns + k x 5 ns)
vclk clk_src 0 PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
rclk clk_src clk 50
* RESET low through the operating point (every latch to outn), released at 1.25 ns
vrst rst_src 0 PWL(0 0 1.25n 0 1.3n {dvdd})
rrst rst_src rst_n 50
* DATA: high from 21.25 ns (launched at 22.525 ns), low from 41.25 ns (launched at 42.525 ns)
vd d_src 0 PWL(0 0 21.25n 0 21.3n {dvdd} 41.25n {dvdd} 41.3n 0)
rd d_src d 50

* LOADS: ammeter (current into the load) and 25 ohm to the board ground; the other switches'
* drains (1.9 pF per output in dac_top) are left out: as a linear load they delay the step, which
* the measured delay takes up (not checked by a run)
vmp outp outp_r 0
rlp outp_r 0 25
vmn outn outn_r 0
rln outn_r 0 25

* TRANSIENT: model/bench.py reads glitch.dat; gear, as the converter's decks
.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
save clk vmp#branch vmn#branch
tran 20p 63n
let clkpin = v(clk)
let ip = i(vmp)
let in = i(vmn)
wrdata glitch.dat clkpin ip in
.endc
.end
