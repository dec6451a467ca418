# bias_cgm: a larger core moved the currents at slow and fast

**What failed.** To cut the mismatch of the constant-gm core, MN1 and MN2 were first made
larger while keeping their W/L and K = 4, with the same RS. Every version moved the
output current away from its earlier value at slow and fast by far more than the 0.5 % that
the rest of the IP can absorb (ib_osc against 50.059 / 49.746 / 54.434 uA at tt / slow /
fast, benches/blocks/bias_tb.py part bias, exploratory variants of the block):
- one long device of the same W/L (MN1 12u/1.56u, MN2 four of them): -5.0 / +8.8 / -13.1 %;
- six in series of six parallel units (MN1 36 units, MN2 144): -0.4 / +6.4 / -6.1 %;
- the same with PMOS 16u/2u and RS rppd w=2u l=16u: +1.7 / +9.0 / -4.4 %.
Trimming RS alone only moves all three corners together.

**Cause.** The single 2u/0.26u unit's current in the loop rises less with temperature than
that of a longer composite (the slow corner is at 125 C, the fast at -40 C). The series
composite of units keeps the unit's short-channel behaviour in each segment and comes closer
than one long device, but not close enough.

**Fix.** Part of RS became rsil (tc1 3100 ppm/K against rppd's 170 ppm/K, and a wider
corner spread in the same direction): RS = rppd w=2u l=13.33u in series with rsil w=1u
l=52u, both lengths fitted on the three corners' ib_osc. With the series composite core and
PMOS 12u/1.5u: 50.12 / 49.70 / 54.40 uA (+0.12 / -0.09 / -0.07 %).
