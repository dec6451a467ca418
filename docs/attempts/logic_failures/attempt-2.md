# logic_failures, attempt 2: the widest window the 30-cycle flag allows

**Tried.** Attempt 1's beat rule (a decision change after the pull-in, before lock, raises lol
and keeps lock low until clear), and lock no earlier than sample LOCK_AT = 14 after injection
enable: a locked loop gets the flag at 28 comparison cycles (the lock bench's row allows 30;
one clk cycle of margin). Pull-in SETTLE tried at 4, 5 and 6 samples.

**Figure.** `python3 benches/logic/bench.py` and `--sweep-nolock 100` (2026-12-19, model with
the typical parameters, RTL in Icarus):

| SETTLE | logic | bench no_lock flag high (above / below) | no-lock runs with the flag never up, of 100 | one step off: flag at |
|---|---|---|---|---|
| 4 | a variant, not kept | 110 / 76 | 28 | 28 (all 100) |
| 5 (kept) | commit 358d4c1 (also the bench in `signoff sim signoff/iresclk.toml logic`) | 110 / 76 | 26 | 28 (all 100) |
| 6 | a variant, not kept | 110 / 76 | 24 | 28 (all 100) |

With SETTLE = 5 on the model's slow and fast parameter files (`--sweep-nolock 100
--sweep-corner slow` and `fast`, commit 358d4c1): 23 and 26 of 100; every run one
step off locked with the flag at 28. failures = 2 in every bench run: the bench's own seed
has its first decision change past sample 14 on both sides.

**Why.** The window is samples 6 to 14, 18 comparison cycles; a change is seen when the
22-cycle stretch of the other decision overlaps it: (18 + 22)/160, a quarter of the starting
phases, as measured. SETTLE = 5 is kept: the lock bench's flag at 16 to 20 with 8 samples
shows decisions settled by sample 3 at every corner; 5 keeps two samples of margin at a cost
of 2 % of the seeds.

**What is left.** The frequency check's other input, ref_tick, moves 0.09 clk cycles against
clk_ctl over the window; attempt 3 uses it.
