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
XRda avdd ava avss rppd w=20u l=0.5u b=0 m=7                 ; 1.43 ohm at tt: with the package's 1 ohm, near 2 x sqrt(2 nH / 375 pF) = 4.6 ohm of critical damping; more R leaves a tail past 3 ns
XMda ava avss ava ava sg13_lv_pmos w=10u l=10u ng=1 m=307    ; 375 pF of inversion gate (12.2 fF/um2, 7.7 nA leakage per 100 um2 at tt): a 0.5 nF step-bench trial settled in 1.85 ns, 250 pF with 2 ohm left 0.25 LSB at 4 ns
* DRVDD: the switch gates' charge, 255 x 39.4 fF x drvdd = 13.3 pC a full-scale step at 1.32 V
XCdr1 drvdd drvss cap_cmim w=50u l=50u                        ; the gates' edge current within 100 ps
XCdr2 drvdd drvss cap_cmim w=50u l=50u
XCdr3 drvdd drvss cap_cmim w=50u l=50u
XCdr4 drvdd drvss cap_cmim w=50u l=50u
XCdr5 drvdd drvss cap_cmim w=50u l=50u
XCdr6 drvdd drvss cap_cmim w=50u l=50u
XCdr7 drvdd drvss cap_cmim w=50u l=50u
XCdr8 drvdd drvss cap_cmim w=50u l=50u
XRdr drvdd drva drvss rppd w=20u l=0.5u b=0 m=7               ; 1.43 ohm at tt: damps the package's 2 nH against the bulk below (Q near 0.6 with the package's 1 ohm)
XMdr drva drvss drva drva sg13_lv_pmos w=10u l=10u ng=1 m=614  ; 750 pF: 13.3 pC droops the pair by 18 mV; 250 pF left 1.1 LSB at 3 ns, 1 nF gained 0.3 ns (step bench trials, docs/design/supplies.md)
.ends dac_decap
