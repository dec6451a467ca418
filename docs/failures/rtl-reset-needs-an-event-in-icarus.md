# Logic benches: a reset held low from time 0 did not reset the logic

**What failed.** In tests/cases/rtl/tb_seq.sv, the first check ("reset: bias_en 1, others
0") failed: every output of seq was x during reset.

**Cause.** The bench declared `logic rst_n = 0;`. A declaration initialiser is applied before
any process runs, so there is no x-to-0 transition and `always_ff @(posedge clk or negedge
rst_n)` is not triggered until the first clock edge. A module with no clock edge yet (or a
bench sampling before one) stays at x.

**Fix.** Every bench drives the reset from an `initial` block (`rst_n = 1'b0;` at time 0, or
after 1 ns in tb_reset.sv), which is an x-to-0 event. In the top, the reset synchroniser
also resets on the first clock edge with rst_n low, so the design itself does not depend on
the event. Under d_cosim the Icarus shim writes 0 to every input at start, which is such an
event (benches/blocks/cosim_demo.py shows the reset values at 10 ns).

**Run that showed it.** `iverilog -g2012 -I tests/cases/rtl -s tb_seq tests/cases/rtl/tb_seq.sv
rtl/seq.sv && vvp -n a.out`.
