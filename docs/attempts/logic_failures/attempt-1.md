# logic_failures, attempt 1: a decision change after the pull-in is a beat, and stays one

**The miss.** The logic bench's case no_lock (the incoming clock 15 % beyond the lock edge of
the 7.0 GHz code, above and below, the bank held by the override) must never see the lock
flag rise. As found, lock_det raised lock after 8 equal bang-bang decisions and two ref_tick
level changes with no slip, 16 comparison cycles after injection enable, and dropped it only
when the frequency check's drift reached 2 clk cycles or the decision changed for 4 samples:
the flag was high 116 (above) and 82 (below) comparison cycles, and row logic_failures
printed 2. A sweep over 60 plant seeds (each seed draws the divider chains' starting states,
so the divided clocks' phase at injection enable; `python3 benches/logic/bench.py
--sweep-nolock 60`, the benches of commit 5983f7d, 2026-12-19, model with the typical
parameters, RTL in Icarus) gave the flag in 60 of 60 no-lock runs.

**Why it rose everywhere.** At r = 1.15 the oscillator beats at f_edge sqrt(r^2 - 1), some
43 MHz (lock edge 73 to 77 MHz): the divided clocks slip one comparison cycle every
f/f_beat = 160 comparison cycles. The bang-bang detector keeps its sign while the phase
drifts, except for some 22 comparison cycles once in each slip, while the divided edges pass
each other within its reset and blind time (0.66 ns): the decision is then the other one. The
old detector restarted its count on such a change and flagged lock 8 samples after it, so a
change before the flag only delayed it.

**Tried.** The change as evidence: from sample SETTLE + 1 = 5 after injection enable (the
pull-in: injection lock comes in 2 to 4 comparison cycles on transistors, 1 to 2 samples)
until lock, any change of the decision raises lol, sticky until the sequencer's clear, and
keeps lock low. Lock itself as before (8 equal samples, the frequency check), at 16
comparison cycles for a loop locked from the start.

**Figure.** `python3 benches/logic/bench.py` and `--sweep-nolock 100` on the logic with this
attempt's change, a variant that was not kept (2026-12-19, model with the
typical parameters, RTL in Icarus): the bench still prints failures = 2 (flag high 122 and
88 comparison cycles: on the bench's seed the first change comes 44 clk cycles (below) and
some 60 (above) after enable, past the window); over 100 seeds the flag stayed low in 11 of
the no-lock runs; the 100 runs one step off at 7.0 GHz all locked with the flag at 16 to 20.

**Why the next should do better.** The window in which a change is seen, samples 5 to 8, is 8
comparison cycles of the 160 between slips: the flag's limit of 30 comparison cycles leaves
room for 14 samples. Attempt 2 waits for sample 14.
