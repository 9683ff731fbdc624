# pyrite-steer

An 8-bit, 200 MS/s current-steering DAC hard macro on IHP SG13G2 (sg13_lv devices only): the
analog display output of a graphics processor. It drives 6 mA full scale per side
differentially into 25 ohm per side (1 LSB = 23.5 uA, 0.59 mV per side), runs from 1.2 V
(1.08 to 1.32 V) over 0 to 100 C, and takes its full-scale reference (vref, 0.5 V) and clock from
the system. Its headline figure is DNL within 0.5 LSB at every corner with mismatch and the
extracted array; what sets it apart is the array: 256 identical unit cells inside a dummy ring,
wired into 20 slots that each cancel linear gradients, switched in an order that cancels the
quadratic one.

## Block diagram

```
 d[7:0] test_en test_idx[4:0] rst_n          clk
        |                                     |
        |                              sg13g2_buf_16 (one balanced clock net)
        v                                     |
  dac_decoder  (rtl/dac_decoder.sv -> yosys -> kit cells; registered on clk rising)
        | seg[14:0] (thermometer)  bin[3:0]
        v
  19 x dac_latch  (TSPC flip-flop with reset + crossing-point driver, launches on clk falling)
        | gp/gn pairs
        v
  20 x dac_switch (PMOS pair, nwell at cs; slot cs20 = spare, steered to outn for good)
        | cs1 .. cs20   (switching order: sizing/order.py, wired in spice/dac_top.sp)
        ^
  dac_array: 16 x 16 dac_unit (M1 source, M2 cascode) in a dummy ring; slot k = left half of
        ^    row k + right half of row 15-k; binary bits and spare point-symmetric in slot 7
        | vbp, vbc
  dac_bias:  dac_opamp (own rppd-referenced bias) + dac_ref (4 unit replicas into rppd Rset)
             + dac_casbias (high-swing cascode bias, mirrored from vbp) + MIM decoupling
                                                     outp, outn -> 25 ohm per side (system)
```

Ports of the macro (spice/dac_top.sp): avdd avss dvdd dvss vref clk rst_n d0..d7 test_en
test_idx0..test_idx4 outp outn. d is sampled at clk rising and reaches the output after the
next clk falling edge (the launching edge); test_en with a 5-bit index steers one segment
(0..14) or one binary bit (15..18) to outp and the rest to outn.

## Results

<!-- RESULTS: written by docs/results.py -->
| row | limit | figure | from | where | status |
|---|---|---|---|---|---|
| convert_tt | <= 0.5 LSB | 0.01661 LSB | schematic | tt_1p20V_27C | met |
| convert | <= 0.5 LSB | 0.01661 LSB | schematic | tt_1p20V_27C | met |
| fullscale_tt | >= 5.88 and <= 6.12 mA | 6.021 mA | schematic | tt_1p20V_27C | met |
| fullscale | >= 5.1 and <= 6.9 mA | 6.021 mA | schematic | tt_1p20V_27C | met |
| dnl | <= 0.5 LSB | not run | - | - | pending:  |
| inl_model | <= 0.75 LSB | not run | - | - | pending: not built yet: the Python model and its command bench (block sims at the corner and seed, then the model) come with the model |
| agreement | <= 0.15 LSB | not run | - | - | pending: not built yet: the agree command bench (test-mode readings, then the ramp, model INL against transistor INL) comes with the model |
| sfdr | >= 50 dBc | not run | - | - | pending: not built yet: a stretch row from the model bench, which is not built |
| settle | <= 3 ns | not run | - | - | pending:  |
| glitch | <= 2.5 LSB*ns | not run | - | - | pending:  |
| rout | >= 2 MOhm | not run | - | - | pending:  |
| phase_margin | >= 55 deg | not run | - | - | pending:  |
| startup | <= 10 us | not run | - | - | pending:  |
| power | <= 20 mW | not run | - | - | pending:  |
| logic_bench | <= 0 failures | not run | - | - | pending: not built yet: the decoder's self-checking Icarus bench (command bench, no corners) |
| logic_reset | <= 0 outputs | not run | - | - | pending: not built yet: the decoder's reset test in Icarus; rst_n must be driven as an edge from x or 1 to 0 at time 0, or an RTL async reset leaves the outputs unknown |
| flow_setup | >= 0 ns | not run | - | - | pending: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate, 200 MHz) |
| flow_hold | >= 0 ns | not run | - | - | pending: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (slow and fast Liberty, 5% derate) |
| flow_route | <= 0 violations | not run | - | - | pending: not built yet: the decoder through the kit's stock OpenROAD flow by one short script (detailed-routing violations) |

Run: test. Every figure is the worst over the row's corners and mismatch samples; 'from' says whether it comes from the schematic, an extracted layout or the model.

Wall time of each bench's runs (seconds, one per corner and sample, side by side):

| bench | runs | longest s | each |
|---|---|---|---|
| convert | 1 | 245 | 245 |

<!-- /RESULTS -->

## Two commands

On a fresh machine with this image's tools (ngspice, yosys, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`), from the repository's root:

    bash .ci/run convert     # set-up, then the main job: the whole converter's convert bench at
                             # typical (make convert), printing error_lsb, fullscale_ma, drift_lsb
    bash .ci/run             # set-up, then the test command: make check

`.ci/run` installs what the project uses (Debian's make, and numpy, matplotlib and pytest from
PyPI) and works with an empty HOME. `make check` runs the unit tests (pytest), then
`signoff run` on each configuration in signoff/, then prints signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine's image (`signoff help`): it
runs the benches at the locked corners and holds each figure to the specification's limits
(signoff/dac.limits.toml, an equal copy of the locked limits, included by signoff/dac.toml).
Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed stands in signoff/pending, the list of figures not met yet and of parts not
built yet, which CI prints.

## Where things are

| path | what |
|---|---|
| spice/ | the blocks, one subcircuit a file, each size with its reason; dac_array.sp is written by sizing/array_map.py |
| rtl/dac_decoder.sv | the thermometer decoder with production test mode |
| flow/ | yosys script and the writer of the decoder's kit-cell SPICE netlist (build/decoder/) |
| sizing/ | gm/ID and delay sweeps (make tables), size.py and the size_*.py per block, the switching order, design-time decks (sizing/design/, run by sizing/sim.py) |
| benches/ | sign-off benches: plain ngspice decks; benches/stimulus.py writes their code sequences (benches/stim/) |
| measure/ | the measurements of the transient benches (DNL, INL, endpoint error, settling, glitch area), tested in tests/test_measure.py |
| signoff/ | dac.toml, the lock's copy dac.limits.toml, and pending |
| docs/ | design notes (docs/design/), failures met and fixed (docs/notes/), the review table (docs/review.md) |
