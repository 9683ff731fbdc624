# bias_rout_check.sp: no operating point at reltol 1e-8

**Symptom.** After the unit and bias resize, tests/test_bench_arithmetic.py's rout check failed:
sizing/design/bias_rout_check.sp at ss_1p08V_100C stopped with "Transient op failed, timestep
too small" (gmin and source stepping failed too), so rdc_mohm was never computed.

**Cause.** The deck's dc check runs at reltol 1e-8, abstol 1e-16, vntol 1e-12 (two points 20 mV
apart move the current by ~50 pA in 23.5 uA). The resized chain (eight replicas, the two-unit
cascode branch, 41 finger sink) has no Newton path to a solution that tight.

**Fix.** reltol 1e-7, abstol 1e-15, vntol 1e-11: rdc 403.22 Mohm against the ac figure 403.51
(0.07%), and 403.36 at reltol 1e-6, so the looser tolerance does not move the check's answer.
