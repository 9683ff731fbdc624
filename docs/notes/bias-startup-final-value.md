# startup bench: the "not settled" test could never fire

**Symptom.** The first settling search took the last sample as the final value and skipped the
figure when the last sample was outside the 1% band, which it never is (its error is zero by
definition): a current still drifting at the end of the run would have printed a settling time
near the end of the run instead of no figure.

**Fix.** The final value is the mean of the last 2 us, and the current must stay within 0.2% of
it there, or no figure is printed. `tests/cases/startup_check.sp` checks both: an RC
waveform of known answer (3.909 against 3.9085 us; including the outn current: leaving it out
would read 4.60 us) and a drive still rising at the end (no figure).

**Since:** the final value is the operating point's (docs/design/bias.md), a figure needs the
current in the band through the run's last 3 us, and the check deck is tests/cases/startup_check.sp.
