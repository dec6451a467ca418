# tail_dac: legs switched at their gates collapsed the current on a code step

**What failed.** To cut tail_dac to 22 MOS instances, each binary PMOS leg was switched at
its gate instead of at its source: a two-device selector per bit (NMOS from pref and PMOS
from vdd, both gates on a_i) put the leg gate at pref when the bit is on and at vdd when it
is off, with no code inverters, no series switches and no cap_cmim. Its DC currents matched
the first netlist within 0.5% (tt), 0.7% (slow) and 0.4% (fast) at codes 0 to 63, but on the
code step 31 -> 32 the core tail current per unit fell from 38 uA to 4.4 uA and took about
18 ns to come back (tt); the step back 32 -> 31 did the same.

**Cause.** Turning bit 5 on connects the gate of 32 PMOS units, charged to vdd, to pref: its
gate charge (about 0.2 to 0.4 pC) lifts pref by a large part of a volt. That turns off every
leg and the reference diode itself, and only the 50 uA of the reference copy MN0 pulls pref
back. Source switching does not do this: a leg whose switch is open lets its source fall
only until it cuts off, a few hundred mV, through the small weak-inversion Cgs.

**Fix.** Back to PMOS source switches driven by the code inverters; the saving comes from
one leg set for both outputs (icore and icpl are one node) and from m= on every parallel
group: 32 kit instances instead of 48, the same DC currents as the first netlist (0.00% at
every corner) and a code-step response of the same size (31 -> 32: 10.5% dip against 17%,
settled within 1% in 7 ns against 3.4 ns at tt).

**Runs.** `python3 benches/blocks/dac_tail_tb.py --corner tt --runs dc,step` with the
gate-switched netlist (scratch copy in the tail_dac run folder), then with the fixed one, and
`--corner slow` / `--corner fast`.
