# The logic's supply current on vddd droops the dividers' supply at slow

**What failed.** The lock bench with the load model of the logic's supply current
(benches/loop.py, LOGIC_CURRENT: the routed logic's locked-state current from its gate-level
run, flow/logic_current_tt.csv) drawn from vddd, as the logic's cells then were: at slow
(`signoff sim signoff/iresclk.toml lock --corner slow --at preset=-1`, schematic, cap_bank
extracted, 2026-12-20) the I tank locked (settled at cycle 2) but the lock flag never rose in
30 comparison cycles. Once the load started, clk_ctl's periods read 10.9 to 12.2 ns against
9.143 (the oscillator chain dropped input cycles), and vddd - vss fell to 0.946 V from 1.14.
At tt and fast, in runs of the same bench, the loop locked and flagged (cycles 2 and 21, 2
and 22) with vddd drooping less, and the spur rose from about -78 dBc without the load to
-47.9 and -46.9 dBc.

**Cause.** The logic draws its charge in two spikes a clk_ctl cycle, about 10 pC each within
some 0.2 ns (its clock tree and flip-flops at both clock edges; peak 142.5 mA in the file).
On vddd that charge came from vddd's own decoupling, 40 pF direct and 60 pF behind 5.4 ohm:
some 100 to 200 mV of droop, and with the bond wire the 218.75 and 437.5 MHz content
(5.0 and 4.9 mA) rang the supply near its damped resonance. The first TSPC stage of the
oscillator chain, with the least margin at slow (the divider's slow-corner margin,
div-chain-slow-corner-margin.md), then missed edges.

**Fix.** The logic has a rail of its own, vddl, in analog/iresclk_top.spice: its own
decoupling, a kit thin-oxide NMOS capacitor of 400 pF at tt (31,200 um2 of gate), fed from
vddd through a kit rsil strap of 2 ohm; the logic's cells (in the bench its output cells and
the load model) sit on vddl. A scratch run of the supply network alone (ideal R and C, the
logic's current at slow) held vddd within 1.121 to 1.146 V and vddl above 1.114 V, against
0.934 V with the logic on vddd. The lock runs on the new rail are in docs/results/lock.md.
