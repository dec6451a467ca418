# peak_det: a w=1u follower did not detect the peak

**What failed.** The first sizing of the peak detector's two source followers was
sg13_lv_nmos w=1u l=0.13u (for the least load on the tank), with a 50 uA unit sink and a
0.6 pF hold capacitor. Driven by anti-phase 7 GHz sinusoids around vdd behind 10 ohm, its
output rose only 0.6 mV per mV of amplitude between 0.2 and 0.6 V, and sat 0.94 V below the
crest at the 0.45 V target (0.71 V at tt): it behaved as a mean-square detector, not a peak
detector.

**Cause.** At 50 uA average the narrow follower needs a large Vgs; the hold node then sits
so low that each follower conducts over most of the cycle, and the output depends on the
average of the conduction rather than on the crest. The spread over corners was also wider
(0.63 to 0.79 V at 0.45 V amplitude).

**Fix.** w=4u l=0.13u ng=2 per follower: slope about 0.7 and pk - vdd = -0.31 V within
+-0.01 V over tt/slow/fast at 0.45 V, at 6.6 fF of input capacitance per side; the hold
capacitor became 2 pF to keep the ripple and the comparator's kick near 2 mV.

**Run that showed it.** An exploratory transient of the bare follower pair at tt/slow/fast
(amplitudes 0, 0.2, 0.3, 0.45, 0.6 V, 30 ns each) in the bias bench's run folder, before
benches/blocks/bias_tb.py existed; the bench's pk sweep now covers the same measurement on
the real block.
