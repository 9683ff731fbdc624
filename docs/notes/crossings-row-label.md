# The alternating doc found no status for its row

**Seen:** `make step-alternating` ran its four corners through (2026-12-25), then
`sizing/crossings.py` stopped: "build/alternating/tt_1p20V_27C/alternating/spec/table.md: no line
for alternating_settle".

**Cause:** signoff's table.md names a row by its `about` text where the row has one, and by its
name otherwise; sizing/supply_sweep.toml's rows have none, sizing/alternating.toml's has one, and
crossings.py looked the status up by name alone.

**Fix:** crossings.py takes a row's status under its name or its `about` text
(tests/test_crossings.py: a table naming the row by its text is read; another text fails); the
doc was then written from the same runs, without running them again.
