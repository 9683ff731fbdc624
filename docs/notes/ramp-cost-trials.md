# What sets the ramp's time step

**Seen:** the ramp's eight runs were 247 of the 331 core-minutes of the CI run of 823028c, 1.27 s
per simulated ns (gear, reltol 1e-3, `xtrtol=7`, 500 ps maximum step, KLU, the decoder as d_cosim,
19 transistor latches, the extracted array, the package and the macro's decoupling).

**Compared:** one piece of the ramp deck, the first 272.5 ns at tt_1p20V_27C, seed 1 (its test-mode
readings and the first codes of the ramp: 50 readings), from the deck that `signoff sim
signoff/dac.toml ramp --corner tt_1p20V_27C` wrote on the netlist of 23a9998, one part at a time
made ideal or removed, each copy with `rusage all`, one thread each, 2026-12-24 (copies outside the
tree, not kept). Seconds are ngspice's analysis time; the runs shared the machine with a CI run, so
they compare with each other, not with the CI's run times. Readings are ip - in at the reading
time (launch + 4.9 ns), 1 LSB = 46.9 uA of differential current; "vs 20 ps" is the largest
difference of the 50 readings from the same piece at a 20 ps maximum step, trapezoidal.

| copy | analysis s | s per ns | accepted points | rejected | iterations | largest difference from the deck, uA | vs 20 ps, uA |
|---|---|---|---|---|---|---|---|
| the deck | 427.6 | 1.569 | 6,144 | 1,778 | 27,746 | 0 | 0.111 |
| 20 ps reference (trapezoidal, 20 ps maximum step) | 532.1 | 1.953 | 14,707 | 196 | 39,034 | 0.111 | 0 |
| package at 1 mohm and no inductance | 352.1 | 1.292 | 4,571 | 988 | 21,488 | 2.844 | 2.838 |
| that, and no decoupling | 337.3 | 1.238 | 4,569 | 971 | 21,394 | 2.844 | 2.838 |
| the extracted array's capacitors removed | 421.4 | 1.546 | 6,283 | 1,833 | 28,072 | 0.362 | 0.334 |
| the latches' flip-flops as XSPICE logic (not allowed; design review G3) | 295.2 | 1.083 | 10,478 | 4,462 | 43,801 | 41.0 | 41.0 |
| the decoder's bridges at 200 ps edges | 425.1 | 1.560 | 6,035 | 1,740 | 27,488 | 0.103 | 0.069 |
| reltol 2e-3 | 365.4 | 1.341 | 4,769 | 1,248 | 21,764 | 0.325 | 0.214 |
| xtrtol 14 | 372.3 | 1.366 | 4,768 | 1,248 | 22,222 | 0.325 | 0.214 |
| trapezoidal | 355.9 | 1.306 | 4,635 | 1,130 | 21,149 | 0.592 | 0.565 |
| maximum step 1 ns | 423.0 | 1.552 | 6,139 | 1,775 | 27,709 | 0.017 | 0.111 |
| trapezoidal, reltol 2e-3 | 295.4 | 1.084 | 3,621 | 675 | 16,863 | 3.222 | 3.216 |
| reltol 2e-3, xtrtol 14 | 288.4 | 1.058 | 3,624 | 596 | 16,436 | 0.210 | 0.191 |
| abstol 1e-10 | 405.2 | 1.487 | 6,146 | 1,772 | 27,160 | 0.016 | 0.116 |
| itl4 30 | 412.2 | 1.513 | 6,144 | 1,778 | 27,746 | 0 | 0.111 |
| vntol 1e-5 | 408.0 | 1.497 | 6,144 | 1,776 | 27,505 | 0.001 | 0.111 |

The copy without the decoupling alone (the package kept) had not finished when the others had;
it was stopped.

**Read:** 88% of the analysis time is the devices' evaluation (matrix load), so the time follows
the iterations, not the matrix. The maximum step, the device tolerances (abstol, vntol) and the
iteration limit change nothing. The package and decoupling network costs about a fifth (1.57 to
1.29 s/ns), but it is what the specification's supplies are, and removing it moves the readings
by 2.8 uA (0.06 LSB). What is left is the truncation tolerance: the step is held by the local
truncation error, whose bound is the product trtol x reltol (reltol 2e-3 and xtrtol 14 give the
same points), and reltol also sets Newton's convergence. Doubling both (reltol 2e-3, xtrtol 14)
cuts the time by a third with every reading within 0.21 uA (0.0045 LSB) of the deck and
0.19 uA (0.0041 LSB) of the 20 ps piece, where the deck itself is 0.11 uA from it; trapezoidal
integration at the same tolerance rings (3.2 uA).

**Second round** (the same piece from the CI run of 0435863's deck folder at tt seed 1, the netlist
unchanged, six copies side by side with each other and part of a CI run, 2026-12-25; so the
seconds are higher than above for the same points, and compare only within this round):

| copy | analysis s | accepted | rejected | vs deck, uA | vs 20 ps, uA |
|---|---|---|---|---|---|
| the deck before the cut (reltol 1e-3, xtrtol 7) | 545.6 | 6,144 | 1,778 | 0 | 0.111 |
| 20 ps reference | 756.7 | 14,707 | 196 | 0.111 | 0 |
| reltol 2e-3, xtrtol 14 | 343.9 | 3,624 | 596 | 0.210 | 0.191 |
| reltol 2e-3, xtrtol 28 | 302.0 | 2,866 | 309 | 0.779 | 0.668 |
| reltol 2e-3, xtrtol 14, chgtol 1e-15 (the deck now) | 428.7 | 4,924 | 1,018 | 0.157 | 0.163 |
| reltol 1e-3, xtrtol 7, chgtol 1e-15 | 755.1 | 8,744 | 3,040 | 0.062 | 0.106 |

**Attempts at the cut** (design review H1 asks for CI at 40 minutes or less):
1. reltol 2e-3 with xtrtol 14: a third off the piece, readings within 0.19 uA of the 20 ps piece;
   taken into the deck.
2. xtrtol 28 with it: 45% off the piece, but 0.67 uA (0.014 LSB) from the 20 ps piece: not taken.
3. trapezoidal integration at reltol 2e-3: 31% off the piece, 3.2 uA from the 20 ps piece (the
   trapezoidal rule rings at the latches' edges): not taken.

The charge tolerance that the timestep stops needed (chgtol 1e-15, docs/notes/supply-timestep-stop.md)
costs a quarter back on the ramp (the piece above) and 15 to 30% on step, power and start-up,
nothing on convert (each run's wall time, the CI runs of 9ce9683 and 0435863), so in the CI run of
0435863 the cut ramp took 1,920 to 2,030 s a run, about what the uncut ramp took in the CI run of
823028c. Against the ramp before the cut, at every corner and seed, one DNL moved by 0.0059 LSB
(docs/design/ramp_reference.md); the 20 ps reference at every corner and seed has not run yet.
CI's time stays over 40 minutes (signoff/pending `ci-time`).
