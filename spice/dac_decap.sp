* dac_decap: the macro's own supply decoupling
.subckt dac_decap avdd avss dvdd dvss drvdd drvss
* DVDD: clock buffer, latches' flip-flops and pre-drivers, decoder; the SoC's core grid carries the rest
XCdd1 dvdd dvss cap_cmim w=50u l=50u                          ; 3.7 pF each, 50 x 50 um
XCdd2 dvdd dvss cap_cmim w=50u l=50u
XCdd3 dvdd dvss cap_cmim w=50u l=50u
XCdd4 dvdd dvss cap_cmim w=50u l=50u
* AVDD: fast part (MIM) and damped bulk (MOS); avdd has the package alone beyond the macro
XCda1 avdd avss cap_cmim w=50u l=50u                          ; cs and bias edges within the first 100 ps
XCda2 avdd avss cap_cmim w=50u l=50u
XRda avdd ava avss rppd w=20u l=0.5u b=0 m=4                 ; 2.5 ohm at tt: zeta 0.55 against 2 nH of loop and no package resistance, 1.1 with 1 nH and 1 ohm (critical 3.3 to 4.6 ohm)
Rcha ava avb 0.11                                            ; the bank's channel, gate and well: the kit's rf cards read 0.11 ohm flat from 10 MHz to 3 GHz (sizing/design/decap_nqs.sp); the quasi-static card below has none
XMda avb avss avb avb sg13_lv_pmos w=100u l=1u ng=10 m=300 ; 375 pF of 1 um channels (2.9 ohm of channel with 10 um channels)
* DRVDD: the switch gates' charge, 255 x 39.4 fF x drvdd = 13.3 pC a full-scale step at 1.32 V
XCdr1 drvdd drvss cap_cmim w=50u l=50u                        ; the gates' edge current within 100 ps
XCdr2 drvdd drvss cap_cmim w=50u l=50u
XCdr3 drvdd drvss cap_cmim w=50u l=50u
XCdr4 drvdd drvss cap_cmim w=50u l=50u
XCdr5 drvdd drvss cap_cmim w=50u l=50u
XCdr6 drvdd drvss cap_cmim w=50u l=50u
XCdr7 drvdd drvss cap_cmim w=50u l=50u
XCdr8 drvdd drvss cap_cmim w=50u l=50u
XRdr drvdd drva drvss rppd w=20u l=0.5u b=0 m=8               ; 1.25 ohm at tt: zeta 0.55 against 2 nH of loop and no package resistance, 1.4 with 1 nH and 1 ohm (critical 1.6 to 2.3 ohm)
Rchr drva drvb 0.03                                          ; channel, gate and well of four times avdd's bank
XMdr drvb drvss drvb drvb sg13_lv_pmos w=100u l=1u ng=10 m=1200 ; 1.5 nF: the charge the package returns late leaves -0.25 LSB from 3 to 6 ns with no package resistance (-0.54 with 750 pF, -0.33 with 1.1 nF)
.ends dac_decap
