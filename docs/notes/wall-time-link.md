# Bench wall times counted from a link's age

**Seen:** the README's bench times from the CI run of ddc03e5 gave the ramp's second-wave runs
1,409 to 2,425 s and a sum of 335 core-minutes, while their decks were written at 21:17 and
their waveforms at 21:40 (about 1,350 s).

**Cause:** docs/results.py took each run's wall time from the first file written to the last in
its folder, and followed links: each ramp folder holds cosimNNNN, a link to
build/decoder/dac_decoder.vvp, which was compiled before the sign-off started.

**Fix:** links are left out of a run's files (docs/results.py wall_times); a test puts an old
link beside two files 600 s apart and expects 600 s. The same run then summed to 282
core-minutes.
