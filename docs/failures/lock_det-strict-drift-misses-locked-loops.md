# lock_det: a one-cycle drift rule before lock missed the flag on locked loops

**What failed.** A trial of the lock detector (docs/attempts/logic_failures, attempt 3) took
any ref_tick interval other than 2 clk cycles before lock as a beat and raised lol. Over 100
plant seeds one step off at 7.0 GHz (`python3 benches/logic/bench.py --sweep-nolock 100`,
2026-12-19, on the working copy of that day, not committed, model with the typical
parameters, RTL in Icarus), 2 loops that locked never got the lock flag.

**Cause.** Both (seeds 248 and 252, the bank one code above the 7.0 GHz code) got lol at 12
comparison cycles, sample 6: the interval counted then still spans the pull-in, while the
oscillator moves from its free-running phase to the locked one, and a ref_tick level change
crossed a clk_ctl edge in it (read from the runs' figures; the traces were not kept). A
locked loop whose level changes sit on a clk_ctl edge gives intervals of 1 and 3 now and
then as well (a change sampled one cycle early or late). Only a drift of 2 clk cycles tells a
slip from these.

**Fix (applied).** The rule was dropped: before and after lock the frequency check keeps its
drift limit of 2 clk cycles; only a change of the bang-bang decision after the pull-in counts
as a beat before lock.
