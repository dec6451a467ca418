# The logic's SDC left the synchronisers' first flops untimed

**Seen.** The first run of the flow (flow/run.py by hand, 2026-12-19, build/flow) reported
"There are 4 unconstrained endpoints" at both corners: the D pins of u_lor.s1, u_regs.csn_s[0],
u_regs.mosi_s[0] and u_regs.sclk_s[0], the first flops of the two-flop synchronisers on
ref_tick and the three SPI pins. The slack figures were printed all the same.

**Cause.** flow/iresclk_ctrl.sdc bounded those pins with `set_max_delay -ignore_clock_latency
-from PORTS` but gave them no input delay: a port with no arrival time starts no path, so the
bound reached nothing (and rst_n's bound likewise).

**Fix.** `set_input_delay -clock clk_ctl 0.0` on the asynchronous inputs and on rst_n, only
to give them an arrival from which the 2 ns bound counts (their hold checks stay removed by
`set_false_path -hold`). check_setup then finds no unconstrained endpoint, and flow/run.py
now prints no slack figure while any endpoint is unconstrained, so that such a slip fails
flow_setup and flow_hold instead of passing them.
