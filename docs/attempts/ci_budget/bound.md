# CI budget: the floor that the rows set

The six closed-loop lock runs of the base mode and the two of the quadrature-injection mode
must each run at least 30 comparison cycles after the enable (section Checks: the flag held 8
cycles after it rises, which lock_det allows no earlier than 22 cycles; the phase held 20
cycles after it settles), 137 ns, of the whole transistor deck with the logic in d_cosim.
(A flag sooner than 22 cycles needs a shorter window than the one that keeps a beat 2 %
beyond the lock edge from raising it: LOCK_AT = 10 let it rise in 2 of 300 seeded starts,
rtl/lock_det.sv and The logic: results, section The seeded-start counts.)
In the CI run of 460a20c each lock run cost 29.8 to 32.0 core-minutes for 153 to 165
simulated ns from time 0 in its last closed-loop run (the enable at 16.7 to 28.2 ns, then 30
cycles; two runs also made the start of a first run that was aimed again), some 11.4
core-seconds a nanosecond with eight runs on the machine's eight cores.
At that rate the 137 ns alone are 26 core-minutes a run: 156 core-minutes for the base
mode's six and 208 for the eight, against the budget of 200 for the whole of CI, before any
other bench, the faults and pytest. The floor moves with the deck's cost a nanosecond (the
device count and the step of 1/40 of a clock period, shown converged against 1/80) and with
the machine; at the speed of the machine of attempt 1 (1.77 times faster on the osc bench)
the eight runs' floor would be about 117 core-minutes.

So the budget stays **not met**, printed in signoff/pending under ci_budget with the last CI
run's figure, and every CI run's cost is recorded in docs/results/ci-cost.md.
