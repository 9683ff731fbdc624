# Side runs took half of CI's cores despite nice

**Seen:** while the CI run of 9ce9683 ran its eight ramps (2026-12-24), four trial decks started
beside it with `nice -n 10`, each with `setsid`, took 98 to 99% of a core each; the eight ramps got
55 to 57% each (`ps -o ni,pcpu`), so the CI's run times were inflated by the side runs.

**Cause:** the kernel's automatic process groups (`/proc/sys/kernel/sched_autogroup_enabled` = 1):
the scheduler first shares the cores between sessions and only then between the processes of a
session, and nice only weighs processes within their own group. Each `setsid` trial was a session
of its own and weighed as much as the whole CI.

**Fix:** side runs beside a CI run get the automatic groups switched off
(`echo 0 > /proc/sys/kernel/sched_autogroup_enabled`) or their group's nice set
(`echo 19 > /proc/PID/autogroup`); with the groups off, the same trials fell to 9 to 18% of a core
and the ramps rose to 82 to 100%. Run times in README.md name the CI run they come from and say
whether anything ran beside it.
