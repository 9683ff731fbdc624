# Model of the converter: model/

Files: `model/converter.py` (the equations), `model/bench.py` (the command bench `model` of
`signoff/dac.toml`: block decks, then the model), the block decks `benches/model/sigma.sp`,
`benches/model/rout.sp`, `benches/model/glitch.sp`, tests in `tests/test_model.py`, planted
fault `tests/faults/unit_source_width.patch`. `make model` runs the bench at typical.

## Equations

Unit i (256 of them, the spare included) at (u_i, v_i) pitches from the array centre (x right,
y up), row r_i, column c_i, in units of the mean unit current:

    I_i = 1 + sigma z_i + g_lin,i + g_quad,i + g_drop,i            z_i drawn N(0, 1) per unit and array
    g_lin,i  = (1% / 16) (u_i cos(theta) + v_i sin(theta))           1% across the 16 pitches of a side
    g_quad,i = +-0.5% (rho_i^2 - mean rho^2) / rho_c^2                rho_c^2 = 2 x 7.5^2, the corner unit
    g_drop,i = -k_drop [D_h (2 s_i - s_i^2) + D_r (2 w_i - w_i^2)]   avdd drop, uniform draw along a line fed at one end
               s_i = distance from the fed end of the height / 16 pitches, w_i = |c_i - 7.5| / 8

Each slot's current is the sum of its units (slot map and weights read from `spice/dac_array.sp`
by `netlist/slots.py`, the reader that the measurements and the production test use too). Code
16 s + m steers the first s segments of the switching order (read from `spice/dac_top.sp` by the
same reader)
and the bits of m to outp; the rest and the spare go to outn. With S_p the current of the n units
on outp and S the total, each side is its 25 ohm load against the output conductance of the
units on it:

    V_p = R_L S_p / (1 + n R_L / R_out)        V_n = R_L (S - S_p) / (1 + (256 - n) R_L / R_out)

and the differential output V_p - V_n gives INL and DNL against the endpoint line, as
`measure/static.py` (a test holds the two equal). For a single side the bow is
INL(k) = k eps (255 - k) / (1 + k eps), eps = R_L / R_out (0.2 LSB at 2 Mohm); the differential
output cancels its first order.

**Yield.** 10,000 model arrays (model seed 1, numpy's default generator). Each array takes the
worst max |INL| over 144 systematic cases: the linear gradient every 10 degrees, the quadratic
of either sign, and the avdd feed at either end of the height (worst over angles, not one angle
drawn per array). inl_lsb and dnl_lsb are the 99.7% quantiles of the arrays' worst figures.

**Glitch.** A transition that switches N_on units to outp and N_off units away from it adds

    e_n = N_on a_on + N_off a_off        (differential LSB x ns)

(127 to 128: 16 units on, 15 off). **Spectrum.** A full-scale sine of 205 cycles in 4,096
samples (10.01 MHz at 200 MS/s, coherent, no window), each code's level y_n held for T = 5 ns,
and e_n an impulse at the start of the sample:

    Y(f_k) = T sinc(f_k T) exp(-j pi f_k T) DFT(y)_k + DFT(e)_k

SFDR is the carrier over the largest other bin from 1 to 2,048 (first Nyquist zone). sfdr_dbc is
the 0.3% quantile (99.7% yield) over the first 2,000 model arrays, each at its worst INL case.

## Terms and their sources

| term | value | source |
|---|---|---|
| sigma | sigma(I)/I of 256 separate dac_unit instances, one operating point | `benches/model/sigma.sp` at the run's corner and seed: the units at the bias chain's vbp and vbc, drains through ammeters onto one cs, one switch of 256 units' width on into 25 ohm (the array's current density and cs at full scale) |
| R_out | one unit and its switch on, outp at 150 mV, 1 Hz ac | `benches/model/rout.sp` (as `benches/rout.sp`, bias loop closed) |
| k_drop | unit current lost per mV less avdd at the unit's source | `benches/model/rout.sp`: a 1 mV source between the bias chain's avdd and the unit |
| D_h, D_r | 0.33 mV end to end along the height (fed at one end), 0.03 mV centre to row end | hand estimate, `docs/design/layout.md` (avdd drop); the end feed is the worse of the two feeds given there |
| a_on, a_off | net glitch area per unit switched to outp and away | `benches/model/glitch.sp`: one dac_slice of weight 16 on 16 units, bias loop closed, clock, data and reset through 50 ohm with 50 ps edges; both areas about the switching-on's output delay, as `measure/post.py` times the glitch bench's areas from its 128 to 129 step |
| gradients | 1% linear, 0.5% quadratic | the specification (the same as `layout/check_placement.py`) |
| places, slots, weights, order | | `spice/dac_array.sp`, `spice/dac_top.sp` |

The glitch deck leaves out the other switches' drains (1.9 pF per output in dac_top): as a linear
load they delay the step, which the measured delay takes up; no run has checked it.

## Runs

`signoff sim signoff/dac.toml model -j 4 --out build/model_all`, 2026-12-23, schematic blocks, the
row's 4 corners x 2 seeds (sample k is seed k). Model seed 1, 10,000 arrays; SFDR over 2,000.

| corner | sample | inl_lsb | dnl_lsb | sfdr_dbc | sigma_pct | rout_mohm | drop_pct_per_mv | a_on | a_off | 127 -> 128 | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 1 | 0.1788 | 0.1529 | 62.44 | 0.5824 | 411.5 | 0.958 | -0.114 | 0.131 | 0.142 | 24.9 |
| tt_1p20V_27C | 2 | 0.1789 | 0.1530 | 64.17 | 0.5829 | 412.8 | 0.955 | -0.130 | 0.120 | -0.283 | 24.2 |
| ss_1p08V_100C | 1 | 0.1652 | 0.1436 | 61.43 | 0.5361 | 407.3 | 0.868 | -0.084 | 0.109 | 0.296 | 24.3 |
| ss_1p08V_100C | 2 | 0.1664 | 0.1443 | 63.44 | 0.5400 | 407.7 | 0.866 | -0.108 | 0.093 | -0.342 | 23.3 |
| ss_1p08V_0C | 1 | **0.1906** | 0.1610 | **60.69** | 0.6228 | 295.9 | 1.039 | -0.085 | 0.111 | 0.295 | 25.9 |
| ss_1p08V_0C | 2 | 0.1900 | 0.1607 | 63.00 | 0.6207 | 292.9 | 1.038 | -0.109 | 0.095 | -0.318 | 25.9 |
| ff_1p32V_0C | 1 | 0.1816 | 0.1548 | 63.01 | 0.5921 | 389.3 | 0.976 | -0.181 | 0.195 | 0.023 | 25.5 |
| ff_1p32V_0C | 2 | 0.1815 | 0.1547 | 64.20 | 0.5917 | 391.6 | 0.973 | -0.193 | 0.183 | -0.337 | 26.1 |

(a_on, a_off per unit and the 127 -> 128 area from them in LSB x ns; run: the command's own wall
time, four runs at once on 8 cores, of which the model takes 13 to 15 s and the glitch deck 7 to
8 s.) inl_model: 0.191 LSB worst against 0.75; sfdr (stretch): 60.7 dBc worst against 50. The
whole `signoff sim` of the 8 runs took 52 s with `-j 4`.

**Model seed.** The same block figures at model seeds 1 to 5 (`Converter.yield_figures`, 10,000
arrays each, 2026-12-23): tt sample 1 inl_lsb 0.1788, 0.1789, 0.1774, 0.1782, 0.1791 (spread
0.0017 LSB); ss 0 C sample 1 0.1906, 0.1904, 0.1891, 0.1901, 0.1915 (0.0024 LSB); the limit for
the spread is 0.02 LSB. `tests/test_model.py` checks seeds 1 and 2 at typical figures.

**Against the transistors.** The array bench with its bias chain (`docs/design/mismatch.md`, 30
seeds, extracted array, no gradient) gives mean + 3 sigma of INL 0.159 LSB at tt and 0.171 LSB at
ss 0 C; the model's 99.7% figure with gradients and the avdd drop is 0.179 and 0.191 LSB. The
agreement row (model against the ramp on the same seeds) is a figure of the ramp bench, not of
this one: the ramp reads the 19 test-mode readings, code 0 and code 255 before its codes, and
its post builds this model's transfer from them, gradients off, with the unit Rout of
benches/model/rout.sp at the run's corner and seed (measure/agreement.py). `signoff sim
signoff/dac.toml ramp --corner tt_1p20V_27C`, extracted array, 2026-12-24: inl_diff_lsb 0.0190,
0.0194 and 0.0188 at the three seeds (limit 0.15 LSB), the dynamic error that review finding D11
expects (0.013 to 0.026 LSB); the 15 segments' readings spread by 0.195, 0.154 and 0.118%
against 0.146, 0.146 and 0.152% (the block deck's unit sigma / 4).

**Planted fault.** `tests/faults/top_bit_ports.patch` (binary bits 2 and 3 on each other's cs
port in dac_top) on a copy, the same command: inl_lsb 4.15 to 4.18 LSB, dnl_lsb 8.06 to 8.07,
sfdr_dbc 40.3 at all 8 runs; the row is missed, so the fault is caught. The first candidate, the
unit's width slip, moved inl_lsb to 0.47 to 0.58 LSB only (`docs/notes/model-fault-unit-width.md`).

## What the model leaves out

- The glitch deck switches one segment's latch and switch: the binary bits take the segment's
  area per unit, so the skew between segment and binary latches, which the whole converter's
  glitch bench sees at 127 to 128, is not in the spectrum; nor is the cs lift of a full slot
  line's wiring (the deck's cs has no wire load).
- sigma comes from one seed's 256 units (about +-4.4% as an estimate of sigma); each model array
  draws all units from it. The bias chain's own mismatch moves full scale, not INL, and is left out.
- The avdd drop is the layout note's hand estimate, not an extraction, and the macro's feed point
  is not fixed yet: the model takes the worse, one end.
- SFDR is of the first Nyquist zone, at one tone (10.01 MHz), without noise or clock jitter.
