# The switch gates' charge rang between the analog and driver grounds (settle unmeasurable at ff 0 C)

**Seen:** step bench at ff_1p32V_0C (`signoff sim signoff/dac.toml step --corner ff_1p32V_0C --out
build/supplies/step_ff`, schematic), the first run with every pair's ground through the package
and the drivers' output stages on drvdd/drvss: after each full-scale step the array current
(outp + outn) and the differential output rang at about 2 GHz, +-60 LSB at 1.5 ns and still
+-5 LSB at 5 ns after the launching edge, decaying over ~10 ns; the bench gave no settle figure.

**Cause:** avss and drvss met only on the board, through two package paths (0.5 ohm + 1 nH
each; each pair's supply and ground joined at high frequency by its pin decoupling). The switch
gates (drvdd/drvss side) couple to cs and through the cascode drains to avdd (avdd/avss side):
a few pF in series with ~1 nH, a tank near 2 GHz whose only damping is the leads' 0.5 ohm
(Q about 30). The 14 pC of gate charge a full-scale step moves excites it. With the grounds on
node 0 (the earlier harness) the tank did not exist.

**Fix:** a 10 ohm rppd tie between drvss and avss in dac_top (XRgt, below the tank's ~14 ohm
characteristic impedance), as the substrate joins the grounds of one die; drvss stays apart from
dvss, so no clock current crosses it. Same bench and corner after the change
(`--out build/supplies/step_ff2`): the first cycle after each step stays within +-0.15 LSB from
5 ns on, and no ringing is left.
