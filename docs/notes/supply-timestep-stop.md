# 'Timestep too small' at the avdd package node

**Seen:** the step deck with codes alternating 0 and 255 every clock (benches/alternating.sp)
stopped at ss 1.08 V 0 C with "Timestep too small; ... trouble with node xpa.vdd_pk" (60.8 ns on
the netlist of 9ce9683, 45.7 ns with the decoupling of 823028c); the ramp had stopped the same way at
reltol 2e-3 (docs/notes/ramp-timestep-stop.md); in the CI run of 9ce9683 the start-up deck gave no
figure at two corners: at ss 1.08 V 100 C its avdd-last order stopped at 432 ns, as dvdd passed
0.45 V ("trouble with node xpa.vdd_pk"), and at ss 1.08 V 0 C its operating point failed ("singular
matrix: check node xdut.xdc.ava", every node NaN).

**What the named node means:** ngspice names the first unknown that fails its convergence test,
and xpa.vdd_pk is the circuit's second unknown, after the avdd source's node (the transient's
node list starts avdd_src, xpa.vdd_pk, avdd ...). Tied to the source through 1e-12 ohm (rpk = 0)
it was still named, with the stop at 80.9 ns: it names no cause.

**Trials** (copies of the signoff-made alternating deck at ss 1.08 V 0 C, seed 1, one change each,
322.5 ns, 2026-12-24 and 25; copies outside the tree, not kept):

| copy | result |
|---|---|
| 823028c's decoupling | stops at 45.70 ns |
| the same with trapezoidal damping xmu 0.2 | stops at 25.60 ns |
| the package with no resistance (rpk = 0) | stops at 80.90 ns |
| SPARSE in place of KLU | stops at 45.70 ns |
| the damping rppd as plain resistors | stops at 85.65 ns |
| the MOS bulk as plain capacitors | stops at 100.84 ns |
| 1 pF from each package node to ground | runs through |
| 1 fF from each package node to ground | runs through |
| gear in place of trapezoidal | runs through |
| charge tolerance chgtol 1e-15 (1e-14 by default) | runs through |
| 9ce9683's decoupling (the netlist as committed) | stops at 60.84 ns |
| the same with 1 pF on each package node | stops at 235.81 ns |
| the same, gear | runs through |
| the same, chgtol 1e-15 | runs through (11,708 time points accepted, 4,751 rejected) |

Every stop came 0.60 to 0.90 ns after a clock rising edge. With every node saved (823028c's
decoupling, from 44 ns; 9ce9683's, from 59 ns), the last accepted step before each stop was 115 and
161 ps long and held a whole logic edge inside it: all 19 decoder flip-flops' outputs falling from
1.16 to 0.14 V in one step, and all 19 latches' data inverters falling from 0.90 to 0.05 V in
another. With `set ngdebug`, the first stop showed KLU's matrix singular at a latch's stage-3 node
(xdut.xsl_seg3.xl.q_p) at every retry down to 6e-22 s; the second showed no singular matrix, only
Newton failing at every retry.

**Cause:** ngspice bounds each stored charge's truncation error by trtol x max(reltol x |q|,
chgtol). With the default chgtol of 1e-14 C, a logic node's whole charge (a few fF x 1.1 V, 2e-15 to
5e-15 C) lies under the bound, so no latch, flip-flop or decoder node ever limits the step: it is
set by the large nodes (the outputs, the decoupling), and crosses the logic's edges, which here come
19 at once, in one step of 100 ps or more. From the point after such a step Newton did not converge
at any smaller step. Which changes let the run through was a matter of where the step happened to
fall (1 fF on a node that carries no current of note let one copy through, and 1 pF on the same
nodes did not help the other): none of them but a smaller charge tolerance or gear touches the
cause. The start-up's operating point failed for a second reason: the decoupling banks' nodes
(xdut.xdc.ava and avb, drva and drvb) reach the rest of the circuit only through the damping rppd
and the bulk's gate capacitance, so an iteration that takes the rppd out of its range leaves them
with no conductance; a 1 Gohm resistor from the bank to its ground, or the kit's junction diode
there, let the operating point through, 10 Gohm or a deep-nwell junction did not.

**Fix:** `chgtol=1e-15` in every whole-converter deck with a maximum step of 500 ps or more
(convert, ramp, step, power, the alternating sequence) and in the start-up deck: the logic's
charge, not only the large nodes', sets the step. Gear is no fix for the step deck, whose settle
figure gear's damping moved by 0.113 ns from the 20 ps reference (docs/notes/sim-cost-step.md);
the glitch deck keeps its 20 ps step, under any logic edge. The start-up deck's operating point gets
the banks' nodes as nodesets at their supply, as it already had the logic's reset levels (the
nodes have no DC path but the resistor in silicon too, apart from the well's junction, which the
kit's PMOS card does not carry). Checked on copies of the CI run's start-up decks: at ss 1.08 V 0 C
with the nodesets, 5.50164 mA at the operating point (the same with the 1 Gohm resistor or the kit's
junction); at ss 1.08 V 100 C with the nodesets and chgtol 1e-15, every order through, settle 3.418 /
3.407 / 4.364 us in the three orders. The runs of the fixed decks at every corner: the CI run named in
README.md (convert, ramp, step, power, start-up) and `make step-alternating` (docs/design/alternating.md).

**Seen next:** in the CI run of 0435863 (the fix above) every run went through but the start-up's
second operating point at ss 1.08 V 0 C, with vref absent (a fresh `op` after `alterparam vr = 0`),
which failed with a singular matrix at the latches' stage-3 nodes (xdut.xsl_seg4.xl.q_p). The
latches' q_p and q_n as nodesets at their reset levels let it through on a copy of that deck, but
in the CI run of 6b1f852 the same operating point then failed at tt_1p20V_27C, where it had gone
through without them. **Fix:** the nodesets out again; vref's source swept from the operating point
down to 0 V (`dc vrs 0.5 0 -0.05`), each point from the last, the last point the figure. `signoff sim
signoff/dac.toml startup` at the four corners (2026-12-25, build/try_startup, schematic with the
extracted array): both operating points at every corner (5.50164 mA at ss 0 C; fb with vref absent
4.792 / 4.749 / 7.818 / 5.751 mV at tt / ss 100 C / ss 0 C / ff 0 C, against 7.819 and 5.751 mV from a
fresh operating point where one went through); the row met at every corner, settle_us 3.000 / 4.364 /
3.890 / 2.603 us, every order through.
