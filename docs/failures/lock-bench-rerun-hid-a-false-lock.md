# Lock bench: a false lock in the first run was lost behind its rerun

**What failed.** When the first closed-loop run settled but started under 90 degrees, the
bench ran the loop again and judged only the second run. Fed a synthetic first run whose flag
rose at 12.5 cycles and fell at 18, followed by a good second run, it printed all four
figures and exited 0.

**Cause.** `main` kept the second run's analysis in place of the first's; the first run's
verdict was logged and dropped.

**Fix.** benches/lock.py keeps every closed-loop run's verdict (the summary's `runs` and
`false_locks`); a flag that falls, or rises before the phase has settled, in any run fails
the bench with no figure. tests/test_lock_bench.py holds the synthetic case
(test_main_fails_on_a_false_lock_in_a_first_run_behind_a_rerun).
