# monitor_accuracy_3sigma, attempt 1: both quads at twice their area

**Tried.** Every device of both switching quads of qmon_mixer at twice its area: the switches
w=8u ng=4 (4u ng=2), the gate and switched-node coupling capacitors w=7.4u (5.2u), the bias
resistors Rg rhigh w=1u l=12u and Rr rppd w=1u l=77u (w=0.5u), the transmission gates N 4u / P
8u (2u / 4u). Scratch copy of 4a6c887's sources, 2026-12-23.

**Figure.** The monitor's front end in benches/blocks/qmon_mismatch.py's offset mode (40 of the
kit's fixed-seed samples at tt, 0 degrees; schematic): the mixer's part of the spread 0.165
degree rms (0.208 before), the whole front end's 0.305 (0.347); the front end's slope 3.154 mV
a degree against 3.879, **19 % less gain**: the larger switches' gates and the larger coupling
capacitors load the monitor's buffers. The full bench was not run on it: its gain would need a
DAC step 19 % smaller, which moves each search's threshold spread (sa_cmp's offset, three sigma
13 codes) towards the DAC's range.

**Why the next should do better.** The switches' part was 0.10 to 0.12 degree rms of a quad's
0.14 to 0.17; the coupling capacitors and bias resistors the rest. Attempt 2 keeps the
switches and capacitors and grows only what adds little load.
