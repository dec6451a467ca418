# cap_bank: low bits lighter than binary, large step at the MSB change

**What failed.** The first bank (one pull-down and one pull-up pair per bit on each switch
node, bits drawn as single multi-finger switches) was monotonic, but its capacitance steps
were not binary: bit 0 weighed 0.94 of a unit, bit 4 1.007 units per cell. In the passive
tank at tt the step from code 15 to 16 was 49 MHz against about 30 MHz for its neighbours
(1.5 times the mean step), which counts directly against the specification's bank step row.

**Cause.** Two loads did not scale with the bit: the bias slot (pull devices, about 0.7 fF at
each switch node, the on PMOS acting as a lossy distributed RC) is one per bit, and a
multi-finger switch shares its diffusions, so the small bits had more off-state parasitic
per cell. More switch-node capacitance lowers a cell's on/off difference.

**Fix.** Every cell has its own 2-finger switch (same junction areas in every cell), and the
cells of a bit that do not hold the bias slot hold an off NMOS dummy of the same
capacitance (w = 1.1 um, l = 0.13 um, tuned in the AC runs). Bit weights are now within
0.2 % of 1:2:4:8:16 and the steps fall smoothly from 48.5 to 30.1 MHz across the codes.

**Runs.** AC runs of the bank alone at 7 GHz per code (differential drive, bias at vdd) and
benches/blocks/bank_sweep.py at tt, schematic.
