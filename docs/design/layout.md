# Drawn array: dac_array

Files: `layout/dac_array.py` (gdstk; the unit's devices are the kit's KLayout PCells, drawn by
`layout/pcell.py` one at a time), `layout/check_placement.py` (placement against the slot map),
`layout/cs_cap.py` (cs capacitance per unit from the extraction), tests in
`tests/test_placement.py` and `tests/test_cs_cap.py`, configuration `signoff/dac_array.toml`.
`make layout` writes `build/layout/dac_array.gds` and `docs/dac_array.png`; `make check-layout`
runs the placement check; `make cs-cap` extracts the array and measures its cs lines.

![dac_array](../dac_array.png)

## Floor plan

- One unit cell, `dac_unit`, drawn once and placed 324 times: 16 x 16 units in a ring of 68
  dummies (18 x 18). Sizes are read from `spice/dac_unit.sp` when the script runs; with the
  present sizes (XM1 15.52/0.95 um, XM2 26.48/0.25 um, both ng=2) the **cell pitch is
  6.12 x 15.09 um**: the cascode (13.24 um fingers) sets the height.
- In the cell: the cascode on the left, the source on its right, both with upright fingers; the
  nwell tap (ntap1, 1 x 1 um) and the avdd bar above the source; the s2 bar under both devices;
  the gate contacts on poly bars at the top ends of the fingers. One nwell covers the whole array.
- Dummies are the same cell with a tie cell of Metal1 that puts s2, both gates and the drain at
  avdd; LVS drops them as shorted devices.
- Array 110.16 x 271.62 um; the cs ports leave 3 um below the bottom dummy row; the dummy wire
  (below) adds 61 um above the top dummy row. The whole macro is 110.16 x 335.85 um
  (LVS area figure 36,997 um2).

## Metal use per net

| layer | avdd | vbp, vbc | cs1..cs20 |
|---|---|---|---|
| Metal1 | source strips, tap, avdd bar (0.94 um) | gate pads on poly contacts | cascode drain strip, s2 bar (inner) |
| Metal2 | row line in every cell (0.94 um), comb fingers | one 0.3 um line each along every row | 0.3 um row lines: five tracks a row (rows 7 and 8 use all five, the others two), each half-row's drains to its bus; jogs and comb fingers above the array |
| Metal3 | pad of the via stack in every cell | one vertical line each at the centre, tapping every row | 20 vertical bus lines, 0.3 um, three between two cells' avdd pads (centres 2.24 um apart), over columns 4 to 11 (x 33.97 to 76.81 um); comb fingers |
| Metal4 | row strap, 14.49 um, the whole row; comb fingers and spines | - | comb fingers |
| Metal5 | column strap, 5.52 um, the whole height | - | - |
| TopMetal1 | trunk over the four centre columns (23.88 um), TopVia1 on every cell under it | - | - |

Ports are labelled in the top cell: cs1..cs20, vbp, vbc on Metal3 text at the bottom ends of
their lines, avdd on TopMetal1 text. The port order is the schematic's.

## Wiring of the slot map

Each half-row's drains join on one Metal2 line that runs to its slot's bus line; the two
half-rows of a slot meet on that bus line, which runs down past the bottom dummy row. Left and
right half-rows of a row are on different tracks, so a line may cross the centre to reach its
bus. vbp and vbc take the two bus places nearest the centre and tap every row line there.

## avdd drop (hand estimate, not extracted)

Sheet resistances from the kit's Magic extraction rules: 88 mohm/sq for Metal2 to Metal5,
18 mohm/sq for TopMetal1. Along a row, the Metal4 strap (14.49 um wide, 49 um from the centre to
the last column, 3.4 squares, 0.30 ohm) carries half the row's 376 uA, spread along it: about
0.03 mV from the centre to the edge. Along the array (272 um), the TopMetal1 trunk (0.20 ohm)
and the 18 Metal5 column straps (4.3 ohm each, 0.24 ohm together) in parallel are 0.11 ohm for
6 mA spread along the height: about 0.33 mV from end to end if the converter feeds the trunk at
one end, about 0.08 mV if it feeds it at mid-height. The profile is symmetric about the feed;
fed at mid-height it is the same for rows k and 15-k, so each slot sees it as a quadratic term.

## cs capacitance per unit of slot current (extracted)

The bus lines are 2.24 um apart, not at a 0.6 um pitch: at 0.6 um pitch bit 0 carried 55 fF, 43 fF of
it to its two neighbouring bus lines (docs/notes/layout-cs-bus-coupling.md). The largest
capacitance per unit is then bit 0's (one unit, a bus from row 7 to the bottom): 29 fF. Every
other line is brought to it with dummy wire: a line that lacks less than its climb to the top of
the array gets its bus extended upwards (bit 1, the spare); the others climb past the top, jog on
Metal2 and end in a comb block above the array (Metal2 to Metal4 fingers 0.2 um wide, 0.23 um
apart, cs between avdd), sized from the wire lengths with coefficients fitted to this layout's
extraction (0.173 fF/um of bus, 0.149 fF/um of row line, 2.46 fF per unit).

`make cs-cap` (signoff extract, then layout/cs_cap.py), 2026-12-23, extracted, wiring only
(device junctions are the same for every unit and are not capacitors in the netlist):

| lines | fF per unit |
|---|---|
| cs1..cs15 (thermometer slots) | 28.95 to 29.21 |
| cs16 (bit 0), cs17 (bit 1), cs18 (bit 2), cs19 (bit 3), cs20 (spare) | 29.09, 30.51, 30.50, 29.11, 30.92 |

Largest over smallest 1.068 (cs20 / cs9), against 1.2 (design review R3). All cs wiring: 7.46 pF,
29 fF per unit; the schematic's pre-layout estimate was 19 fF per unit (4.9 pF). The excess is
bit 0's bus: the 15.09 um pitch makes it 145 um long. A shorter cell (the cascode in four
fingers) or the binary slot's switches nearer the centre would lower every line with it.

## DRC, LVS, extraction

`signoff run signoff/dac_array.toml --only lock,drc,lvs,pex,lef`, 2026-12-23:

- drc: PASS, no violation of the kit's KLayout deck (density runs only on cells with
  density = true; antennas are not run).
- lvs: PASS, 512 devices and 23 ports match (Magic's extraction against spice/dac_array.sp with
  spice/dac_unit.sp); the dummies' 136 devices, every terminal on avdd, are not in the match
  (signoff drops shorted dummies).
- pex: PASS (parasitics "c"); lef: not applicable (no LEF handed over).

## Placement check

`make check-layout` (layout/check_placement.py on build/layout/dac_array.gds), 2026-12-23: PASS,
256 units, 68 dummies, pitch 6.12 x 15.09 um. It reads the GDS with KLayout's own connectivity,
finds every device and the cs label its cascode's drain reaches, and takes each unit's place from
its source device's gates. Under a 1% linear gradient across the 16 pitches of a side (any
angle) plus 0.5% quadratic from the centre to the corner unit, every slot's worst error at the
drawn places equals the slot map's (largest cs1 and cs15, 0.02489 LSB; binary bits 0.0020 to
0.0055 LSB). The planted fault `tests/faults/layout_dummy_column.patch` (the right dummy column
left out) passes DRC and LVS and fails this check (`signoff run signoff/dac_array.toml --only
faults`: PASS, the fault is caught).

## Array bench on the extracted layout

`signoff sim signoff/dac_array.toml array --corner tt_1p20V_27C`, 2026-12-23, extracted array,
8 mismatch samples: array_dnl 0.116 LSB worst (sample 5), limit 0.5. The other corners were not
run here.
