# CI budget, attempt 1: the lock bench cut to what its rows measure

**Tried.** On top of the run of 19cc4ee (2026-12-19, `time bash .ci/run` in a fresh clone:
354.1 core-minutes, 50 min 12 s), the cuts of 1185aa7: injection enabled on the first
clk_ctl edge after release; no pre-run (the old bench's 70 ns); the adaptive length (the run
ends once the phase has held 20 cycles and the flag is up, one look a comparison cycle);
free-running searches on the bank bench's lean deck (1.2 ns runs) instead of the whole IP; 24
devices fewer in the divider chains (the TSPC cells' second output inverter).

**Figure.** `time bash .ci/run` in a fresh clone of 1185aa7, 2026-12-19: **217.7
core-minutes, 31 min 24 s** (the lock runs 105.9 of it), against 200 and 35. The run of
866f7af the same day, before the flow bench and the later rows' benches, took 157.7
core-minutes and 26 min 30 s (docs/results/ci-cost.md, sections The runs of 2026-12-19 and
The run of 1185aa7).

**Why the next should do better.** The lock runs were still 49 % of the whole, and the
enable waited for a regular clk_ctl edge, 20 to 33 ns into each run: attempt 2.
