# model bench: free-running windows read a frequency that was still moving

**What failed.** The model and compare benches read each free-running frequency over the last
3 ns of a 6 ns run started by a 40 fC kick. At tt, bank code 13 (oscillator deck of
benches/model_decks.py, 2026-12-19, a scratch run), the frequency still rose by
about 0.3 MHz a nanosecond at 6 ns (7.00080 GHz there), while the I tank's peak detector's
hold node still charged at 13 mV a nanosecond (0.962 V at 6 ns). A first cut to 4 ns runs
with the hold nodes started at a guess of 0.6 V amplitude failed its own new settle check at
slow (code 24: the window's halves 1.43 MHz apart; the oscillator grew for 3 ns from the
40 fC kick) and at fast (code 8: 0.53 MHz; the amplitude is 0.83 V, the guess 0.6 V).

**Cause.** peak_det's 2 pF hold node starts at its zero-amplitude level (0.63 V at tt) and
recovers in some 2 ns a time constant; the followers' gate capacitance on the tank changes with
it, and so the frequency. At slow a 40 fC kick leaves the oscillator 3 ns short of its
amplitude.

**Fix.** The hold nodes start (.ic) where peak_det's own law puts them (pk at 0.45 V and its
0.72 slope, analog/peak_det.spice header) at the corner's amplitude (a per-corner guess for
codes 8 and 24, the measured amplitude for every later run), the start kick is 400 fC, the
runs are 4.5 ns and read over their last 2 ns, and a window whose halves differ by more than
1 MHz fails as unsettled. At tt the hold node then sits within 15 mV of its level from the
start and the frequency is flat within 0.03 MHz from 3 ns (7.00108 to 7.00119 GHz from 3 to
6 ns, a scratch run); the bank steps and the step figures are those of the
6 ns runs (compare at tt: 30.02 / 29.97 MHz against 30.01 / 29.97, -11.24 / -10.99 deg
against -11.23 / -10.99, 5.39 / 5.09 ns against 5.38 / 5.09).
