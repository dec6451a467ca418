# The quadrature split weakened the injection pairs' drive

**What failed.** With the split (ref_ppf, one RC-CR stage) between the pins and the injection
pairs, the I pair's drive fell well below what it had from the pins directly. Design sweeps of
the injection path at tt (scratch decks of the split, its buffers and both pairs with inj_dac
at code 32, the pairs' drains at vdd, the reference chain's buffer on the pins; 2026-12-21):
from the pins directly 0.447 V peak differential at the I pair's gates and 1.067 mA of
injected first harmonic; through the split alone with cml_buf-like buffers of 34 units of tail
0.206 V and 0.68 mA; with 50 units (2.5 mA a buffer) 0.31 V and 0.93 mA.

**Cause.** The split passes about half of the pins' voltage (its own 3 dB and the buffers'
input), and the 200 ohm split loads the 50 ohm source (0.544 to 0.434 V at the pins). The gain
back at 7 GHz into an injection pair's input (its 155 fF coupling capacitor into a 16 um gate)
and the buffer's own drains is about gm / (w Cout): doubling the buffer's tail current gave
a fifth more, not the factor 1.5 needed. A transmission-gate selector in front of the I
pair (the pins' clock in the base mode, the split's I phase in the mode) was tried too: its
on-resistance at the clock's 0.8 V common mode (the NMOS nearly off, 16 um of PMOS) and its
junctions gave 0.295 V at the gates, 0.88 mA, and 41 degrees of phase.

**Fix.** ppf_buf takes two inputs on one tail: the I buffer runs from the pins' clock in the base
mode (its pair switches fully: 0.416 V at the I pair's gates, 1.088 mA injected, tt) and from
the split's I phase in the quadrature-injection mode; the Q buffer runs from the split's Q
phase in the mode and is off in the base mode. The off alt side's gates are shorted so that the
pins' clock does not reach the I buffer's output in the mode (24 um: 0.68 degrees of I against
Q at the pairs' gates; 40 um: 0.51). The mode's drive stays lower than the base mode's (about
0.24 V at the gates, 0.76 mA a pair, tt), on both tanks.
