# monitor_accuracy_3sigma, attempt 2: the quads' bias resistors and transmission gates

**Tried.** qmon_mixer's bias resistors at four times their area at the same resistance (Rg rhigh
w=1u l=12u, Rr rppd w=1u l=77u) and its transmission gates at twice (N 4u ng=2, P 8u ng=4); the
switches and coupling capacitors as they were. Scratch copy of 4a6c887's sources, 2026-12-23.

**Figure.** Offset mode of benches/blocks/qmon_mismatch.py, 40 samples at tt, 0 degrees
(schematic): the mixer's part 0.178 degree rms (0.208), the whole front end's 0.317 (0.347);
slope 3.687 mV a degree, 5 % less gain. The buffers' part, 0.296, is now the larger, and the
spread at +6 degrees (0.417 before) holds a gain spread that neither the quads nor the buffers'
loads set (bias_cgm and qmon_avg alone: 0.219 degree rms at +6).

**Why the next should do better.** The buffers' loads and bias_cgm's ib_mon leg are the larger
parts: attempt 3 takes them on as well.
