# Two design-time runs shared one folder

**Seen:** build/design/delay_cells/ss_1p08V_0C/run.log held failed measurements of loads that the
deck no longer had, written two seconds after that corner's delay.csv: two runs of
sizing/delay.py had overlapped, and the later one's log replaced the earlier one's.

**Cause:** sizing/sim.py gives each deck and corner one run folder (build/design/<deck>/<corner>),
and nothing stopped a second run of the same deck and corner from writing into it at once.

**Fix:** sim.py takes the folder with a lock file (.running, created exclusively) and fails at
once, saying so, when another run holds it; the lock is removed when the run ends, also on a
failed run.
