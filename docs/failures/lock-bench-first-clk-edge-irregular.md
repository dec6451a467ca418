# Lock bench: the chain's first clk_ctl edge was not one of its regular edges

**What failed.** The rebuilt lock bench released the reset just after the first clk_ctl edge
it saw and expected injection enable 64 oscillator periods later, where it aimed the incoming
clock's start. At slow, preset -1 (code 5), the first edge came at 3.106 ns, the enable at
14.784 ns instead of the 12.196 ns expected, and the run started 76.5 degrees from its locked
phase instead of the 135 aimed at (`signoff sim signoff/iresclk.toml lock`, 2026-12-19,
schematic; the bench of commit c8a268c, the first run folder of the results page "Lock bench
runs", section "The six runs"). Its rerun, aimed with the first run's locked phase, would
have missed the same way and was stopped. At tt the first edge was regular (enable 90 ps
after the aim).

**Cause.** The divider chain starts from its operating point, and the TSPC stages' first
output edges come when their dynamic nodes first resolve, not on the chain's count: the first
clk_ctl edge at slow came 2.6 ns off the period that followed. The oscillator's own
extrapolation was right to 0.4 ps at the clock's start and 2.2 ps at enable.

**Fix.** benches/lock.py (`regular_edge`) waits for a clk_ctl edge that follows the one before it
by 64 oscillator periods (within 1 %) and releases the reset after that one; the run is one
clk_ctl period (9.1 ns) longer. A start still under 90 degrees reruns the closed loop aimed
past the first run's miss (`retarget`), since up to the clock's start both runs are the same.
