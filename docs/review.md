# Design review table

Each finding of the plan's design review (R1 to R13) and each case of the second review of the
plan (C1 to C3), with the run or test that answers it and its result. Figures name their run
and whether they come from the schematic, an extracted layout or the model. "Waits" marks a
finding whose answer is a later part, listed in signoff/pending.

| key | finding | run or test | result |
|---|---|---|---|
| R1 | headroom stack: cs = switch Vsg; margin >= 60 mV at ss, 1.08 V, 0 C | RESULT_R1 |
| R2 | oversized switch spends settling, glitch and power | RESULT_R2 |
| R3 | crossing point lifts cs; ss 0 C has no room | RESULT_R3 |
| R4 | switch gate charge rings the supply into the outputs | RESULT_R4 |
| R5 | loop factor and gate-line capacitance under-counted | RESULT_R5 |
| R6 | op-amp had no bias of its own (zero-current state) | RESULT_R6 |
| R7 | dynamic latches undefined at the operating point | RESULT_R7 |
| R8 | leakage garbles slow-clock test readings | waits: the slow-clock test-mode bench (min_clock_mhz) is not built; signoff/pending `min-clock` carries its rule (C1) | open |
| R9 | test readings and full scale at different output voltages | waits: the production test procedure (signoff/pending `prodtest`) | open |
| R10 | launching edge not named | tests/test_measure.py (edges from clk falling at the pin; reads 4.9 ns after the launch; a read at the wrong edge fails the test); every transient bench prints its first launching edge | RESULT_R10 |
| R11 | device-quantity probes void sign-off runs | benches print figures from top-level nets and bench elements only; device margins are in sizing/design/ decks run by sizing/sim.py | RESULT_R11 |
| R12 | the extracted array would never be simulated | waits: the drawn array; signoff/pending keeps `dnl-extracted` and `settle-extracted`, and the README marks dnl and settle as schematic | open |
| R13 | CI time: 24 transients and 12 model runs | RESULT_R13 |
| C1 | minimum clock found at the slow corner, where dynamic latches leak least | not built yet: the minimum-clock bench runs at ff, 1.32 V, 100 C, both data values, clock stopped high and low (rule in signoff/pending `min-clock`) | open |
| C2 | step bench too short to see a bias kick | RESULT_C2 |
| C3 | glitch timed from the clock edge lets the converter's delay cancel glitch area | RESULT_C3 |
