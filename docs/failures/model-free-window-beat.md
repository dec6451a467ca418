# model bench: a free-running window read the clock's beat, not a drift

**What failed.** In the CI run of de5c45f the model and compare benches' block deck failed at
fast: the free-running run at bank code 8 (injection gated, the incoming clock running at
7.0 GHz) read 1.43 MHz between the halves of its 2 ns window, over the 1 MHz that the settle
test allows, so neither row had a figure there.

**Cause.** Not a drift. The gated injection pair feeds a little of the running clock through
to the tank; at code 8 the oscillator runs some 400 MHz from the clock, so the crossings move
back and forth with the 404 MHz beat (a 2.47 ns period). Two 1 ns halves see different parts
of a beat period, and a phase wobble of a few milliradians reads as a frequency difference of
about a milliradian over pi times the half's length: 1 MHz and more. The codes near the clock
(c and c + 1, a beat of 5 to 40 MHz) move far too little within a window to matter.

**Fix.** benches/model_bench.py, window_frequency: the frequency is read over whole beat
periods (the beat period from the window's own frequency against the clock's), ending on the
run's last rising crossing, with the cycle count interpolated at both ends; the drift test
compares that window with the same window half of 2 ns earlier, so the beat drops out of both
and a drift stays. Codes 8 and 24, which lie 100 to 400 MHz from the clock, run 12 ns
(T_FREE_FAR) so that a beat period of up to 8.5 ns fits after the start; a slower beat keeps the
halves of the last 2 ns. A made tone at 7.404 GHz with 2 % of the 7.0 GHz clock added reads
its frequency within 2 ppm and passes, and fails the old halves in a 4.5 ns run
(tests/test_model_bench.py, test_window_frequency_over_whole_beat_periods).
