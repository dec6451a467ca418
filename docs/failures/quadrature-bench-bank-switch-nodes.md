# Quadrature bench: the banks' off-switch nodes are still moving when the figure is read

**What failed.** In a nominal tt run of the quadrature bench with each locked run 20 ns long
(benches/quadrature.py deck with the bank's switch nodes saved, 40 steps a cycle,
2026-12-19, schematic) the lead error at plus half a step read +4.33,
+4.32, +4.37, +4.40, +4.42, +4.43, +4.44, +4.45 degrees in the 1 ns windows that start at
4, 6, ... 18 ns, and the I tank's phase against the clock fell from 146.53 to 146.17
degrees; at minus half a step -3.81, -3.83, -3.81, -3.80, -3.78, -3.75, -3.75, -3.75.  Each 1 ns window moves by less
than the settle check's 0.02 degree, so every run counts as settled, yet the figure of a
run with 7 ns locked runs and that of one with 11 ns differ by up to 0.1 degree (tt,
docs/results/osc.md).

The drift is not an effect of the time step or of the clock's form: the same deck with the
bench's start of before at 100 steps a cycle, 20 ns locked, read +4.22, +4.33, +4.38, +4.41,
+4.43, +4.44 at plus half a step (windows from 8, 10, ... 18 ns) and -3.98, -3.91, -3.87,
-3.85, -3.84, -3.83 at minus, with the clock from pulse sources, and within 0.04 degree of
that with the clock as a function of time (2026-12-19, 392 and 359 s of CPU); the switch
node (I tank, bit 4, sb) fell from 1.2014 to 1.1724 V in both.  The steps shrink (0.05, 0.03,
0.02, 0.01 degree each 2 ns at plus), so the settled values lie perhaps 0.05 degree beyond the
last.

**Cause.** The nodes between each off switch and its two MIM capacitors in cap_bank (sa and
sb of the bits that are off, held near vdd by the 0.15/1.0 um pull-ups) are pumped by the
tank's swing and move by up to 25 mV from 2 to 18 ns (I tank, bit 4, sb: 1.2008 to 1.1757 V) with
no sign of slowing; they set the off switches' capacitance, and so the tanks' frequencies
and the locked phases.  Their time constant is far longer than any run of the bench.

**Fix (not made).** Start those nodes at their equilibrium under the locked swing (from a
long run or a periodic steady-state estimate at each corner) with .ic, as the peak
detectors' hold nodes are; or read the figure with a settle check on the phase against the
clock over a longer span.  Until then the row's figure carries an uncertainty of about
0.1 degree from this drift, and every run of the bench, before and after the cost change,
shares it.
