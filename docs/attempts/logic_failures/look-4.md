# logic_failures, a fourth look: no new attempt

**Looked at.** The logic is the design of attempt 2 (rtl/lock_det.sv, lock from
sample 14); nothing in rtl/ changed since the three attempts. The bench's figure is
unchanged: failures = 2, both in the case no_lock (the incoming clock 15 % beyond the lock
edge, above and below), the flag high for 34 and 30 comparison cycles before lol drops it
(logic bench in the last whole CI run, fresh clone of 2eda9bd, 2026-12-19; RTL in Icarus
around the model with the typical parameters). The same logic routed by the OpenROAD flow
(flow/run.py) runs the case cold_start on its routed netlist with every check passing,
so the routed logic behaves as the RTL does there; that run does not include no_lock.

**Why no fourth attempt.** Attempt 3's analysis stands: within the 28 comparison cycles
that the lock_flag_time row leaves to the flag, a beat 15 % beyond the lock edge moves the
divided clocks by about 0.18 of a comparison cycle (5 oscillator cycles, 0.8 ns); the logic
sees the oscillator only through the bang-bang decision and through ref_tick sampled on
clk_ctl, whose resolution is 64 oscillator cycles, and for three quarters of the starting
phases neither moves within the window, so the detector's inputs up to the flag are those
of a locked loop. A detector that could tell them apart needs a finer measure of the
oscillator against the reference within 128 ns, such as a count of the oscillator chain
against the reference chain at a few oscillator cycles of resolution. That is a new input to
iresclk_ctrl, and the logic's ports are fixed by the iresclk blocks and ports document
(section Logic: the codes, flags, clocks and IP pins do not change); a flag later than 30
comparison cycles would miss the lock_flag_time row, which is met. The row stays pending with
its figure, 2; the case stays in the bench as a listed miss.
