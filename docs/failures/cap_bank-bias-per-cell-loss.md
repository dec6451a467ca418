# cap_bank: a bias pair in every cell made the bank lossy

**What failed.** A first attempt to make the bits binary put a pull-down/pull-up pair
(w = 0.15 um, l = 1 um) on the switch nodes of every unit cell. The bank's differential Q at
7 GHz with all bits off fell from 119 to 18 (tt), and the loaded tank's Q at code 0 from
9.7 to 9.0.

**Cause.** With the bit off its pull-up PMOS is on, and at 7 GHz its channel is a long RC
line: its admittance is set by the device's width, not its length, about 2.7e-5 S at 45
degrees for the minimum width. One such load per cell, 62 in all, is a conductance the
tank must make up; the switch-node capacitance of a single cell (about 4 fF) is too small
to make it negligible.

**Fix.** One bias slot per bit (ten pull devices in all) and, for the binary weighting, a
lossless off NMOS dummy in the other cells (see the note on the bank's low-bit weight). The
bank's all-off Q is now 170 at tt.

**Runs.** benches/blocks/bank_sweep.py at tt (bank_q_code00), schematic.
