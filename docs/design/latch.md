# dac_latch, the delay table and the clock buffers

`spice/dac_latch.sp`: `.subckt dac_latch d clk rst_n gp gn dvdd dvss drvdd drvss wt=1`, one per switch pair
(15 segments of weight 16, binary weights 1, 2, 4, 8). Sizes: `sizing/size_latch.py` (through
`sizing/size.py`), from the gm/ID tables and the delay table of ss_1p08V_0C.

## Function

- d is taken on clk **falling** (the launching edge); clk is the macro clock after the clock
  buffers. A clock gate makes the internal clock ck = NAND(clk, rst_n).
- d = 1 -> gp low, gn high (current to outp); d = 0 -> gp high, gn low (to outn).
- rst_n low (asynchronous): ck held high, reset devices set every storage node and the stack
  nodes beside them: gp high, gn low, every node within 5% of a rail at `.op`, whatever the
  levels of clk and d (R7).
- Two conditional-precharge TSPC flip-flops, one on d and one on NOT d (identical but for their
  reset devices). Stage 1 is transparent while ck is low; stage 2 precharges only while stage 1
  holds 0 and evaluates on ck high, so it moves only when the data changes; stage 3 is the
  output. With unchanged data no internal node or output moves (the variant without the output
  glitch on unchanged data). The clocked device sits next to every output node.
- A flip-flop output falls one stage after the edge and rises two stages after it. gp follows
  the flip-flop on d and gn the one on NOT d through four inversions, so the gate that turns its
  switch on always falls first: gp and gn cross **low** (both switches on, never both off).
- Driver: fixed inverter, two pre-drivers (fanout 4) and the output stage; the last three are
  m={wt}, so the flip-flop and the fixed inverter see nearly the same load at every weight.
- Static hold (design review G2; docs/notes/latch-stopped-clock-hold.md): each flip-flop output
  (q_p, q_n) has a weak inverter back from the fixed inverter's output (a_1, b_1: XMP15/16,
  XMN15/16), and each stage-2 node (p_y, n_y) a weak pull-up from the flip-flop output
  (XMP17, XMN17). With the clock stopped high (ck low) stage 3's pull-down is cut off and the
  flip-flop output is held by its keeper; with it stopped low (ck high) stage 3 is a static
  inverter of stage 2, whose high node is held by its pull-up and whose low node is driven
  through the evaluate stack. The keepers sit before the stages that scale with m={wt}, so they
  add a delay that is the same at every weight; with unchanged data no keeper switches.
- Supplies: the output stages (XMA7/8, XMB7/8, and the gate wire estimates) sit on drvdd/drvss,
  a pair of their own at dvdd's level (design review D3, D8); the clock gate, the flip-flops, the
  fixed inverters and the pre-drivers on dvdd/dvss. The pre-driver swings dvss..dvdd into an output
  stage on drvss..drvdd: with the two at one level every output device is fully on or off.
  The output stage's rise is 1.5x slower than its fall.
- Load on gp/gn: the gate of one dac_switch device of weight wt, plus a 10 fF wire estimate
  (kit cparasitic, about 50 um of M2/M3) in the latch netlist.

## Sizing (sizing/size_latch.py)

| stage | rule | source |
|---|---|---|
| output stage, per weight | load-dependent fall 30 ps into the switch gate x 1.5 + wire: 39.4 fF | one dac_switch gate as sizing/size_array.py sizes it (11.6 / 0.3 um, ng 2, gm/ID 13.5 at ss 0 C): 1.69 fF/um from the pmos table, 19.6 fF, x 1.5 = 29.4 fF, + 10 fF of wire; delay slope from the unit stage |
| pre-drivers, per weight | fanout 4, equal edges (PMOS/NMOS = ratio of the unit stage's slopes) | gm/ID tables (Cgg per um at abs(Vgs) = dvdd, L 0.13 um) |
| fixed inverter | its delay moves by 8 ps from weight 1 to 16 | delay table slope |
| flip-flop stages | 20 ps load-dependent (stage 2 evaluate: 10 ps), stacks 2x | delay table slope, node capacitance 1.5x its gates |
| keepers | minimum width; the shortest swept L whose on-current is at most 10% of the stage that overrides it (stage 3's pull-down stack, its pull-up, stage 2's evaluate stack) | on-current at abs(Vgs) = dvdd, abs(Vds) 0.6 V from the gm/ID tables at ss 0 C: 0.15 / 0.13 um PMOS (9%), 0.15 / 2 um NMOS (8%), 0.15 / 0.18 um PMOS (8%) |

The first cut sized the output stage for a switch estimated from the table (gm/ID 12, 10.02 /
0.35 um, 21.5 fF x 1.5 + wire = 42.2 fF per weight). The rule now reads the dac_switch that
sizing/size_array.py sizes (11.6 / 0.3 um, ng 2, at its own gm/ID of 13.5): 39.4 fF per weight,
and every width of the latch follows from it through the chain above, 7 to 11% narrower than
the first cut (output stage 3.55 / 4.58 um per weight, fixed inverter 1.96 / 3.80 um, clock gate
1.80 / 1.85 um). Both are below the plan's 30 pF per full-scale step (about 59 fF per unit gate):
the table gives the smaller figure, and the table wins. The design decks simulate the real
dac_switch.

## Measured (design decks; all at dvdd of the corner)

The decks below tie drvdd/drvss to dvdd/dvss (one pair).

`sizing/design/latch_tran.sp`: five latches (wt 1, 2, 4, 8, 16) on one clock net from a kit
sg13g2_buf_4, each driving its dac_switch; cs fed by wt x 23.53 uA with 15 fF per unit; outputs
at 0.1 V. Times from the latch clk pin falling 50%. Six launching edges: four transitions, two
with unchanged data.

Runs of 2026-12-24, `python3 sizing/sim.py sizing/design/latch_tran.sp --corner NAME`, schematic,
before the keepers (the first cut's sizes) and after (keepers and the sizes from the dac_switch
gate):

| corner | latch | gp/gn crossing after clk (wt 1 .. 16) | skew across weights | crossing voltage | on-going gate at dvdd/2 | off-going gate at dvdd/2 | cs lift | unchanged data, gp/gn peak-to-peak | five latches from dvdd |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | first cut | 309 .. 341 ps | 29 ps | 15 .. 28 mV | 276 .. 308 ps | 338 .. 368 ps | 31 mV | < 2 uV | 0.267 mA |
| tt_1p20V_27C | keepers | 332 .. 362 ps | 29 ps | 12 .. 17 mV | 293 .. 326 ps | 364 .. 391 ps | 33 mV | < 2 uV | 0.255 mA |
| ss_1p08V_0C | first cut | 492 .. 540 ps | 45 ps | 10 .. 19 mV | 441 .. 490 ps | 532 .. 576 ps | 39 mV | < 2 uV | 0.236 mA |
| ss_1p08V_0C | keepers | 528 .. 573 ps | 45 ps | 8 .. 12 mV | 467 .. 518 ps | 572 .. 611 ps | 42 mV | < 2 uV | 0.224 mA |
| ss_1p08V_100C | keepers | 524 .. 569 ps | 44 ps | 12 .. 20 mV | 467 .. 517 ps | 570 .. 610 ps | 41 mV | < 2 uV | 0.226 mA |
| ff_1p32V_0C | keepers | 226 .. 246 ps | 20 ps | 21 .. 31 mV | 200 .. 222 ps | 248 .. 267 ps | 25 mV | < 3 uV | 0.292 mA |

The keepers add 22 ps at tt and 34 ps at ss 0 C to every weight alike (skew 29.0 and 44.6 ps,
against 29.2 and 44.6 before); the gates still cross low (both switches on), rising and falling
data differ by at most 1 ps (4 ps before), and unchanged data moves no gate. A run with the
keepers on the first cut's sizes (a copy of the netlist, not kept) gave 326 .. 356 ps at tt and
517 .. 563 ps at ss 0 C with the same skew: the keepers make about 15 and 23 ps of it, the
narrower sizes the rest (the fixed wire and keeper loads weigh more on them). Latch and clock
buffer at tt: 89 + 362 = 451 ps, within the 0.5 ns budget.

The first cut at all four corners (the same deck, before the drivers' supply split; the tt and
ss 0 C rows rerun on 2026-12-24 gave the same figures):

| corner | gp/gn crossing after clk (wt 1 .. 16) | skew across weights | crossing voltage | on-going gate at dvdd/2 | off-going gate at dvdd/2 | cs lift | unchanged data, gp/gn peak-to-peak |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 309 .. 341 ps | 29 ps | 15 .. 28 mV | 276 .. 308 ps | 338 .. 368 ps | 31 mV | < 2 uV |
| ss_1p08V_0C | 492 .. 540 ps | 45 ps | 10 .. 19 mV | 441 .. 490 ps | 532 .. 576 ps | 39 mV | < 2 uV |
| ss_1p08V_100C | 489 .. 538 ps | 44 ps | 15 .. 32 mV | 442 .. 490 ps | 531 .. 576 ps | 38 mV | < 2 uV |
| ff_1p32V_0C | 209 .. 232 ps | 21 ps | 25 .. 48 mV | 188 .. 210 ps | 229 .. 251 ps | 23 mV | < 3 uV |

Limits met in these decks: skew <= 80 ps at every corner run; cs lift <= 100 mV at ss_1p08V_0C (R3)
and at the other corners; no output movement on unchanged data. The keepers' rows at
ss_1p08V_100C and ff_1p32V_0C are runs of 2026-12-24 (the same command), beside the first cut's
figures in the table below (35 and 17 ps later, skew 44 and 20 ps).

`sizing/design/latch_hold.sp`: six latches of weight 1 with the clock stopped for 20 us, high
(d held at 0 and at 1, and d changed after the rising edge that stops the clock, both ways) and
low (d held at 0 and at 1), then 4 cycles at 200 MHz. Runs of 2026-12-24 with the keepers:

| corner | gp/gn at the stop's end | unchanged data after the restart, gp/gn peak-to-peak | changed data | run time |
|---|---|---|---|---|
| ss_1p08V_0C | every one within 3 nV of its rail (hold_wrong = 0) | < 3 uV | held through the stop, new state launched on the first falling edge (new_wrong = 0) | 119 s |
| ss_1p08V_100C | every one within 0.2 uV of its rail (hold_wrong = 0) | < 3 uV | as at ss 0 C (new_wrong = 0) | 102 s |

The corner of the fastest leakage, ff 1.32 V 100 C, is not a locked corner and sizing/sim.py does
not run it; the converter's own runs there are in docs/design/min_clock.md.

`sizing/design/latch_op.sp`: eight latches (wt 1 and 16, d and clk at 0 and at dvdd) with rst_n
low: `op_midrail = 0`, `op_wrong = 0` at all four corners (with the keepers: runs of 2026-12-24,
every node within 3 uV of its rail); every node of every latch is within 1 mV of its rail (the clock gate's stack node, left to leakage in an earlier cut, sat at up to
4.8% of dvdd at ss_1p08V_100C and now has its own reset device, XMC5).

Power of the first cut, tt (latch_tran.sp, and a copy of it with d held at 0, run once and not kept, before the
clock gate's reset device XMC5 was added; with the keepers and the narrower sizes the deck's five
latches draw 0.255 mA, against 0.267 mA): the five latches draw 24.5 uA from
dvdd with the clock alone (5.9 uW a latch) and 0.267 mA with two transitions of 31 units in
20 ns, i.e. 94 fJ per unit of weight switched (driver, switch gates and wire). Pseudo-random
codes switch about 93 units a cycle (5.3 segments of 16 and half the binary weight), so at
200 MS/s the 19 latches with their switch gates would take about 1.75 + 0.11 = 1.9 mW, within
the plan's 4 mW (switch gates) + 1 mW (latches and drivers). This is an extrapolation from the
five-latch deck, not a run of the converter.

## Setup and hold against clk falling (the decoder's output constraints)

`sizing/design/latch_setup.sp` (`make latch-setup`): ten latches of weight 1, each on its
dac_switch pair, on one clock net from a kit sg13g2_buf_4, each d through a kit sg13g2_buf_1 (as
from a decoder output cell). For each data direction it bisects the data edge against the clk
edge under test, in 8 runs between 0.6 ns before it (passes) and 0.3 ns after it (fails), 3.5 ps
a step, by two rules: **capture**, the latch holds the new state (gp and gn within 10% of their
rails) 2.5 ns after the edge, when the decoder next moves its outputs; and **push-out**, it does
so with its gp/gn crossing at most 10% later than with d moved 2.2 ns before the edge (as the
decoder's registers move it). Hold likewise: d set 3 ns before the edge and returned after it,
the latch must keep the state of before the edge. A last run, one step past each passing end,
measures the data edge at the latch's d pin against clk at its clk pin (both 50%), so that a
figure lies within about 7 ps over the boundary (tests/test_latch_setup.py checks the bisection
on an ideal flip-flop of known setup and hold). Runs of
2026-12-25, `python3 sizing/sim.py sizing/design/latch_setup.sp --corner NAME`, schematic,
the two side by side, 158 and 142 s; every case passed in the last run and every failing end
was simulated (final_wrong = 0, unbracketed = 0):

| corner | crossing after clk, d early (rise / fall) | setup, capture (d rises / falls) | setup, push-out | hold, capture (d returns high / low) | hold, push-out |
|---|---|---|---|---|---|
| ss_1p08V_0C | 553.5 / 554.2 ps | 193.4 / 203.8 ps | 207.3 / 217.9 ps | 152.3 / 117.1 ps | 165.8 / 135.6 ps |
| ss_1p08V_100C | 548.6 / 549.4 ps | 187.2 / 198.4 ps | 200.7 / 220.0 ps | 147.4 / 110.7 ps | 161.6 / 114.6 ps |

The latch's setup time is 220 ps (push-out, d falling, ss 100 C) and its hold time 166 ps
(push-out, d returning high, ss 0 C): the worse of the two slow corners for each, which
flow/orfs/constraint.sdc takes as the outputs' delay against clk falling (0.221 ns and minus
0.166 ns). A positive hold time is what the clock gate leads one to expect (ck = NAND(clk, rst_n)
rises a gate delay after clk falls, and stage 1 takes d until ck is high); the deck reads the
pins only and did not trace it to a node. The decoder's outputs next move after clk rising,
half a period after the latches' edge, so the hold side has about 2.5 ns. A falling d needs 10
to 19 ps more setup than a rising one. The deck ties drvdd/drvss to dvdd/dvss (one pair); tt and
ff were not run, nor mismatch: the setup and hold times are taken at the slow corners only.

## The 10-bit's loads (spice/dac10_slice.sp)

The 10-bit uses dac_latch itself. Its three driver stages take per-instance parameters: `wt`
(copies, m), `sp1`, `sp2`, `sout` (width scales of pre-driver 1, pre-driver 2 and the output
stage) and `lp1` (pre-driver 1's length). The defaults, `wt=1 sp1=1 lp1=0.13u sp2=1 sout=1`, are the
8-bit's devices: `python3 sizing/sim.py sizing/design/latch_tran.sp --corner tt_1p20V_27C` on the
parameterised netlist printed the same 121 figures, to every printed digit, as on the netlist
before (runs of 2026-12-25, schematic). `sizing/size.py --check` reads the scaled widths as the
expressions they are (`{3.55u*sout}`), and sizing/size_latch.py's `ten_bit()` gives the
parameters of each 10-bit load, which spice/dac10_slice.sp holds as a table by weight (a weight
with no entry fails; tests/test_dac10_top.py compares the two).

A 10-bit latch drives n dac10_switch units (a quarter of dac_switch's gate each) and its 10 fF wire
estimate: a 32-unit segment is 8 of the 8-bit's units of gate, bits 4, 3, 2 are 4, 2, 1, bits 1 and
0 a half and a quarter. The rule:

- drive: the 8-bit's weight-1 stage times C(n) / C(4), with C(n) = 17.2 fF + n x 5.37 fF per output,
  in whole copies from 1.5 up. Four units are one dac_switch of gate, so bit 2 has the 8-bit's
  weight-1 stage exactly. C(n) is the load that the deck's edges give: the first cut took the
  table's switch gate x 1.5 (7.35 fF a unit) and 10 fF of wire, and its edges ran from 32 ps (1 unit)
  to 26 ps (32 units); the unit term is 1.12 x the table's Cgg (the output holds the switch's
  drain), the fixed term takes the wire, the stage's own drains and the narrow devices' smaller
  drive per um (docs/notes/latch10-load-skew.md).
- delay: the fixed inverter, shared by every load, is slower into a larger first pre-driver, so with
  equal edges a 1-unit latch crossed 17.8 ps before a segment. Pre-driver 1 of each lighter latch is
  lengthened on the 10 nm grid to cross with the segment (about 0.5 ps per nm at tt); pre-driver 2
  restores its edge.

| load | C(n) | copies x scale | pre-driver 1 (nmos / pmos, L) | output stage (nmos / pmos) | role |
|---|---|---|---|---|---|
| 32 units | 189.0 fF | 5 x 0.977 | 0.254 / 0.488 um, 0.13 um | 5 x 3.47 / 4.47 um | segment |
| 16 units | 103.1 fF | 3 x 0.889 | 0.231 / 0.445 um, 0.14 um | 3 x 3.16 / 4.07 um | bit 4 |
| 8 units | 60.2 fF | 2 x 0.778 | 0.202 / 0.389 um, 0.15 um | 2 x 2.76 / 3.56 um | bit 3 |
| 4 units | 38.7 fF | 1 x 1 | 0.26 / 0.5 um, 0.15 um | 3.55 / 4.58 um | bit 2 (the 8-bit's weight 1 but for pre-driver 1's length) |
| 2 units | 27.9 fF | 1 x 0.722 | 0.188 / 0.361 um, 0.16 um | 2.56 / 3.31 um | bit 1 |
| 1 unit | 22.6 fF | 1 x 0.584 | 0.152 / 0.292 um, 0.16 um | 2.07 / 2.67 um | bit 0 |

`sizing/design/latch10_tran.sp`: six dac10_slice (1, 2, 4, 8, 16 and 32 units) on one clock net from
a kit sg13g2_buf_4, each driving its dac10_switch; cs fed by n x 5.865 uA with 3.75 fF per unit;
outputs at 0.1 V; clock, reset and data as latch_tran.sp (four transitions, two launching edges
with unchanged data); the drivers' pair tied to dvdd/dvss. Run of 2026-12-25,
`nice -n 19 python3 sizing/sim.py sizing/design/latch10_tran.sp --corner tt_1p20V_27C`, schematic:

| load | gp/gn crossing after clk (4 transitions) | crossing voltage | on-going gate at dvdd/2 | off-going gate at dvdd/2 | on-going fall 80-20% | off-going rise 20-80% | cs lift | unchanged data, gp/gn peak-to-peak |
|---|---|---|---|---|---|---|---|---|
| 1 unit | 345.5 .. 346.1 ps | 2.5 .. 2.6 mV | 282 ps | 386 ps | 28.4 ps | 40.1 ps | 41.7 mV | 2.0 uV |
| 2 units | 347.4 .. 348.0 ps | 4.4 .. 4.5 mV | 292 ps | 387 ps | 28.7 ps | 40.3 ps | 39.6 mV | 2.1 uV |
| 4 units | 344.8 .. 345.4 ps | 8.7 .. 9.0 mV | 298 ps | 382 ps | 28.8 ps | 40.1 ps | 36.5 mV | 2.0 uV |
| 8 units | 346.2 .. 346.7 ps | 8.2 .. 8.4 mV | 295 ps | 384 ps | 28.9 ps | 40.4 ps | 38.1 mV | 1.9 uV |
| 16 units | 345.4 .. 345.9 ps | 13.0 .. 13.4 mV | 301 ps | 381 ps | 29.0 ps | 40.0 ps | 35.7 mV | 1.8 uV |
| 32 units | 346.6 .. 347.1 ps | 20.4 .. 21.0 mV | 307 ps | 379 ps | 29.0 ps | 39.5 ps | 33.4 mV | 1.6 uV |

The crossings of the six loads lie within 2.6 ps of each other at each of the four transitions
(1, 2, 16 and 32 units: within 2.0 ps), the edges within 0.6 ps (fall) and 0.9 ps (rise), the gates
cross low (both switches on), and unchanged data moves no gate. The on-going and off-going gates'
mid-swings still differ by up to 25 ps between loads (the light latches' gates part wider about the
same crossing): the current changes sides where the two gates cross. The six latches draw 0.150 mA
from dvdd with two transitions in 20 ns. The first cut (the table's load, every length 0.13 um)
crossed at 320 .. 346 ps (26.5 ps apart) with edges of 26 to 32 ps (fall) and 35 to 45 ps (rise) in
the same deck.

The same deck at ss_1p08V_0C, the 8-bit's sizing corner (run of 2026-12-25, `--corner
ss_1p08V_0C`, schematic), with the lengths set at tt: crossings 543.7 .. 550.5 ps, within 5.9 to 6.2 ps
of each other at each transition (1, 2, 16 and 32 units: within 2.8 to 3.5 ps), the 32-unit latch the
latest; on-going fall 42.3 .. 43.2 ps, off-going rise 56.8 .. 60.7 ps (the lightest the slowest);
crossing voltage 1.9 .. 14.8 mV; cs lift 42 .. 53 mV (R3: at most 100 mV); unchanged data under 2 uV;
0.132 mA from dvdd.

Not done for the 10-bit's loads: the corners ss_1p08V_100C and ff_1p32V_0C, the hold and operating-point decks (latch_hold.sp, latch_op.sp)
with the new parameters, mismatch. The scaled widths are not on the 10 nm grid (0.152 um for bit 0's
pre-driver 1 nmos); drawing rounds them by at most 5 nm. The 10 fF wire is the 8-bit's estimate.

## Delay table and clock buffers

`sizing/delay.py` writes `build/tables/<corner>/delay.csv` (kit sg13g2_inv_1..16 and
sg13g2_buf_1..16, and the 1 um unit drive stage, against 2 to 500 fF, each driven by a kit
inverter). Clock load estimate (first cut): 19 latch clk inputs at 2.2 fF (the clock gate's two devices; 1.9 fF with
the sizes from the dac_switch gate),
19 decoder flip-flops sg13g2_dfrbpq_1 at 2.8 fF (typical Liberty), about 400 um of clock wire
at 0.2 fF/um: about 175 fF, taken as 200 fF.

Proposal: the macro clk pin drives one **sg13g2_buf_16** (17 fF of pin load), whose output is
one balanced net: a spine along the latch row fed at its middle, with a branch to the decoder's
flip-flops. From the table at 200 fF, clk pin to latch clk (falling, the launching edge):

| corner | sg13g2_buf_16 at 200 fF | + latch to crossing (wt 1 .. 16) | total |
|---|---|---|---|
| tt_1p20V_27C | 89 ps | 332 .. 362 ps (first cut 309 .. 341) | 421 .. 451 ps |
| ss_1p08V_0C | 144 ps | 528 .. 573 ps (first cut 492 .. 540) | 672 .. 717 ps |
| ss_1p08V_100C | 145 ps | 524 .. 569 ps (first cut 489 .. 538) | 669 .. 714 ps |
| ff_1p32V_0C | 59 ps | 226 .. 246 ps (first cut 209 .. 232) | 285 .. 305 ps |

Within the 0.5 ns budget (clock buffer + latch + driver) at typical. A sg13g2_buf_8 would add
about 30 ps at tt (116 ps at 200 fF). The decoder samples on clk rising and the latches on clk
falling, so the decoder's clock-to-output delay has half a cycle (2.5 ns) to the latches.

## Not done yet

- The 20 ns after reset release is not simulated here; the slow and stopped clock (R8, G2) is,
  on the whole converter, in docs/design/min_clock.md.
- The wire estimate (10 fF) and the decoder branch of the clock net are estimates, not
  extraction. The clock net itself was not simulated with the buf_16 at full load: the table
  figures above are the cell at a lumped 200 fF.
- Mismatch was not run on the latch.
