# startup bench: the current with vref absent was read as settled while it was still falling

**Symptom.** The start-up bench printed the array current 0.1 us before a late vref arrived
(4.9 us) and the design notes and the datasheet took it as where the loop settles with vref
absent ("part of full scale, 2.05 mA at tt"). With the present blocks that reading is 1.96 mA at
tt, but the current falls by 0.20 mA over the microsecond before it, and an explore run with vref
held at 0 for 30 us (the start-up deck's circuit, schematic array, tt, 5 ns maximum step) read
3.18 mA at 2 us, 1.95 at 5 us, 1.52 at 10 us, 1.21 at 20 us and 1.06 mA at 30 us, still falling.
The operating point of the same circuit with vref at 0 carries 0.057 mA (fb at 4.8 mV).

**Cause.** With vref at 0 the loop still drives fb towards vref: as fb falls, the op-amp's NMOS
input pair (weak inversion, its tail on the op-amp's own rppd bias) runs out of headroom and its
transconductance falls with it, so the first stage's pull on the Miller capacitor gets weaker as
it goes: the current decays over tens of microseconds towards the operating point, never to a
plateau within a run of reasonable length. A single reading is where the decay happens to be.

**Fix.** The bench prints the reading before vref arrives (vref_absent_ma) with its change over
the microsecond before it, and the end point from an operating point of the same circuit with vref
absent (vref_absent_dc_ma); docs/design/bias.md states both, with the decay above.

**Since** the start-up deck instances dac_top (2026-12-24, docs/design/bias.md), the late case
runs in the worst of three power-up orders, avdd last at every corner, so the loop starts 1 us
later: the reading 0.1 us before vref is 2.151 mA at tt, falling by 0.17 to 0.33 mA over the
microsecond before it at the four corners (the deck before read 1.96 mA at tt, drvdd first).
The operating point with vref at 0 is unchanged (0.057 mA at tt).
