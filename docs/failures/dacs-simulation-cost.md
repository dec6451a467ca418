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

## tail_dac: 48 instances, one leg set per output

**What failed.** tail_dac held 48 kit instances (45 MOS, 3 cap_cmim) for a block that is
static between code steps: the icore and icpl sides each had an always-on leg, six switched
binary PMOS legs with their own PMOS source switches, and a diode, although both sides set
the same current per qosc tail unit, (code + 2) x 1.25 uA.

**Fix.** One leg set feeds one diode of 4 units, and icpl is that same node reached by a
wire (the core/coupling ratio still comes from qosc's 48:12 tail copies alone); the code
inverters, the PMOS source switches and their held-on copies in the reference and the
always-on leg stay as they were, and the two 150 fF filter caps become one of about 0.3 pF.
32 instances (30 MOS, 2 cap_cmim). A 22-MOS version that switched the legs at their gates
had the same DC currents but collapsed the current for about 18 ns on a code step
(tail_dac-gate-switched-legs-glitch.md); the 22-instance goal was not met.

**What it cost.** Nothing in DC: the current per tail unit equals the first netlist's to
0.00% at codes 0 to 63 at tt, slow and fast, and the DAC draws about 45% less (0.255 against
0.461 mA at code 40, tt). The code step 31 -> 32 dips by 10.5% (first netlist 17%) but
settles within 1% in 7.0 ns (3.4 ns); 32 -> 31 settles in 9.9 ns (12.3 ns). With one node,
icpl carries the core tails' 2f0 ripple: 8.7 mV peak to peak at code 40 against 1.0 mV
(icore 8.9 against 11.9 mV); the oscillator's frequency and swing move by less than 0.05%.

**Runs that showed it.** `python3 benches/blocks/dac_tail_tb.py --corner tt|slow|fast`
(dc, step and osc runs; the first netlist from git, revision FIRST_NETLIST in that script).
