# model fault: the planted patch no longer applied

**What failed.** The fault fault_circuit_model_row (tests/faults/inj_pair_gates_on_ref_p.patch)
failed to plant: "1 out of 1 hunk FAILED" on analog/inj_pair.spice, so the row it should
break was never tested against it.

**Cause.** The patch was written against the first injection pair (gates straight on
ref_p/ref_n, six ports). The pair became AC-coupled and gated (coupling capacitors XCCP/XCCN
onto gates with their own bias, ports ref_p ref_n out_p out_n tail en vdd vss), so the line it
changed no longer exists.

**Fix.** The patch now couples MB's gate to ref_p (XCCN on ref_p where ref_n belongs): both
gates swing together. Applied to a scratch copy (2026-12-19, on the working copy of that
day, not committed) the model bench finds no settled lock in its lock-step run at any
corner (the phase still moves 0.0416 / 0.0191 / 0.152 rad over the last window at tt / slow /
fast) and prints `added_jitter_ps = 1000`, a failing figure. The bench now runs its lock-step
run before the kick run and stops there when nothing locks, so the fault costs the
free-running runs and the lock-step run only: 3.0 / 3.0 / 2.7 core-minutes (4.8 at tt with the
kick run first).

Later the bench stopped printing a figure when nothing locks, and this patch was replaced by
one that the row model_agreement grades with a measured figure
(docs/failures/model-bench-sentinel-figure.md).
