# startup bench: a current drifting into the band at the end met the row

**Seen:** the deck stopped at 10 us, the row's limit, and took its figure as the last exit from the
1% band whenever the final sample was inside it. A current drifting at 0.12 to 0.21 mA/us (the
rates read with vref absent) crosses the 60 uA band in under 1 us: one entering the band at
9.5 us would have printed 9.5 us and met the row, with nothing to show that it stays.

**Cause:** only the final sample stood for "stays within 1%".

**Fix:** every order runs 13 us from its start (the late case 18 us, 13 us from vref's start),
and prints its figure only if it reached that and the current stays in the band through the
last 3 us; settle_us is the worst of three orders (avdd last added) and needs all three.
tests/cases/startup_check.sp: a current entering the band 2.89 us before the end prints no
figure, one entering 3.09 us before it prints its time (16.908 us), runs of 12.9 us print none.
