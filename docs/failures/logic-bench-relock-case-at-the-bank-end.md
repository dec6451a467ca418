# Logic bench: the relock case jumped to the bank's end at the slow parameters

**What failed.** The cases run by hand on the slow corner's parameter file (model/params/
slow.toml, 2026-12-20, on the working tree of commit d430545) failed 2 checks of 341 in
lock_and_lol: after the reference jumped to twice the lock edge above the oscillator (7.1572
GHz, the 7.0 GHz code at slow being code 5), the relock's band search did not enable injection
again, and the part with the relock off then found the sequencer in FAIL instead of INJ.

**Cause.** At slow the 7.0 GHz code lies near the bank's top: the jump landed 13 MHz below
f(0), within a vote's resolution (some 14 MHz, rtl/dlf_bank.sv), so the walk's vote at code 0
could go either way and ended in band_fail, which is a right outcome at the bank's end (the
case band_search accepts either there). The case's target, not the design, was wrong for a
relock test.

**Fix (applied, benches/logic/cases.py).** The jump goes up unless that lands within a bank
step of f(0), and then down; the relock-off jump goes the other way. At tt the jump is up as
before (its figures unchanged).

**Run that showed it.** bench.run_cases with LOGIC_CORNER = slow (the robustness run of
docs/results/logic.md, section The cases on the slow and fast parameter files).
