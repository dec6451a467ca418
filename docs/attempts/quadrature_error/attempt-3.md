# quadrature_error, attempt 3 (the design kept): a first-order delay that the coupling follows

**Tried.** Back to a first-order RC delay (rppd 0.5u x 4u, cap_cmim 2u x 2u and the gate:
-68 degrees at 0.36 of the tank's swing, tt), with coupling devices of 15 um at a lower
overdrive than the core's (vov 0.165 V against 0.219 V) so that the delayed drive switches
them at the loop's amplitude; coupling tails 18:48 (0.375; 19 units read 0.403 at slow);
the bank's unit cap_cmim at 2.33 um square, the smallest that keeps a code beyond both band
edges at every corner (2.2 um lost the band at fast), l_coil_diff 1.761 nH; the injection
pair AC-coupled with its gates at vdd.  Variants measured on it and not kept: a 2 kohm
differential rppd across each tank (a lower loaded Q) cut the error by 16 % (tt, 4.13
degrees at a 31.8 MHz step) but the loop's amplitude code rose from 30 to 46, half as much
oscillator current again; the injection halved (code 16 for 32): the static part moved, the
slope stayed, the worst sign no better.

**Figure.** The quadrature row as signoff judges it, 10 mismatch samples a corner
(`signoff sim signoff/iresclk.toml quadrature --corner C --samples 10 -j 2`, schematic,
tail_dac's unit current raised so that the loop regulates at every corner, the chain's
buffer driving its divider as in the top level, the bank part's 3-finger switch): worst
5.38 degrees at tt (samples 4.29 to 5.38, step 30.1 to 30.8 MHz), 5.61 at slow (4.70 to
5.61, step 33.9 to 34.7 MHz), 6.13 at fast (4.30 to 6.13, step 26.8 to 27.3 MHz); every
sample settled.  The row's figure: 6.13 degrees.  With both chain buffers alike (the top's
dummy loaded as the real buffer is) the design gave 4.96 / 5.80 / 5.55 under mismatch (on
the bank's earlier switch); without mismatch 4.15 / 5.11 / 4.38.

**Why a next attempt within these limits would not do better.** The error at half a step
is at least 2 Q_eff (dw/w) (1 + m)/m to first order (model/quadrature.py): the coupling
ratio row caps m at 0.4, so (1 + m)/m >= 3.5; the effective loaded Q of these tanks is
4.3 to 4.9 (the coil's Q of 10 is the specification's, the wires' and banks' losses add to
it); and the bank's 31 steps must span the band and the corners' 7.5 % spread of the
free-running frequency (the kit's MIM and the wires' capacitance each move 10 %), which
puts the step near 7 GHz at 26 to 34 MHz, half a step at 0.19 to 0.24 % of the frequency.
That floor is 3.3 to 4.3 degrees before the static part, the injection's distortion of the
I tank's waveform and mismatch add their 0.5 to 1.5 degrees.  What would move it lies
outside this round's blocks or limits: a lower loaded Q bought with oscillator current (16 %
for half as much current again), a higher tank amplitude (set by bias_cgm's vref_pk), a
finer bank than the specification's 5 bits, or injecting the Q tank too (the specification's
later quadrature-injection variant).

Re-measured (2026-12-19, not a new attempt: the design is unchanged) with the Q tank's dummy
chain buffer driving a cml_div2 as the I tank's buffer drives the chain's divider
(`signoff sim signoff/iresclk.toml quadrature --corner C --samples 10 -j 1` at each corner C,
on the working copy of that day, schematic): worst 5.02 degrees at tt, 5.71 at slow, 5.61 at fast, every
sample settled; the row's figure: 5.71 degrees (docs/results/osc.md).
