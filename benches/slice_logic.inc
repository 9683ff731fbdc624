* dac_slice for the ramp: dac_latch's logic as XSPICE, its output stages and the switch as transistors
.subckt dac_slice d clk rst_n cs outp outn dvdd dvss drvdd drvss wt=1
* FLIP-FLOP: q = d after clk falling, cleared while rst_n is low (dac_latch: gp = NOT q, gn = q)
Ain [d clk rst_n] [dd dclk drst_n] sl_in
.model sl_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1p fall_delay=1p)
Aff dd ~dclk NULL ~drst_n q qb sl_ff
.model sl_ff d_dff(clk_delay=150p set_delay=150p reset_delay=150p)
* PRE-DRIVER OUTPUTS: a_3 = q drives gp, b_3 = NOT q drives gn; dac_latch's edge time
Aout [q qb] [a_3 b_3] sl_out
.model sl_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=30p t_fall=30p)
* OUTPUT STAGES: dac_latch's, on the drivers' pair
XMA7 gp a_3 drvss drvss sg13_lv_nmos w=3.81u l=0.13u ng=1 m={wt}
XMA8 gp a_3 drvdd drvdd sg13_lv_pmos w=4.92u l=0.13u ng=1 m={wt}
XMB7 gn b_3 drvss drvss sg13_lv_nmos w=3.81u l=0.13u ng=1 m={wt}
XMB8 gn b_3 drvdd drvdd sg13_lv_pmos w=4.92u l=0.13u ng=1 m={wt}
XCwp gp drvss cparasitic c=10f
XCwn gn drvss cparasitic c=10f
* STEERING PAIR
Xs cs gp gn outp outn dac_switch wt={wt}
.ends dac_slice
