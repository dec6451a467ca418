# inj_dac and qmon_dac: the closed loop ran too slowly for CI

**What failed.** The closed-loop transient of iresclk (every analog block as transistors, the
logic under d_cosim, about 180 ns at 50 time steps per 7 GHz cycle) ran too slowly to be a
CI check. Its cost is one compact-model evaluation (about 15 us) per MOS or kit-resistor
instance per Newton iteration, and two blocks that hardly move during the run held 139 of
those instances: inj_dac 54 MOS, qmon_dac 85 (38 MOS, 47 rppd).

**Cause.** Instance count, not function. inj_dac switched each of its six legs at the gate,
with a NAND2, an inverter, a pass device and a pull-down per bit (9 MOS a bit). qmon_dac built
its two R-2R ladders from 20 kohm unit resistors (every 2R leg two instances, Rcm three) and
drove each bit through three inverters (6 MOS a bit).

**Fix.** inj_dac (16 MOS): one shared gate node gb for all legs, gated by en (one pass device,
one pull-down, one inverter), and one series NMOS switch per leg gated by g_k, sized at 4 um
for every 50 uA unit so each leg drops the same voltage; parallel copies stay m=N (one
evaluation). qmon_dac (33 instances: 12 MOS, 21 rppd): each side is two binary segments
(legs of 2, 4, 8 units; a 7-unit coupling resistor) whose Thevenin source at nn5/np5 equals
the ladders' exactly, a resistor of k units is one rppd of k times the length (less the saved
contact heads), and one inverter a bit (the N side's legs hang on r_k itself).

**What it cost.** inj_dac: the series switches take part of the tail's headroom, so a code
carries 1 to 2.5 % less than the first version at tail 0.2 to 0.3 V and 2 to 5 % less at
0.6 V (tt / slow / fast; weights and INL unchanged); after a code step that turns legs off, the legs' drains
kick gb through their gate-drain capacitance and the current takes 5.8 / 13.3 / 3.4 ns (tt / slow / fast) to settle
within 1 % (the first version: 0.3 to 0.5 ns for that step, but 7.0 / 16.3 / 3.8 ns for the
step 31 -> 32).
qmon_dac: about twice the rppd length of the ladders, and the N side draws its leg current
from the logic's outputs.

**Runs that showed it.** `python3 benches/blocks/dac_tb.py` (tt, slow, fast), which holds the
first versions (from git) and the present ones side by side under the same bias and load.
