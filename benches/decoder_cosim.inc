* dac_decoder as d_cosim of rtl/dac_decoder.sv (Icarus), for the ramp bench
* Same subcircuit name and ports as the kit-cell netlist (build/decoder/dac_decoder.sp); its
* compiled model is build/decoder/dac_decoder.vvp (make decoder).
.subckt dac_decoder clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 dvdd dvss
* INPUTS: thresholds at half the corner's dvdd
Ain [clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 test_en test_idx0 test_idx1 test_idx2 test_idx3 test_idx4]
+ [dclk drst_n dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dtest_en dti0 dti1 dti2 dti3 dti4] dec_in
.model dec_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1p fall_delay=1p)
* RTL: the first node of a d_cosim vector is the most significant bit of the Verilog port
Adec [dti4 dti3 dti2 dti1 dti0 dtest_en dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 drst_n dclk]
+ [db3 db2 db1 db0 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] dec_rtl
.model dec_rtl d_cosim delay=150p simulation="ivlng" sim_args=["$ROOT/build/decoder/dac_decoder.vvp"]
* OUTPUTS: the kit cells' clock-to-output delay at typical (~150 ps, above) and 50 ps edges
Aout [ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 db0 db1 db2 db3]
+ [seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3] dec_out
.model dec_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=50p t_fall=50p)
.ends dac_decoder
