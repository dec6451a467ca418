# Logic bench: no_lock's check that the plant does not lock could not fail

**What failed.** The case no_lock checked that the plant never reported lock at its
references beyond the lock edge. The plant reports lock only when |dw| < wL, and the case's
offsets lie beyond the bisected edge by construction, so the check could not fail; and the
case printed the lol times without asserting that lol came.

**Fix (applied, benches/logic/cases.py).** At each ratio (15, 5 and 2 % beyond the edge, above
and below): the plant's mean offset from the incoming clock (the mean of its per-cycle
frequencies after the pull-in) must lie within 25 % of Adler's beat, edge sqrt(r^2 - 1); the
phase sampler's code at the logic's input must move by 2 states or jump; lol must rise (a listed
miss at 5 and 2 %). A plant or lock edge that is wrong, or a sampler that reads nothing, fails.

**Met on the way.** With the relock (rtl/seq.sv) on, the first form of the offset check failed
at every ratio (70 MHz measured against 49 MHz at 15 % above): after lol the sequencer gated
injection for the relock and the oscillator ran free for those cycles. The case now clears
CFG bit 0, so the loop keeps beating with injection on after lol.

**Run that showed it.** Reading benches/logic/cases.py against model/plant.py; the relock's
side effect in `python3 benches/logic/bench.py` on the working tree of this change.
