* Stand-ins for tests/test_latch_setup.py: an ideal flip-flop on clk falling with its data delayed
* by trise (d rising) and tfall (d falling) and its clock by tclk, so that its setup time is
* trise - tclk or tfall - tclk and its hold time tclk - trise or tclk - tfall; ideal kit cells
.subckt dac_latch d clk rst_n gp gn dvdd dvss drvdd drvss wt=1
Ain [d clk rst_n] [dd ck rs] pin
.model pin adc_bridge(in_low={0.5*sup} in_high={0.5*sup} rise_delay=1p fall_delay=1p)
Adly dd dl data_path
.model data_path d_buffer(rise_delay={trise} fall_delay={tfall})
Ack ck cl clock_path
.model clock_path d_inverter(rise_delay={tclk} fall_delay={tclk})
Ars rs rh reset_path
.model reset_path d_inverter(rise_delay=1p fall_delay=1p)
Aff dl cl null rh q qb flop
.model flop d_dff(clk_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
Aout [qb q] [gp gn] drive
.model drive dac_bridge(out_low=0 out_high={sup} out_undef={0.5*sup} t_rise=50p t_fall=50p)
.ends dac_latch
.subckt dac_switch cs gp gn outp outn wt=1
R1 cs outp 1k
.ends dac_switch
.subckt sg13g2_buf_1 X A VDD VSS
E1 X VSS A VSS 1
.ends sg13g2_buf_1
.subckt sg13g2_buf_4 X A VDD VSS
E1 X VSS A VSS 1
.ends sg13g2_buf_4
.subckt sg13g2_inv_1 Y A VDD VSS
B1 Y VSS V=V(VDD,VSS)-V(A,VSS)
.ends sg13g2_inv_1
