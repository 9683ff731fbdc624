# Loop bench: the Tian probe's orientation, plot names and sign

**Symptoms.** (1) On a loop of known gain (DC 100, inverting) the first version of the probe
arithmetic returned -5.9 dB and -180 deg at DC. (2) In the check deck, a second case run after
`alterparam` and `reset` printed the first case's figures again. (3) A loop with positive
feedback would have printed a phase margin near 240 deg, which passes a minimum of 55.

**Causes.** (1) The formula was copied with a current source and a voltage reading that did not
match its sign conventions. (2) The arithmetic read the runs as `ac1.` and `ac2.`: the second
case's runs are ac3 and ac4, so it silently reused the old plots (and `let x = $var.v(n)` without
braces also fails silently in ngspice). (3) 180 + phase at the crossover is only a margin when the
loop is negative feedback at low frequency.

**Fixes.** (1) Derived for this set-up: vprobe from the op-amp output vdrv (+) to vbp (-),
iprobe drawing current out of vbp, v = v(vdrv), i = i(vprobe); T = 1 / (2 (i1 v2 - v1 i2) +
v1 + i2) - 1, positive for negative feedback. (2) The plots are named from `$curplot` after each
run and read as `{$pv}.v(vdrv)`. (3) No figure is printed unless the phase at 10 Hz is within
+-90 deg. `sizing/design/bias_tian_check.sp` runs a copy of the arithmetic on three cases (a
known three-pole loop: exact to 0.002%; gain below 1: no ugf/pm; sign swapped: no figure).
