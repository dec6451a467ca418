# lock_det: a locked loop's bang-bang decision dithers, and the rule on it waited

**What failed.** Lock needed LOCK_WIN = 8 equal bang-bang decisions in a row, and before lock
any change of decision after SETTLE was a beat (dec_beat, sticky lol). On transistors, with
the lock bench at a supply and temperature point inside the specification's range that no row
runs, the loop locked in 4 cycles, its phase constant to 1 degree from there on, yet the
decision changed twice between cycles 16 and 20, osc_ph dithered between two neighbouring
states, and at 32 cycles the flag was still low.

**Cause.** Where the divided edges of the two chains sit within the detector's resolution, a
locked loop's decision is set by noise, not by the edges' order; which offset a lock lands on
depends on the chains' starting states and the corner's delays. The model's detector was
ideal, so the logic bench could not see it.

**Fix (applied).** lock_det no longer reads the decision at all (lock and lol come from the
phase sampler's code and the frequency check, rtl/lock_det.sv). The plant's detector now has a
resolution (model/plant.py, PFD_WINDOW_S = 0.225 ps: the span between the smallest offsets that
benches/blocks/pfd_tb.py --part pfd saw decided right, -0.1165 and +0.1088 ps at tt, 0.220 and
0.214 ps at slow and fast, schematic, commit 81c52d7): edges within it give a seeded random
decision. The logic bench's case lock_dither puts a locked loop's divided edges together: 53
decision changes in the 192 comparison cycles after the pull-in, the flag at 22 comparison cycles, held with no lol.

**Run that showed it.** The lock bench (benches/lock.py) at an operating point off its rows,
and the model's ideal detector read against it; the fix's case: `python3 benches/logic/bench.py`.
