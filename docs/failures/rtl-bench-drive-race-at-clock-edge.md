# dlf_bank bench: a drive at the clock edge raced the logic

**What failed.** tb_dlf_bank reported "inj_en high: code frozen" as a failure: done was
still high while en had been low for one edge.

**Cause.** The bench set en low, waited for `@(posedge clk)` and then set inj_en and en high
in the same time step. Whether dlf_bank's clocked block ran before or after those blocking
assignments was up to the simulator; it saw en high, so its done flag was never cleared.
The logic was right; the bench raced it.

**Fix.** The benches change their drives 1 or 2 ns after a clock edge (`#1 en = 0;`), never
in the edge's time step. The check now passes, and the mutant with the freeze removed
(tests/test_rtl.py, test_bank_moving_under_injection_is_caught) still fails it.

**Run that showed it.** `pytest tests/test_rtl.py -k tb_dlf_bank` (the bench's FAIL line).
