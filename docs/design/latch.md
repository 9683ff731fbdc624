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
| output stage, per weight | load-dependent fall 30 ps into the switch gate x 1.5 + wire | switch gate from the pmos table: gm/ID 12, one LSB, L = first swept length within 30 mV of the 1 um abs(Vth) (0.35 um, 10.0 um wide, 21.5 fF); delay slope from the unit stage |
| pre-drivers, per weight | fanout 4, equal edges (PMOS/NMOS = ratio of the unit stage's slopes) | gm/ID tables (Cgg per um at abs(Vgs) = dvdd, L 0.13 um) |
| fixed inverter | its delay moves by 8 ps from weight 1 to 16 | delay table slope |
| flip-flop stages | 20 ps load-dependent (stage 2 evaluate: 10 ps), stacks 2x | delay table slope, node capacitance 1.5x its gates |

The switch gate estimate (21.5 fF x 1.5 per unit) is below the plan's 30 pF per full-scale step
(about 59 fF per unit gate): the table gives the smaller figure, and the table wins. The
dac_switch now in the project (11.6 um / 0.3 um per unit, ng 2) has the same gate area as the
table estimate (3.5 um2); the design decks simulate the real dac_switch.

## Measured (design decks; all at dvdd of the corner)

The decks below tie drvdd/drvss to dvdd/dvss (one pair); their figures predate the split.

`sizing/design/latch_tran.sp`: five latches (wt 1, 2, 4, 8, 16) on one clock net from a kit
sg13g2_buf_4, each driving its dac_switch; cs fed by wt x 23.53 uA with 15 fF per unit; outputs
at 0.1 V. Times from the latch clk pin falling 50%. Six launching edges: four transitions, two
with unchanged data.

| corner | gp/gn crossing after clk (wt 1 .. 16) | skew across weights | crossing voltage | on-going gate at dvdd/2 | off-going gate at dvdd/2 | cs lift | unchanged data, gp/gn peak-to-peak |
|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 309 .. 341 ps | 29 ps | 15 .. 28 mV | 276 .. 308 ps | 338 .. 368 ps | 31 mV | < 2 uV |
| ss_1p08V_0C | 492 .. 540 ps | 45 ps | 10 .. 19 mV | 441 .. 490 ps | 532 .. 576 ps | 39 mV | < 2 uV |
| ss_1p08V_100C | 489 .. 538 ps | 44 ps | 15 .. 32 mV | 442 .. 490 ps | 531 .. 576 ps | 38 mV | < 2 uV |
| ff_1p32V_0C | 209 .. 232 ps | 21 ps | 25 .. 48 mV | 188 .. 210 ps | 229 .. 251 ps | 23 mV | < 3 uV |

Limits met in these decks: skew <= 80 ps at every corner; cs lift <= 100 mV at ss_1p08V_0C (R3)
and at the other corners; no output movement on unchanged data. Rising and falling data
differ by at most 4 ps.

`sizing/design/latch_op.sp`: eight latches (wt 1 and 16, d and clk at 0 and at dvdd) with rst_n
low: `op_midrail = 0`, `op_wrong = 0` at all four corners; every node of every latch is within
1 mV of its rail (the clock gate's stack node, left to leakage in an earlier cut, sat at up to
4.8% of dvdd at ss_1p08V_100C and now has its own reset device, XMC5).

Power, tt (latch_tran.sp, and a copy of it with d held at 0, run once and not kept, before the
clock gate's reset device XMC5 was added): the five latches draw 24.5 uA from
dvdd with the clock alone (5.9 uW a latch) and 0.267 mA with two transitions of 31 units in
20 ns, i.e. 94 fJ per unit of weight switched (driver, switch gates and wire). Pseudo-random
codes switch about 93 units a cycle (5.3 segments of 16 and half the binary weight), so at
200 MS/s the 19 latches with their switch gates would take about 1.75 + 0.11 = 1.9 mW, within
the plan's 4 mW (switch gates) + 1 mW (latches and drivers). This is an extrapolation from the
five-latch deck, not a run of the converter.

## Delay table and clock buffers

`sizing/delay.py` writes `build/tables/<corner>/delay.csv` (kit sg13g2_inv_1..16 and
sg13g2_buf_1..16, and the 1 um unit drive stage, against 2 to 500 fF, each driven by a kit
inverter). Clock load estimate: 19 latch clk inputs at 2.2 fF (the clock gate's two devices),
19 decoder flip-flops sg13g2_dfrbpq_1 at 2.8 fF (typical Liberty), about 400 um of clock wire
at 0.2 fF/um: about 175 fF, taken as 200 fF.

Proposal: the macro clk pin drives one **sg13g2_buf_16** (17 fF of pin load), whose output is
one balanced net: a spine along the latch row fed at its middle, with a branch to the decoder's
flip-flops. From the table at 200 fF, clk pin to latch clk (falling, the launching edge):

| corner | sg13g2_buf_16 at 200 fF | + latch to crossing (wt 1 .. 16) | total |
|---|---|---|---|
| tt_1p20V_27C | 89 ps | 309 .. 341 ps | 398 .. 430 ps |
| ss_1p08V_0C | 144 ps | 492 .. 540 ps | 636 .. 684 ps |
| ss_1p08V_100C | 145 ps | 489 .. 538 ps | 634 .. 683 ps |
| ff_1p32V_0C | 59 ps | 209 .. 232 ps | 268 .. 291 ps |

Within the 0.5 ns budget (clock buffer + latch + driver) at typical. A sg13g2_buf_8 would add
about 30 ps at tt (116 ps at 200 fF). The decoder samples on clk rising and the latches on clk
falling, so the decoder's clock-to-output delay has half a cycle (2.5 ns) to the latches.

## Not done yet

- The 20 ns after reset release and the slow-clock leakage (R8) are not simulated here.
- The wire estimate (10 fF) and the decoder branch of the clock net are estimates, not
  extraction. The clock net itself was not simulated with the buf_16 at full load: the table
  figures above are the cell at a lumped 200 fF.
- Mismatch was not run on the latch.
