# The 10-bit's latches: unequal edges and 26 ps of skew from a proportional drive

**Seen.** The first 10-bit latch drive scaled dac_latch's three driver stages by each load over the
8-bit's weight-1 load, the switch gate taken from the table (1.65 fF/um x 2.9 um x 1.5 = 7.35 fF a
unit, with 10 fF of wire; in copies from 1.5 up, pre-driver 1's nmos held at the kit's 0.15 um).
`python3 sizing/sim.py sizing/design/latch10_tran.sp --corner tt_1p20V_27C` (schematic) gave the
gp/gn crossing 320, 332, 335, 336, 340 and 346 ps after clk for 1, 2, 4, 8, 16 and 32 units (26.5 ps
apart), and the on-going gate's 80-20% fall 32.1 ps at 1 unit against 26.4 ps at 32 (rise 45.3
against 35.2 ps).

**Cause.** Three, found by copies of the deck with one change a latch (not kept; eleven latches on one
clock: 1.2 x the drive, both pre-drivers at 0.7 x):
- the switch gate loads less than the table's on Cgg x 1.5 (the output holds its drain): the heavy
  latches were over-driven, so their edges were fast;
- the light latches' narrow devices (0.15 to 1.6 um) drive less per um: their edges were slow;
- the fixed inverter, which every load shares, drives a first pre-driver as large as the load: the
  heavier the latch, the later its crossing, 17.8 ps from 1 to 32 units once the edges were equal.
  At 1 unit pre-driver 1's nmos at the kit minimum was stronger than its share, which made that
  latch 12 ps earlier still.

**Fix.** The drive follows the load that the edges give, C(n) = 17.2 fF + n x 5.37 fF, whose
fixed term takes the wire and the narrow devices' loss and whose unit term is 1.12 x the table's
Cgg (sizing/size_latch.py ten_bit()): every edge then within 1 ps (fall 28.1 to 29.0 ps, rise 39.3 to
39.6 ps in a copy of the deck with sixteen latches, not kept). Each lighter latch's pre-driver 1 is then lengthened (0.14 to 0.16 um,
about 0.5 ps per nm) so that it crosses with a segment; its edge is restored by pre-driver 2. The
figures of the fixed drive are in docs/design/latch.md.
