* dac_latch: TSPC flip-flop with asynchronous reset and crossing-point driver for one dac_switch pair
.subckt dac_latch d clk rst_n gp gn dvdd dvss drvdd drvss wt=1 sp1=1 lp1=0.13u sp2=1 sout=1
* CLOCK GATE: ck = NAND(clk, rst_n); sizes from sizing/size_latch.py, junctions from the kit's pre-layout formula
XMC1 ck clk dvdd dvdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 ; clock gate pull-up on clk: 6.8 fF of clock load in 20 ps
XMC2 ck rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; clock gate: holds ck high in reset, static only
XMC3 ck rst_n c_s dvss sg13_lv_nmos w=1.85u l=0.13u ng=1 m=1 ; clock gate pull-down stack, rst_n side: 2 in series
XMC4 c_s clk dvss dvss sg13_lv_nmos w=1.85u l=0.13u ng=1 m=1 ; clock gate pull-down stack, clk side: 2 in series
XMC5 c_s rst dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; reset: clock gate stack node low, static only
* RESET AND DATA INVERTERS
XMR1 rst rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; reset inverter, static only, minimum width: pull-up
XMR2 rst rst_n dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; reset inverter, static only, minimum width: pull-down
XMI1 db d dvdd dvdd sg13_lv_pmos w=0.81u l=0.13u ng=1 m=1 ; data inverter, has half a cycle: as stage 1: pull-up
XMI2 db d dvss dvss sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1 ; data inverter, has half a cycle: as stage 1: pull-down
* FLIP-FLOP ON d: q_p = NOT d after ck rising (clk falling)
XMP1 p_a d dvdd dvdd sg13_lv_pmos w=0.81u l=0.13u ng=1 m=1 ; flip-flop on d stage 1 pull-up (data), 2 in series, 1.6 fF
XMP2 p_x ck p_a dvdd sg13_lv_pmos w=0.81u l=0.13u ng=1 m=1 ; flip-flop on d stage 1 pull-up (clock), 2 in series
XMP3 p_x d dvss dvss sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1 ; flip-flop on d stage 1 pull-down, 1.6 fF in 20 ps
XMP4 p_x rst dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on d reset: stage 1 node low, static only
XMP5 p_a rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on d reset: stage 1 stack node high, static only
XMP6 p_e p_x dvdd dvdd sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1 ; flip-flop on d stage 2 conditional precharge (data), 2 in series, 1.8 fF
XMP7 p_y ck p_e dvdd sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1 ; flip-flop on d stage 2 conditional precharge (clock)
XMP8 p_y ck p_f dvss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; flip-flop on d stage 2 evaluate (clock), 2 in series, 1.8 fF in 10 ps
XMP9 p_f p_x dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; flip-flop on d stage 2 evaluate (data)
XMP10 p_y rst dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on d reset: stage 2 node low, static only
XMP11 q_p p_y dvdd dvdd sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1 ; flip-flop on d stage 3 pull-up, 4.4 fF in 20 ps
XMP12 q_p ck p_g dvss sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1 ; flip-flop on d stage 3 pull-down (clock), 2 in series
XMP13 p_g p_y dvss dvss sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1 ; flip-flop on d stage 3 pull-down (data)
XMP14 p_g rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on d reset: stage 3 stack node high, static only
XMP15 q_p a_1 dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on d keeper on q_p from a_1, pull-up: 9% of stage 3's pull-down
XMP16 q_p a_1 dvss dvss sg13_lv_nmos w=0.15u l=2u ng=1 m=1 ; flip-flop on d keeper on q_p from a_1, pull-down: 8% of stage 3's pull-up
XMP17 p_y q_p dvdd dvdd sg13_lv_pmos w=0.15u l=0.18u ng=1 m=1 ; flip-flop on d keeper on p_y from q_p, pull-up only: 8% of stage 2's evaluate
* FLIP-FLOP ON db: q_n = NOT db after ck rising (clk falling)
XMN1 n_a db dvdd dvdd sg13_lv_pmos w=0.81u l=0.13u ng=1 m=1 ; flip-flop on db stage 1 pull-up (data), 2 in series, 1.6 fF
XMN2 n_x ck n_a dvdd sg13_lv_pmos w=0.81u l=0.13u ng=1 m=1 ; flip-flop on db stage 1 pull-up (clock), 2 in series
XMN3 n_x db dvss dvss sg13_lv_nmos w=0.21u l=0.13u ng=1 m=1 ; flip-flop on db stage 1 pull-down, 1.6 fF in 20 ps
XMN4 n_x rst dvss dvss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on db reset: stage 1 node low, static only
XMN5 n_a rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on db reset: stage 1 stack node high, static only
XMN6 n_e n_x dvdd dvdd sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1 ; flip-flop on db stage 2 conditional precharge (data), 2 in series, 1.8 fF
XMN7 n_y ck n_e dvdd sg13_lv_pmos w=0.97u l=0.13u ng=1 m=1 ; flip-flop on db stage 2 conditional precharge (clock)
XMN8 n_y ck n_f dvss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; flip-flop on db stage 2 evaluate (clock), 2 in series, 1.8 fF in 10 ps
XMN9 n_f n_x dvss dvss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; flip-flop on db stage 2 evaluate (data)
XMN10 n_y rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on db reset: stage 2 node high, static only
XMN11 q_n n_y dvdd dvdd sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1 ; flip-flop on db stage 3 pull-up, 4.4 fF in 20 ps
XMN12 q_n ck n_g dvss sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1 ; flip-flop on db stage 3 pull-down (clock), 2 in series
XMN13 n_g n_y dvss dvss sg13_lv_nmos w=1.19u l=0.13u ng=1 m=1 ; flip-flop on db stage 3 pull-down (data)
XMN14 n_f rst_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on db reset: stage 2 stack node high, static only
XMN15 q_n b_1 dvdd dvdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; flip-flop on db keeper on q_n from b_1, pull-up: 9% of stage 3's pull-down
XMN16 q_n b_1 dvss dvss sg13_lv_nmos w=0.15u l=2u ng=1 m=1 ; flip-flop on db keeper on q_n from b_1, pull-down: 8% of stage 3's pull-up
XMN17 n_y q_n dvdd dvdd sg13_lv_pmos w=0.15u l=0.18u ng=1 m=1 ; flip-flop on db keeper on n_y from q_n, pull-up only: 8% of stage 2's evaluate
* DRIVER TO gp: fixed inverter, pre-driver 1, pre-driver 2 (dvdd), output stage (drvdd)
XMA1 a_1 q_p dvss dvss sg13_lv_nmos w=1.96u l=0.13u ng=1 m=1 ; fixed inverter to gp: weight 1..16 moves its delay by 8 ps (5.8 fF): pull-down
XMA2 a_1 q_p dvdd dvdd sg13_lv_pmos w=3.8u l=0.13u ng=1 m=1 ; fixed inverter to gp: weight 1..16 moves its delay by 8 ps (5.8 fF): pull-up
XMA3 a_2 a_1 dvss dvss sg13_lv_nmos w={0.26u*sp1} l={lp1} ng=1 m={wt} ; pre-driver 1 to gp: fanout 4 into 1.6 fF per weight, equal edges: pull-down
XMA4 a_2 a_1 dvdd dvdd sg13_lv_pmos w={0.5u*sp1} l={lp1} ng=1 m={wt} ; pre-driver 1 to gp: fanout 4 into 1.6 fF per weight, equal edges: pull-up
XMA5 a_3 a_2 dvss dvss sg13_lv_nmos w={1.06u*sp2} l=0.13u ng=1 m={wt} ; pre-driver 2 to gp: fanout 4 into 6.3 fF per weight, equal edges: pull-down
XMA6 a_3 a_2 dvdd dvdd sg13_lv_pmos w={2.05u*sp2} l=0.13u ng=1 m={wt} ; pre-driver 2 to gp: fanout 4 into 6.3 fF per weight, equal edges: pull-up
XMA7 gp a_3 drvss drvss sg13_lv_nmos w={3.55u*sout} l=0.13u ng=1 m={wt} ; gp pull-down: 39.4 fF per weight (one dac_switch gate, 11.6/0.3 um ng 2, x1.5, + wire) in 30 ps
XMA8 gp a_3 drvdd drvdd sg13_lv_pmos w={4.58u*sout} l=0.13u ng=1 m={wt} ; gp pull-up: rise 1.5x slower than the fall, crossing low
* DRIVER TO gn: fixed inverter, pre-driver 1, pre-driver 2 (dvdd), output stage (drvdd)
XMB1 b_1 q_n dvss dvss sg13_lv_nmos w=1.96u l=0.13u ng=1 m=1 ; fixed inverter to gn: weight 1..16 moves its delay by 8 ps (5.8 fF): pull-down
XMB2 b_1 q_n dvdd dvdd sg13_lv_pmos w=3.8u l=0.13u ng=1 m=1 ; fixed inverter to gn: weight 1..16 moves its delay by 8 ps (5.8 fF): pull-up
XMB3 b_2 b_1 dvss dvss sg13_lv_nmos w={0.26u*sp1} l={lp1} ng=1 m={wt} ; pre-driver 1 to gn: fanout 4 into 1.6 fF per weight, equal edges: pull-down
XMB4 b_2 b_1 dvdd dvdd sg13_lv_pmos w={0.5u*sp1} l={lp1} ng=1 m={wt} ; pre-driver 1 to gn: fanout 4 into 1.6 fF per weight, equal edges: pull-up
XMB5 b_3 b_2 dvss dvss sg13_lv_nmos w={1.06u*sp2} l=0.13u ng=1 m={wt} ; pre-driver 2 to gn: fanout 4 into 6.3 fF per weight, equal edges: pull-down
XMB6 b_3 b_2 dvdd dvdd sg13_lv_pmos w={2.05u*sp2} l=0.13u ng=1 m={wt} ; pre-driver 2 to gn: fanout 4 into 6.3 fF per weight, equal edges: pull-up
XMB7 gn b_3 drvss drvss sg13_lv_nmos w={3.55u*sout} l=0.13u ng=1 m={wt} ; gn pull-down: 39.4 fF per weight (one dac_switch gate, 11.6/0.3 um ng 2, x1.5, + wire) in 30 ps
XMB8 gn b_3 drvdd drvdd sg13_lv_pmos w={4.58u*sout} l=0.13u ng=1 m={wt} ; gn pull-up: rise 1.5x slower than the fall, crossing low
* SWITCH-GATE WIRE
XCwp gp drvss cparasitic c=10f ; estimate: about 50 um of latch-to-switch wire on M2/M3
XCwn gn drvss cparasitic c=10f ; estimate: about 50 um of latch-to-switch wire on M2/M3
.ends dac_latch
