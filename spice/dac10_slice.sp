* dac10_slice: one 10-bit slot's latch and steering pair
.subckt dac10_slice d clk rst_n cs outp outn dvdd dvss drvdd drvss wt=1
* LATCH DRIVE BY LOAD (sizing/size_latch.py ten_bit()): dac_latch's driver stages at the 8-bit's weight-1
* sizes x C(wt) / C(4), C(wt) = 17.2 fF + wt x 5.37 fF of switch gate and wire per output (from
* sizing/design/latch10_tran.sp's edges), in whole copies (cp) from 1.5 up: the same edges at every load;
* pre-driver 1 longer (l1) in the lighter latches, so that each crosses with a segment's. Any other
* weight has no entry and fails.
*   wt   C(wt)     cp  scale  l1
*   32   189.0 fF  5   0.977  0.13 um   a segment
*   16   103.1 fF  3   0.889  0.14 um   bit 4
*    8    60.2 fF  2   0.778  0.15 um   bit 3
*    4    38.7 fF  1   1      0.15 um   bit 2: the 8-bit's weight-1 stage
*    2    27.9 fF  1   0.722  0.16 um   bit 1: a smaller stage, the same edges
*    1    22.6 fF  1   0.584  0.16 um   bit 0: pre-driver 1's nmos at the kit's 0.15 um
.param cp={wt==32 ? 5 : wt==16 ? 3 : wt==8 ? 2 : wt==4 ? 1 : wt==2 ? 1 : wt==1 ? 1 : 1/0}
.param ks={wt==32 ? 0.977 : wt==16 ? 0.889 : wt==8 ? 0.778 : wt==4 ? 1 : wt==2 ? 0.722 : wt==1 ? 0.584 : 1/0}
.param l1={wt==32 ? 0.13u : wt==16 ? 0.14u : wt==8 ? 0.15u : wt==4 ? 0.15u : wt==2 ? 0.16u : wt==1 ? 0.16u : 1/0}
Xl d clk rst_n gp gn dvdd dvss drvdd drvss dac_latch wt={cp} sp1={ks} lp1={l1} sp2={ks} sout={ks}
Xs cs gp gn outp outn dac10_switch wt={wt}
.ends dac10_slice
