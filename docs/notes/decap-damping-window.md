# The decoupling's damping leaned on the package's resistance

**Seen:** with the first cut's decoupling (750 pF on drvdd, 375 pF on avdd, each through 1.43 ohm)
and no package resistance (0 ohm a pin, 1 nH), the full-scale step settled in 5.30 ns at
ff 1.32 V 0 C and 2.26 ns at tt (step bench with the package varied, scratch runs of
2026-12-24 under build/trials/, schematic with the extracted array); with the benches' 0.5 ohm a
pin it had settled in 2.51 ns at ff 0 C. The output crept back through -0.5 LSB from 3 to 5 ns,
following a 127 MHz ring of drvdd against the package.

**Cause:** the loop's damping counted the package's 1 ohm (supply and ground pins): zeta 0.53 on
avdd and 0.74 on drvdd with it, 0.31 and 0.44 without. Which pair mattered was found with the 1 um bulk (750 / 375 pF behind 1.67 / 2.5 ohm, 4.49 ns) by
making one pair ideal at a time at ff 0 C with no package resistance: ideal avdd 4.70 ns, ideal dvdd
4.73 ns, ideal drvdd 2.20 ns (feedthrough 0.109, 0.001 and 0.027 LSB). The switch gates' charge,
13.3 pC a full-scale step, is returned by the package late; with 750 pF the drvdd excursion that
this leaves holds the output 0.5 LSB off from 3 to 5 ns, whatever the resistor (1 um bulk, drvdd behind
1.43 ohm: 5.26 ns; behind 1.67 ohm: 4.49 ns).

**Fix:** the damping is inside the macro, sized for the window the datasheet states (0 to 0.5 ohm
and 0.5 to 1 nH a pin): drvdd's resistor 1.25 ohm (zeta 0.55 to 1.4 over the window), avdd's
2.5 ohm (0.55 to 1.1), both with the bulk's own channel counted; drvdd's bulk raised to 1.5 nF
(largest error -0.25 LSB from 3 to 6 ns, settle 2.50 ns at ff 0 C and 2.52 ns at ss 100 C with no package
resistance; 1.1 nF settled in 2.49 ns with -0.33 LSB). make supply-sweep runs the window's
corners (docs/design/supply_sweep.md).
