# The monitor comparator's clock gate was in the benches, not in the IP

**Seen.** analog/iresclk_top.spice took `qmon_clk`, the monitor comparator's clock, as a port,
but no block of the IP made it. Each bench drew its own: benches/monitor.py a kit nor2b on
clk_ctl's falling edge in its `--at-speed` clocking and a kit and2 on a pulse source of its
own in its default clocking; benches/loop.py (the closed-loop deck of the lock, compare and
bring-up benches) a kit and2, which clocks the comparator on clk_ctl's rising edge, the edge
that steps the code, against rtl/qmon_ctrl.sv's timing (a decision half a period after each
code step). The logic's SDC timed qmon_high from the falling edge but gave qmon_en the
common output delay of the codes, 30 % of the period (2.74 ns) before the next rising edge,
while a gate on the falling edge needs it before that falling edge, half a period earlier.
The SDC's gate delay for qmon_high took 10 fF of load; the comparator's clock is 13.4 fF at
tt (the charge of a clock edge of analog/sa_cmp.spice alone, a scratch transient).

**Cause.** The gated clock was treated as a net between the logic and the analog blocks, so
each bench supplied the gate as it saw fit, and the SDC's figures were for a gate that no
netlist held.

**Fix.** The gate is a level of the IP: analog/qmon_gate_top.spice (`qmon_gate`: one kit
sg13g2_nor2b_1, `qmon_clk` = NOT clk_ctl while qmon_en), instanced in iresclk_analog
(`xqg`), which takes `qmon_en` from the logic in place of `qmon_clk`. benches/loop.py's deck
and benches/monitor.py in both its clockings instance that gate; the monitor bench's
time-compressed clocking now fits the gate (its clk is low for the last 1.4 ns of each cycle,
so the gate clocks the comparator there, as its own pulse source did). flow/iresclk_ctrl.sdc
gives qmon_en an output delay of 0.30 ns against clk_ctl's falling edge (the gate's B_N to Y
delay at the slow Liberty and the wire; `flow/input_delays.py --liberty-only`), and
qmon_high's input delay the gate's delay into 15 fF. The figures of the monitor and lock
benches after the change: docs/results/monitor.md and docs/results/lock.md.
