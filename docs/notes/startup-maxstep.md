# startup bench: the whole top stops with 'timestep too small' as dvdd passes 0.5 V

**Seen:** benches/startup.sp with dac_top in it stopped in the ramps at some steps and corners
(2026-12-24, `signoff sim` runs in build/startup_work/, other runs on the machine beside them):

| maximum step, reltol, solver | corner | stop |
|---|---|---|
| 20 ns, 1e-3, KLU | tt_1p20V_27C | order 1 at 1.288 us |
| 20 ns, 1e-3, SPARSE | tt_1p20V_27C | order 2 at 0.282 us, and the late case there |
| 10 ns, 1e-3, KLU | ss_1p08V_0C | orders 1, 2 and 3 at 1.480, 0.470 and 0.478 us |
| 5 ns, 1e-4, KLU | tt_1p20V_27C | order 1 at 1.380 us |
| 20 ns, 1e-4, KLU | all four corners | none |

Each stop reads "trouble with node xpa.vdd_pk" (avdd's package node, even with avdd still at 0)
and comes with dvdd between 0.46 and 0.52 V in its ramp. The first trials (20 ns, 1e-3) had the
macro's decoupling before its change of that day; the others have the present one.

**Tried** on a copy of the ss 0 C run's deck (order 2 to 0.7 us, ngspice alone, 10 ns, 1e-3;
build/startup_work/ts, not kept): stops at 0.470 to 0.494 us with SPARSE, gmin=1e-10,
itl4=50, maxord=1, and without the two MOS capacitors of dac_decap; runs through at 5 ns, at
reltol 1e-4, and with the decoder replaced by one low cell (the deck before this one had that
stand-in), and also with only the decoder's 19 flip-flops (their D inputs left open) or only
its 64 gates.

**Cause:** not found; it needs the kit-cell decoder whole, coming up with dvdd near the cells'
thresholds while rst_n holds it in reset.

**Fix (for now):** 20 ns maximum step at reltol 1e-4, which ran through at the four locked
corners. Against the 5 ns run at reltol 1e-4 (orders 2 and 3) and the 10 ns run at reltol 1e-3
(all orders) at tt the figures moved by at most 6 ns: settle_drvdd_first_us 2.2352 (10 ns:
2.2374), settle_drvdd_last_us 1.9052 (5 ns: 1.8994, 10 ns: 1.9017), settle_avdd_last_us 3.0001
(both 3.0001), late_settle_us 2.7268 (10 ns: 2.7273). 4,833 time points and 513 s of one core
at tt. A change of the netlist can bring the stop back: the order then prints no figure and the
row fails, and signoff voids a run with an ngspice error.

**Seen again:** in the CI run of 9ce9683 (the bulk on quasi-static cards with series resistance),
the avdd-last order at ss 1.08 V 100 C stopped at 432 ns as dvdd passed 0.45 V, and the operating
point at ss 1.08 V 0 C failed. Cause and fix (chgtol 1e-15; the decoupling banks' nodes as
nodesets): docs/notes/supply-timestep-stop.md.
