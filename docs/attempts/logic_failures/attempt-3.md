# logic_failures, attempt 3: a drift of one clk cycle before lock as a beat

**Tried.** Attempt 2 (SETTLE = 4, lock at sample 14), and besides: before lock, once the
frequency check has two level changes of ref_tick, a level change whose drift is not 0 (an
interval of 1 or 3 clk cycles) is a beat too (sticky lol). The old check, kept for lock and
after it, waits for a drift of 2, because a locked loop whose level changes sit on a clk_ctl
edge is sampled one cycle early or late.

**Figure.** `python3 benches/logic/bench.py` and `--sweep-nolock 100` on the logic with this
attempt's change, a variant that was not kept (2026-12-19, model with the
typical parameters, RTL in Icarus): the bench still prints failures = 2 (flag high 110 and 76
comparison cycles); over 100 seeds the flag stayed low in 36 of the no-lock runs, but 2 of
the 100 runs one step off, which locked, never got the flag: lol at sample 6, a level change
crossing a clk_ctl edge in an interval that still spans the pull-in
(docs/failures/lock_det-strict-drift-misses-locked-loops.md).

**Why it is not kept.** It fails the lock flag on locked loops, noise-free already; a
locked loop whose level changes sit on a clk_ctl edge, or noise near one, would do so as
well. Attempt 2 is kept.

**Analysis: the row is out of reach within the 30-cycle flag.** Within the 28 comparison
cycles to the flag a 43 MHz beat moves the divided clocks by 28/160 = 0.18 of a comparison
cycle (5 oscillator cycles, 0.8 ns). The logic sees the oscillator only through the
bang-bang decision (one bit a clk cycle, its sign constant but for some 22 comparison cycles
a slip) and the ref_tick level changes sampled on clk_ctl (a resolution of 64 oscillator
cycles); pk_high and qmon_high do not reach lock_det, and the plant has no amplitude or
noise signature of a beat. Where neither moves within the window (three quarters of the
starting phases, and the bench's seed on both sides: the first decision change comes at
88 (below) and some 120 (above) comparison cycles after enable, the first ref_tick
interval change below at some 150), the
inputs up to the flag are those of a locked loop, and any detector that flags a locked loop
within 30 comparison cycles flags this one too. The best design (attempt 2) keeps the flag
low for a quarter of the seeds and drops it with lol within f/f_beat + 30 comparison cycles
otherwise (76 and 110 in the bench). The case stays in as a listed miss: failures = 2.
