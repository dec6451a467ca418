# bank_cap printed a passing DNL from runs that had failed

**Seen.** The first version of benches/bank_cap.sp, run by hand in ngspice on the schematic at tt
(2026-12-19, the deck before its fix, not committed), read each code's capacitance with `imag(idiff[0])`, which ngspice
refuses on a complex scalar ("indexing a scalar"). Every code's assignment failed, the
vector kept its initial values, and the deck still printed `dnl_lsb = 0`: a pass from a run
that measured nothing.

**Cause.** The control section computed and echoed the figures whatever happened in the loop,
and a fresh `vector(32)` holds values that look like a measurement.

**Fix.** `imag(idiff)`; the capacitance vector starts at -1 for every code, and the figures
are echoed only when every code holds a capacitance above zero; otherwise the deck prints a
FAILED line and no figure, so that the row fails as not measured. Checked by hand on the
drawn bank's extraction at tt (the same figures as before) and with the capacitance line
broken on purpose (no figure, the FAILED line), 2026-12-19, two copies of the deck run by
hand in ngspice, not committed.
