# quadrature_error, a fourth look (with the drawn bank): no new attempt

**Looked at.** The row's figure moved with the drawn bank and the coil re-centred for it
(1.761 to 1.7125 nH): 5.68 / 6.30 / 4.57 degrees at tt / slow / fast, against 5.02 / 5.71 /
5.61 on the schematic bank (attempt 3, re-measured). Read from the quadrature bench's runs of
the last whole CI run (fresh clone of 2eda9bd, 2026-12-19, `signoff run
signoff/iresclk.toml`, 10 mismatch samples a corner, schematic with cap_bank extracted; each
sample's command.log): the samples span 4.27 to 5.68 degrees at tt, 4.91 to 6.30 at slow and
3.30 to 4.57 at fast; the bank step at the code in use is 31.9 to 32.6 MHz at tt, 35.5 to
35.9 at slow and 22.6 to 23.1 at fast (30.1 / 33.9 / 26.8 before). Every sample settled.

**Why no fourth attempt.** The floor of attempt 3's analysis, 2 Q_eff (dw/w) (1 + m)/m with
dw half the step, now reads with the measured numbers (m = 0.366 / 0.372 / 0.364, the
coupling_ratio row of the same run; Q_eff 4.3 to 4.9, attempt 3):

| corner | half step / f | (1 + m)/m | floor at Q_eff 4.3 | 4.9 | measured worst |
|---|---|---|---|---|---|
| tt | 0.23 % | 3.73 | 4.2 deg | 4.8 deg | 5.68 deg |
| slow | 0.26 % | 3.69 | 4.6 deg | 5.3 deg | 6.30 deg |
| fast | 0.16 % | 3.75 | 3.0 deg | 3.4 deg | 4.57 deg |

At tt and slow the first-order floor alone is above the limit of 4 degrees, before the
static part, the injection's distortion of the I tank and mismatch add the 0.9 to 1.7
degrees seen. With m at the coupling row's ceiling of 0.4 ((1 + m)/m = 3.5) the slow
corner's floor is still 4.4 degrees. The drawn bank's step at slow (its heavier wiring moved
the band down, so the slow corner uses a lower code with a larger relative step) made it
worse, not better. The levers named in attempt 3 are unchanged: a lower loaded Q bought with
oscillator current (16 % for half as much current again: 6.30 would become about 5.3), a
finer bank than the specification's 5 bits, or injecting the Q tank too (the
specification's later variant). None is within this round's limits; the row stays pending
with its best figure, 6.30 degrees at slow, which is also the figure of the design kept.
