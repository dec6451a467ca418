# model and compare benches: the locked step runs can't be shortened, and cost more than their budget

**What failed.** The budget is 4.5 core-minutes a corner for the model bench and 6 for the
compare bench. After the free-running runs were cut (model-bench-free-window-drift.md) the
compare bench still took 7.5 core-minutes at tt (2026-12-19: the whole
deck's 22 ns step run 255 s, the block deck's 22 ns lock-step run 70 s, the seven
free-running runs 125 s) and the model bench 5.9 (its 46 ns kick run 154 s, the lock-step run
81 s).

**Cause.** The locked phase settles on two time scales: Adler's equation's (about 1.5 ns at
tt) and a slow one that the bank's off switch nodes set. Each off bit's switch nodes sit behind
the bank's weak pull-ups (67 kohm, analog/cap_bank.spice) and shift their mean with the tank's
swing: at tt, code 13, bit 4's node fell from 1.204 to 1.177 V over the first 10 ns of a locked
run and still moved 2 mV a nanosecond at 10 ns, bit 1's from 1.196 to 1.145 V (a scratch
run, block deck); their junction capacitance moves the frequency with them.
So the phase before the step still drifts at 10 ns, and after it the response still creeps at
22 ns. Shorter runs read other figures:
- the clock's step earlier (block deck at tt, the step at 10 / 7 / 6 ns, scratch
  runs): shift -11.05 / -11.36 / -11.65 deg, settling 5.35 / 4.98 / 4.69 ns;
- the runs cut after the step (the tt runs of the compare run above read up to 12 / 10 / 9 ns
  after it): the whole deck's shift -11.24 / -11.04 / -10.88 deg, settling 5.39 / 5.06 /
  4.81 ns, step_error_pct 5.48 / 6.82 / 7.57.
Neither is the same figure, so the step runs stay 10 + 12 ns.

**Not fixed.** Both benches stay over their budget: on the merged design (with the div part's
dividers) the compare bench took 8.3 / 8.5 / 8.4 core-minutes at tt / slow / fast and the
model bench 5.7 / 5.2 / 5.2 (docs/results/model.md as of commit 2900095; the page now gives
later runs).
Faster switch nodes would need stiffer pull devices, which the bank's header rejects for the
bank's Q; not tried here.
