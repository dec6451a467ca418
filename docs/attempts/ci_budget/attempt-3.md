# CI budget, attempt 3: the solver's tolerances and the step rule

**Tried.** On a copy of a closed-loop deck of the lock bench of 189d50b (its loop.sp with
`tran` to 6 ns and `rusage all`, `ngspice -b`): the profile, then reltol 2e-3, and abstol
1e-9 with vntol 1e-4, against the bench's reltol 1e-3, abstol 1e-10, vntol 1e-5. Then one
step rule for both decks of the lock bench, 1/40 of a clock period (the closed loop's), the
lean deck's 1/50 given up, with its convergence shown against 1/80 (docs/results/lock.md,
section The step rule).

**Figure.** 86 % of the transient's time goes to evaluating the devices (some 850 kit MOS of
the PSP model), at three Newton iterations a time point, every time point at the maximum
step; the looser tolerances took 0.5 and 1.2 % fewer iterations and were not kept. A profile
of 2026-12-21 (`perf record` of `ngspice -b` on a copy of a closed-loop deck of the CI run of
460a20c, 0.3 ns) gives 42 % of all samples, setup included, in the PSP model's own
evaluation. The CI run of 460a20c (`/usr/bin/time -v bash .ci/run` in a fresh clone,
2026-12-21): **463.3 core-minutes, 70 min 43 s**, the lock runs 186.8 of it, on a machine
whose osc bench's tt run alone took 116.5 core-seconds on 2026-12-21 (the same command as in
attempt 2), 1.77 times attempt 1's machine.

**Why it stops here.** The rows set a floor that this machine cannot meet (bound.md).
