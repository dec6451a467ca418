# Logic bench: the loss-of-lock check failed at the slow and fast parameter files

**What failed.** The case lock_and_lol asked for lol within 40 comparison cycles of the
reference jumping to twice the lock edge above the oscillator. Run on the model's slow and
fast parameter files (not the bench's corner: a robustness run by hand), lol came after 54 and
182 comparison cycles, and the check failed; at the typical file it came after 16.

**Cause.** The bound of 40 was taken from the typical run, not worked out. When the
bang-bang decision happens to keep its sign, lol comes from lock_det's frequency check, which
needs a drift of 2 clk cycles: a slip of 4 comparison cycles at the oscillator's mean offset
(the Adler beat, edge x sqrt(3) for twice the edge), up to 4 f / f_beat comparison cycles,
some 200 here.

**Fix.** The check's bound is now that figure plus the 30 cycles of the lock window
(cases.slip_bound, the same bound as the no-lock case's). The design is unchanged.

**Run that showed it.** `bench.run_cases(..., {"LOGIC_CORNER": "slow"})` and `"fast"` by hand.
