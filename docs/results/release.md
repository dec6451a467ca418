# Release check

`signoff run signoff/NAME.toml --release` ("the release bars; nothing may be open") on each
configuration, 2026-12-19, in the fresh clone of commit 866f7af in which CI had just passed
(an empty HOME, FLOW_HOME set as `.ci/run` sets it), one after the other, nothing else
running on the machine's 8 cores. The run folders and the logs of both were kept.

## cap_bank: SIGNOFF PASS (exit 0)

```
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 7 s
PASS  spec         2 of 2 items passed, 16 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 2 s
figures: cap_bank.area_um2=5056.1
SIGNOFF PASS cap_bank: 5 passed; not applicable: lock, lef, rebuilt, goals
```

(N/A also: lef, "no block is handed over with a LEF"; lock, "there is no ../shared/lock, so
nothing was compared" in that clone; rebuilt, "no [[rebuilt]] view is listed".) The lock
comparison was made apart, in the project's own checkout beside the shared folder: `signoff
lock` there printed "pass files: 0 of 2 locked files are missing or changed" and LOCK PASS.
The drawn bank is releasable as it stands.

## iresclk: SIGNOFF FAIL (exit 1)

```
FAIL  spec         29 of 31 items passed, 2027 s
        fail quadrature_error: 6.3047 deg (at most 4) at slow sample 3; 30 values from 3.2984 to 6.3047, 24 outside [open: ...]
        fail logic_failures: 2 (at most 0) at tt [open: ...]
PASS  goals        1 of 1 items passed, 0 s
PASS  faults       3 of 3 items passed, 214 s
figures: total_power_mw=22.096
SIGNOFF FAIL iresclk (not signed off): 2 passed; failed: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt
```

Every figure of the run is the same as in the CI run of the same commit
(`python3 benches/row_changes.py` on the two values.csv: no row moved). The run took 37 min
24 s and 226.6 core-minutes against the CI run's 26 min 30 s and 157.7, every bench some 40 %
dearer with the same figures; the machine's speed moved between the two runs, and why was
not measured.

## What stands in the way of a release

Only the two rows that signoff/pending lists as unmet, each after three recorded attempts and
a fourth look:

| row | best figure | limit | records |
|---|---|---|---|
| quadrature_error | 6.30 degrees (slow; tt 5.68, fast 4.57), 10 mismatch samples a corner, schematic with cap_bank extracted | at most 4 | docs/attempts/quadrature_error/ (attempt-1 to attempt-3, look-4) |
| logic_failures | 2 failed checks (the case no_lock, above and below the lock range) | 0 | docs/attempts/logic_failures/ (attempt-1 to attempt-3, look-4) |

Under the release bars a row may stand unmet only with its `out_of_reach` key, which lists
the three attempts' records in the locked limits file (signoff/iresclk.limits.toml, the
unchanged copy of the shared locked file). The project does not edit that file; the keys are
set in the shared locked copy at review, from the records above, and until then `signoff run
--release` on iresclk fails on these two rows and on nothing else. Every other row, the goal
total_power_mw (22.096 mW, at most 32) and the three faults pass.
