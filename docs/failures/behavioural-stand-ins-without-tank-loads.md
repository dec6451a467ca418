# Bring-up step 2: the transistor oscillator ran 85 MHz fast behind load-free stand-ins

**What failed.** Bring-up step 2 (qosc and tail_dac swapped in as transistors after bias_cgm
and peak_det; the other blocks stand-ins; tt, code 12 given, preset -1) did not lock: the I
tank ran at 7.03 to 7.08 GHz through all 32 comparison cycles after injection enable, its
phase against the incoming clock slipping by about 40 to 170 degrees a cycle, and the lock
bench printed the lower bound cycles_to_lock = 13 ("did not settle with 20 cycles to spare";
schematic). The pre-run showed the free-running oscillator at 7.085 GHz at code 11, 85 MHz
above the incoming clock. The logic's lock flag still rose (cycles_to_flag = 16) while the
phase slipped.

**Cause.** The inj_pair stand-in had no drain capacitance: its leaf loads the I tank with
12.7 fF a side (the leaf's measured figure at 7 GHz, tt, with the tail on), and the transistor
oscillator, unlike the qosc stand-in (whose 90 fF a side had been tuned with the same
load-free neighbours), did not make up for it. The peak_det stand-in also lacked its leaf's
6.6 fF a side of input capacitance (measured figure in the leaf's comments); the swap of
bring-up step 1 moved the free-running frequency at code 11 from 7.038 GHz (step 0) to
6.999 GHz (step 1) (the pre-runs of steps 0 and 1, earlier stand-ins).

**Fix.** The inj_pair stand-in carries 12.7 fF on each drain and the peak_det stand-in 6.6 fF
on each input; the qosc stand-in drops to 77 fF a side, so that with every block as its
stand-in code 12 still runs at 6.999 GHz (free-running deck). With qosc, tail_dac, bias_cgm
and peak_det as transistors and the loaded inj_pair stand-in, code 11 now runs at 7.007 GHz
free-running. Bring-up step 2 was rerun with these stand-ins: see
docs/results/bringup.md.

The lock flag rising while the phase slipped is the logic's lock detector's business, not a
stand-in's; it is reported here, not changed.
