# Design decks: the ideal bias loop that diverged

**Failure.** The first `sizing/design/unit_headroom.sp` set vbp and vbc with behavioural sources
inside the operating point (vbp = avdd - 0.6 + 1e8 x (I - 23.53 uA), vbc from a 1e4 loop on M1's
drain). ngspice converged to a nonsense point: vbp at 45 kV, 477 uA through the unit, negative
gm. A first fix of the same deck then stopped after one pass: a `while` counter made with `let`
belongs to the plot of the `op` that made it, and the next `op` starts a new plot, so the
counter vanished ("vector k is not available").

**Cause.** A high-gain loop solved by Newton's method inside one operating point has no
guarantee to find the stable solution from a poor start; with PMOS and a current sense, a sign
slip or a far start sends it to the wrong branch. Vectors in ngspice's control language live in
the current plot only.

**Fix.** vbp and vbc are plain voltage sources; `.control` runs `op` and takes explicit Newton
steps between runs (`repeat 12`): vbp += (I - 23.53 uA) / gm1, vbc += (avdd - Vdsat1 - 50 mV) -
V(M1 drain), with gm1 and Vdsat1 read from the device each pass. It lands on 23.530 uA and
Vsd1 = Vdsat1 + 50.0 mV in a few passes at every corner tried. Values carried between analyses
are either recomputed in the plot that prints them or taken as the sweep's own points.
