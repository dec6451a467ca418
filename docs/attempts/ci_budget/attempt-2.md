# CI budget, attempt 2: the enable one clk_ctl period sooner, the amplitude search resumed

**Tried.** On top of the run of 28b3729, the cuts of c050347: the reset released after the
chain's first clk_ctl edge on a running oscillator, so that the enable comes one clk_ctl
period sooner; the amplitude code's search on the lean deck taken on by ngspice's stop and
resume instead of runs made again from the operating point, started at the corner's recorded
code (2 codes a search, 12 to 18 simulated ns, against 4 to 5 codes and 24 to 39 ns); the
model and compare benches' runs side by side. Tried and not kept: the compare bench's
whole-deck step run at the lock bench's step, which moved a judged figure.

**Figure.** `/usr/bin/time -v bash .ci/run` in a fresh clone of c050347, 2026-12-20:
**272.0 core-minutes, 42 min 13 s**, 20.5 core-minutes and 7.6 minutes less than 28b3729's
run the same day (docs/results/ci-cost.md, section The run of c050347). The machine ran
slower than on the day of attempt 1: the osc bench's tt run alone took 89.6 core-seconds
(`signoff sim signoff/iresclk.toml osc --corner tt`), against 65.9 measured the same way
after the run of 28e45c6.

**Why the next should do better.** What was left lay in the numerical method (the step and
the tolerances) and in the deck's device count: attempt 3.
