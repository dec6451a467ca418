# Bring-up: the behavioural peak detector stopped the operating point

**What failed.** The loop with transistor blocks and a behavioural peak detector
(benches/behavioural/peak_det.spice) gave no operating point: "trouble with
xana.xpki:dideal-instance".

**Cause.** The stand-in's diode had an emission coefficient of 0.05 (a near-ideal switch),
which makes its conductance jump by decades within millivolts; Newton could not settle it
against the transistor neighbours.

**Fix.** A plain diode (is = 1e-12 A, n = 1, rs = 10 ohm) behind a follower offset of 0.3 V.
This is a bench-only stand-in; the IP's peak_det is transistors.
