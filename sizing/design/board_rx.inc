* board_rx: benches/board.inc for dac_top_rx, with the receivers' pair (rxvdd/rxvss) through its own package
.include sizing/design/dac_top_rx.sp
.include benches/supplies.inc

* SUPPLIES: each pair through the package, the core grid's decoupling across dvdd/dvss alone; the drivers'
* pair (drvdd, drvss) sits at dvdd's level
Vavdd avdd_src 0 {vdd}
Xpa avdd_src avdd avss supply_pair
Vdvdd dvdd_src 0 {dvdd}
Xpd dvdd_src dvdd dvss supply_pair
Xgd dvdd dvss grid_decap
.param drvdd = {dvdd}
Vdrvdd drvdd_src 0 {drvdd}
Xpr drvdd_src drvdd drvss supply_pair
* the receivers' pair, at dvdd's level: the package alone, as avdd and drvdd
.param rxvdd = {dvdd}
Vrxvdd rxvdd_src 0 {rxvdd}
Xpx rxvdd_src rxvdd rxvss supply_pair
Vsoc soc 0 {dvdd}

* REFERENCE
Vref vref_src 0 0.5
Rref vref_src vref 1k

* DATA AND RESET: the sequence's PWL sources through buffers on the system's logic supply
Xbd0 d0 d0_src soc 0 sg13g2_buf_2
Xbd1 d1 d1_src soc 0 sg13g2_buf_2
Xbd2 d2 d2_src soc 0 sg13g2_buf_2
Xbd3 d3 d3_src soc 0 sg13g2_buf_2
Xbd4 d4 d4_src soc 0 sg13g2_buf_2
Xbd5 d5 d5_src soc 0 sg13g2_buf_2
Xbd6 d6 d6_src soc 0 sg13g2_buf_2
Xbd7 d7 d7_src soc 0 sg13g2_buf_2
Xbrst rst_n rst_src soc 0 sg13g2_buf_2

* LOADS: ammeter (current into the load) and 25 ohm to the board ground
Vmp outp outp_r 0
Rlp outp_r 0 25
Vmn outn outn_r 0
Rln outn_r 0 25
