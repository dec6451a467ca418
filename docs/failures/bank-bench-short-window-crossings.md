# Bank bench: a free-running window too short for its crossing count

**What failed.** With the free-running window cut to [0.7, 1.2] ns the bench stopped at tt,
code 3 (7.37 GHz): "3 rising crossings: fewer than 4" (`signoff sim signoff/iresclk.toml bank --corner tt`,
2026-12-19, on the working copy of that day, not committed).

**Cause.** A 0.5 ns window holds 3.1 to 3.8 periods across the codes, so three or four rising
crossings, and the frequency measurement asked for three whole cycles (four crossings).

**Fix.** The bench's free-running window asks for two whole cycles (FREE_MIN_CYCLES = 2):
0.5 ns holds at least three rising crossings down to 6.0 GHz, below the slowest code at any
corner (6.08 GHz at slow). The comparison with the longer runs (docs/results/bank.md) is
of this window.
