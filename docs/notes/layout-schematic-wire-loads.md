# dac_array layout: LVS refused the schematic's estimated wire loads

**Failure.** The first LVS of the drawn array failed before matching: "the schematic holds
ideal elements, which can't be drawn: XCw_cs1, XCw_cs2, ..." (22 of them).

**Cause.** `spice/dac_array.sp` still carried the pre-layout wire estimates, kit cparasitic
capacitors from each cs line, vbp and vbc to avdd, which no layout draws.

**Fix.** `sizing/array_map.py` no longer writes them (its wire-estimate code and the header that
described it are gone; the slot map is unchanged); the netlist is regenerated and its tests check
that no cparasitic line is left. The wiring now comes from the extracted layout only. LVS: 512
devices and 23 ports match.
