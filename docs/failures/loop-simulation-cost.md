# Closed loop: too slow to simulate in CI

**What failed.** The whole analog IP on transistors ran 16 ns of a free-running oscillator in
257 s at tt (about 37 ms a time point), so the closed loop's roughly 180 ns would have taken
over an hour a run, and CI runs six of them (three corners, preset -1 and +1).

**Cause.** ngspice's time per Newton iteration is almost all device evaluation (matrix load
80 of 88 s in a profiled run), about 15 us per PSP transistor or kit resistor instance. A
profile of 2 ns runs (all transistors: 26.6 s of load; with the detector and comparators as
stand-ins: 18.3 s; with the divider chains as stand-ins: 25.1 s) showed where it went: the
cap bank's 31 unit cells a bank drawn as separate instances (165 a bank), the detector's kit
flip-flops and delay cells (about 200 transistors for a 218.75 MHz detector), and the DACs'
per-unit switch logic (tail_dac 48, inj_dac 54, qmon_dac 85 instances), all evaluated at
every time step although the codes are static through a lock run.

**Fix.** The device count is a design constraint of every block. The bank's identical unit
cells, which share all their nodes, now stand as one instance with m = the number of cells
(the same AC figures to four digits: bank Q 169.8 / 56.3 / 48.5 at codes 0 / 16 / 31 at tt,
benches/blocks/bank_sweep.py, before and after); the DACs and the detector are redrawn with
fewer instances (see their own notes). The lock bench also runs less: the oscillator starts
within a nanosecond from the operating point, so reset is released at 1 ns and injection
follows one clk_ctl cycle after the preset, and the run ends 32 comparison cycles later.

**Where it stands (2026-12-19).** The detector went from about 207 to 68 MOS with its
comparator, each comparator from 27 to 21 (bbpfd-simulation-cost.md). The lock bench's code
search and pre-run leave out the blocks that act on neither the tanks nor the logic's codes
(reference chain, detector, comparators; benches/loop.py NOT_ON_TANKS), and the run starts
from the operating point of the preset state instead of the bias's 30 ns start-up. One lock
run (four 8 ns free-running runs, a 70 ns pre-run, a 170 ns closed loop on the whole deck) took
about 45 minutes of one core with eight runs sharing the machine's 8 cores; the six runs of a
sign-off run side by side, so CI takes about as long as one of them, above the 30 minutes the
project aims at. Not fixed: a shorter closed loop needs fewer devices in the divider chains
(about 220 MOS in the two chains) or a faster device model evaluation.
