# Bring-up step 0: the stand-in dividers toggled every few clock edges (XSPICE default delay)

**What failed.** With every active block as its stand-in (bring-up step 0, tt), the loop's
lock bench was found to fail "no rising crossing of 0.6": clk_ctl ran far too slowly, so the reset
synchroniser barely released and inj_en did not rise before the pre-run's end. A 20 ns
debugging run of the same deck at code 11 (schematic with all
stand-ins) showed the cml_buf stand-in's output (xana.xochain.b_p) with 154 rising crossings,
as the tank's 7.4 GHz gives, but the cml_div2 stand-in's output (d_p) and the cml2cmos
stand-in's output (c) with 9 each, about 0.45 GHz instead of 3.7 GHz.

**Cause.** XSPICE's d_dff adds its rise_delay / fall_delay, 1 ns each unless set, to its
clk_delay, and a clock edge that comes while an output change is still pending is lost. The
stand-ins of cml_div2, tspc_div2, sa_cmp and bbpfd set clk_delay only (20 to 30 ps), so their
flops answered 1.02 to 1.03 ns after a clock edge: the toggle flop of cml_div2 (7 GHz clock,
143 ps period) changed only every seventh or eighth edge. A unit deck with one d_dff clocked
at 3.3 GHz (event print) showed its output 1.156 ns after the clock with clk_delay = 156 ps,
and 156 ps after it once rise_delay and fall_delay were set. The tool notes say it for gates
and bridges; it holds for the flops too.

**Fix.** Every XSPICE flop model of the stand-ins now sets clk_delay, rise_delay and fall_delay,
and the divider chain's stand-ins take their levels, input loads and delays from the
transistor leaves at tt (benches/behavioural/chain_tb.py, schematic, transistor leaf /
stand-in): cml_buf outputs 0.836..1.182 / 0.853..1.167 V and
16.5 / 14.0 ps; cml_div2 0.650..1.071 / 0.65..1.07 V and 103.4 / 105.4 ps; cml2cmos
-0.05..1.27 / 0.05..1.15 V and 156.2 / 150.9 ps (six tanh stages); tspc_div2 rail to rail
and 171.4 / 172.9 ps.
The bbpfd stand-in also got the leaf's 2.1 ns delay of the retiming clock: with the flops'
1 ns gone, its retiming flop would otherwise sample the arbiter right when it changes. The
bench-only stand-ins are never part of the IP.

With these stand-ins (and the qosc, inj_pair and peak_det stand-ins matched to their leaves'
frequency and tank loads, see docs/failures/behavioural-qosc-frequency-off.md and
docs/failures/behavioural-stand-ins-without-tank-loads.md) the all-stand-in loop locks at tt
from code 12 given: preset -1, cycles_to_lock 2 and cycles_to_flag 20; preset +1, 3 and 17
(the lock bench's runs in the last paragraph of the results page "Bring-up of the closed
loop, stand-ins to transistors").
