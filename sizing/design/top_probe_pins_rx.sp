top_probe_pins_rx: top_probe_pins on dac_top_rx, the receivers on their own pair (rxvdd/rxvss)
* Run: python3 sizing/sim.py sizing/design/top_probe_pins_rx.sp --corner ff_1p32V_0C
* the sources on the board, as in the benches
.param srcdie=0
.include sg13g2_stdcell.spice
.include sizing/design/dac_top_rx.sp
.include benches/supplies.inc
.include build/decoder/dac_decoder.sp
.include spice/dac_slice.sp

* SUPPLIES: as benches/board.inc, and the receivers' pair at dvdd's level through the same package
Vavdd avdd_src 0 {vdd}
Xpa avdd_src avdd avss supply_pair
Vdvdd dvdd_src 0 {dvdd}
Xpd dvdd_src dvdd dvss supply_pair
Xgd dvdd dvss grid_decap
Vdrvdd drvdd_src 0 {dvdd}
Xpr drvdd_src drvdd drvss supply_pair
Vrxvdd rxvdd_src 0 {dvdd}
Xpx rxvdd_src rxvdd rxvss supply_pair
Vsoc soc 0 {dvdd}
Vref vref_src 0 0.5
Rref vref_src vref 1k

* SOURCES' REFERENCE: the board (srcdie=0) or the die's dvdd/dvss (srcdie=1)
Rsb1 soc ssup {1m + srcdie*1t}
Rsb2 sref 0 {1m + srcdie*1t}
Rsd1 dvdd ssup {1m + (1-srcdie)*1t}
Rsd2 sref dvss {1m + (1-srcdie)*1t}

* CLOCK: 200 MHz through 50 ohm, 50 ps edges, falling at 2.5 ns + k x 5 ns
Vclk clk_src sref PULSE(0 {dvdd} 0 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* DATA: code 255 from the start (launched at 7.5 ns), the pins falling at 37.5 ns (code 0 launched at 42.5 ns)
Vdd_src dsrc sref PWL(0 {dvdd} 37.5n {dvdd} 37.55n 0)
Vrst rst_src sref PWL(0 0 1.25n 0 1.3n {dvdd})
Xbd0 d0b dsrc ssup sref sg13g2_buf_2
Xbd1 d1b dsrc ssup sref sg13g2_buf_2
Xbd2 d2b dsrc ssup sref sg13g2_buf_2
Xbd3 d3b dsrc ssup sref sg13g2_buf_2
Xbd4 d4b dsrc ssup sref sg13g2_buf_2
Xbd5 d5b dsrc ssup sref sg13g2_buf_2
Xbd6 d6b dsrc ssup sref sg13g2_buf_2
Xbd7 d7b dsrc ssup sref sg13g2_buf_2
Xbrst rst_n rst_src ssup sref sg13g2_buf_2
* AMMETERS: current into each data pin
Vi0 d0b d0 0
Vi1 d1b d1 0
Vi2 d2b d2 0
Vi3 d3b d3 0
Vi4 d4b d4 0
Vi5 d5b d5 0
Vi6 d6b d6 0
Vi7 d7b d7 0
Vte test_en sref 0
Vt0 test_idx0 sref 0
Vt1 test_idx1 sref 0
Vt2 test_idx2 sref 0
Vt3 test_idx3 sref 0
Vt4 test_idx4 sref 0

* MACRO
Xdut avdd avss dvdd dvss drvdd drvss rxvdd rxvss vref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1
+ test_idx2 test_idx3 test_idx4 outp outn dac_top_rx

* LOADS: 25 ohm and 2 pF per side
Vmp outp outp_r 0
Rlp outp_r 0 25
Vmn outn outn_r 0
Rln outn_r 0 25
Cldp outp 0 2p
Cldn outn 0 2p

.control
save clk clk_src outp outn avss dvss drvss rxvss avdd dvdd drvdd rxvdd vmp#branch vmn#branch
+ vi0#branch vi1#branch vi2#branch vi3#branch vi4#branch vi5#branch vi6#branch vi7#branch
+ l.xpa.lps#branch l.xpa.lpg#branch l.xpd.lps#branch l.xpd.lpg#branch l.xpr.lps#branch l.xpr.lpg#branch
+ l.xpx.lps#branch l.xpx.lpg#branch
option klu
option chgtol=1e-15
set wr_singlescale
set wr_vecnames
foreach s 0
alterparam srcdie = $s
reset
echo srcdie = $s
tran 10p 42.5n 0 50p
* currents into the die: each package pin (supply and ground), the data pins, the clock pin; out of it: the loads
let iclk = (v(clk_src) - v(clk)) / 50
let idata = vi0#branch + vi1#branch + vi2#branch + vi3#branch + vi4#branch + vi5#branch + vi6#branch + vi7#branch
let diff = vmp#branch - vmn#branch
let lsb = (vmp#branch[0] + vmn#branch[0]) * (254 / 256) / 255 - (vmp#branch[0] - vmn#branch[0]) / 255
print lsb
* HELD CODE 255, CLOCK ONLY: the cycle from launching edge 32.5 ns
meas tran held_mean avg diff from=32.5n to=37.5n
meas tran held_max max diff from=32.5n to=37.5n
meas tran held_min min diff from=32.5n to=37.5n
* DATA PINS FALLING AT 37.5 NS: the cycle from 37.5 ns, whose clock edges equal the held cycle's
meas tran kick_mean avg diff from=37.5n to=42.5n
meas tran kick_max max diff from=37.5n to=42.5n
meas tran kick_min min diff from=37.5n to=42.5n
let held_up_lsb = (held_max - held_mean) / lsb
let held_down_lsb = (held_mean - held_min) / lsb
let kick_up_lsb = (kick_max - kick_mean) / lsb
let kick_down_lsb = (kick_mean - kick_min) / lsb
print held_up_lsb held_down_lsb kick_up_lsb kick_down_lsb
* CHARGE over the 2 ns after the falling edge, the data cycle less the clock-only cycle: what the data pins add
meas tran qd integ idata from=37.4n to=39.5n
meas tran qclk_fall integ iclk from=32.4n to=34.5n
meas tran qavdd_k integ l.xpa.lps#branch from=37.5n to=39.5n
meas tran qavdd_h integ l.xpa.lps#branch from=32.5n to=34.5n
meas tran qavss_k integ l.xpa.lpg#branch from=37.5n to=39.5n
meas tran qavss_h integ l.xpa.lpg#branch from=32.5n to=34.5n
meas tran qdvdd_k integ l.xpd.lps#branch from=37.5n to=39.5n
meas tran qdvdd_h integ l.xpd.lps#branch from=32.5n to=34.5n
meas tran qdvss_k integ l.xpd.lpg#branch from=37.5n to=39.5n
meas tran qdvss_h integ l.xpd.lpg#branch from=32.5n to=34.5n
meas tran qdrvdd_k integ l.xpr.lps#branch from=37.5n to=39.5n
meas tran qdrvdd_h integ l.xpr.lps#branch from=32.5n to=34.5n
meas tran qdrvss_k integ l.xpr.lpg#branch from=37.5n to=39.5n
meas tran qdrvss_h integ l.xpr.lpg#branch from=32.5n to=34.5n
meas tran qrxvdd_k integ l.xpx.lps#branch from=37.5n to=39.5n
meas tran qrxvdd_h integ l.xpx.lps#branch from=32.5n to=34.5n
meas tran qrxvss_k integ l.xpx.lpg#branch from=37.5n to=39.5n
meas tran qrxvss_h integ l.xpx.lpg#branch from=32.5n to=34.5n
meas tran qoutp_k integ vmp#branch from=37.5n to=39.5n
meas tran qoutp_h integ vmp#branch from=32.5n to=34.5n
meas tran qoutn_k integ vmn#branch from=37.5n to=39.5n
meas tran qoutn_h integ vmn#branch from=32.5n to=34.5n
let fc = 1e15
let data_fc = qd * fc
let clk_fall_fc = qclk_fall * fc
let avdd_fc = (qavdd_k - qavdd_h) * fc
let avss_fc = (qavss_k - qavss_h) * fc
let dvdd_fc = (qdvdd_k - qdvdd_h) * fc
let dvss_fc = (qdvss_k - qdvss_h) * fc
let drvdd_fc = (qdrvdd_k - qdrvdd_h) * fc
let drvss_fc = (qdrvss_k - qdrvss_h) * fc
let rxvdd_fc = (qrxvdd_k - qrxvdd_h) * fc
let rxvss_fc = (qrxvss_k - qrxvss_h) * fc
let outp_fc = (qoutp_k - qoutp_h) * fc
let outn_fc = (qoutn_k - qoutn_h) * fc
print data_fc clk_fall_fc avdd_fc avss_fc dvdd_fc dvss_fc drvdd_fc drvss_fc rxvdd_fc rxvss_fc outp_fc outn_fc
* CHARGE FROM THE RECEIVERS' PAIR INTO THE REST OF THE MACRO: what enters the receivers through their pins and
* their package and does not leave the same way (the pair has no other path)
let ix = idata + iclk + l.xpx.lps#branch + l.xpx.lpg#branch
meas tran qx_held integ ix from=32.5n to=37.5n
meas tran qx_kick integ ix from=37.5n to=42.5n
* GROUNDS AGAINST THE BOARD: largest swing in each cycle
meas tran avss_held_pp pp v(avss) from=32.5n to=37.5n
meas tran avss_kick_pp pp v(avss) from=37.5n to=42.5n
meas tran dvss_held_pp pp v(dvss) from=32.5n to=37.5n
meas tran dvss_kick_pp pp v(dvss) from=37.5n to=42.5n
meas tran drvss_held_pp pp v(drvss) from=32.5n to=37.5n
meas tran drvss_kick_pp pp v(drvss) from=37.5n to=42.5n
meas tran rxvss_held_pp pp v(rxvss) from=32.5n to=37.5n
meas tran rxvss_kick_pp pp v(rxvss) from=37.5n to=42.5n
let vrx = v(rxvdd) - v(rxvss)
meas tran rx_held_pp pp vrx from=32.5n to=37.5n
meas tran rx_kick_pp pp vrx from=37.5n to=42.5n
meas tran rxvdd_held_pp pp v(rxvdd) from=32.5n to=37.5n
let ip = vmp#branch
let in = vmn#branch
let avs = v(avss)
let dvs = v(dvss)
let drs = v(drvss)
let rxv = v(rxvdd)
let rxs = v(rxvss)
wrdata probe_pins_rx.dat diff avs dvs drs rxv rxs idata iclk ix
end
.endc
.end
