* dac_slice: one slot's latch and steering pair
.subckt dac_slice d clk rst_n cs outp outn dvdd dvss drvdd drvss wt=1
Xl d clk rst_n gp gn dvdd dvss drvdd drvss dac_latch wt={wt}
Xs cs gp gn outp outn dac_switch wt={wt}
.ends dac_slice
