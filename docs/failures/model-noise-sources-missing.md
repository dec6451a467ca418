# model bench: the injection DAC's noise absent, the tail DAC's I and Q parts added as powers

**What failed.** Two sources of the added jitter were wrong. The injection DAC's noise, which
modulates the injection and with it the lock range, was absent: .noise runs with the incoming
clock at its common mode, where the balanced injection pair splits the DAC's noise equally
between its sides and none reaches the tank. The tail DAC and the bias, which drive both
tanks' tails through the one gate node icore, had their I and Q parts added as uncorrelated
powers, each with the magnitude of its transfer at every bias point, so the flicker part's
cycle mean lost the transfer's sign. Beside them the locked transfer held a fitted fast pole
(p1) that the runs could not identify: about 1 % of the weight, at the fit grid's bound at
slow, 1.06 to 4.3 GHz for a 3 % change of the tt input.

**Cause.** The noise run took each device's noise at each port as a separate, positive
source; nothing carried the injection's strength into Adler's equation.

**Fix.** The noise run adds an AC run of a current into icore at each bias point, whose I and
Q Norton currents give each port's sign; the tail DAC's and bias's devices add their two
ports' parts with those signs (model/phasenoise.py, P1c). The injection DAC's sink current and
its noise are measured through a 0 V source in its tail line, and its relative noise acts
through the lock range as a detuning of -dw k n, low-passed through G(s) (P4). The transfer is
the model's own, Adler's pole and the quadrature part (model/adler.py, A5), with no fitted
pole. The added jitter rose from 0.008 / 0.012 / 0.007 ps to about 0.02 ps at every corner
(docs/results/model.md), still far inside 1.5 ps.
