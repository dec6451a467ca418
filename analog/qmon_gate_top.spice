* qmon_gate: the monitor comparator's clock gate (a level of instances only: one kit standard
* cell, no devices of its own).
*
* Ports: clk_ctl qmon_en qmon_clk vdd vss
*   clk_ctl  the logic's clock (CMOS, 109.375 MHz, from the oscillator chain)
*   qmon_en  from the logic (rtl/qmon_ctrl.sv, registered on clk_ctl's rising edge): high from
*            the start of a reading to its end, low while the monitor is idle
*   qmon_clk the monitor comparator's clock (sa_cmp evaluates on its rising edge):
*            qmon_clk = NOT clk_ctl AND qmon_en
*   vdd vss  the switching supply vddd of the comparators and ground
*
* Topology: one kit sg13g2_nor2b_1, A = clk_ctl, B_N = qmon_en: Y = NOT (A OR NOT B_N).
*   The comparator then decides on clk_ctl's FALLING edge while qmon_en is high, and is not
*   clocked at all while the monitor is idle (qmon_en low: its clock held low, no decisions,
*   no kick-back into the summing node, no switching current).
* Why the falling edge: rtl/qmon_ctrl.sv drives each trial's DAC code from clk_ctl's rising
*   edge and reads the decision at a later rising edge (SETTLE + 1 cycles after the code
*   step).  A comparator on the falling edge decides half a period (4.57 ns) after the code
*   step and has the other half period to resolve before the logic takes it: the summing node
*   gets half a period more of settling than with SETTLE cycles alone, and with SETTLE = 0 a
*   decision a cycle still works; a comparator on the rising edge would decide on the very
*   edge that steps the code, so SETTLE would have to be 1 or more for the same settling.
*   iresclk_ctrl passes qmon_high through one flop (qmon_high_q) before qmon_ctrl, which
*   costs one cycle more; its instance keeps the default SETTLE = 4, which covers both.
* Why this cell: qmon_en changes only just after clk_ctl's rising edge (a flop's output in
*   the logic, behind the logic's clock tree), while clk_ctl is high, and a high A holds Y low
*   whatever B_N does; the gate's output can move only when A falls.  So the gated clock has no
*   glitch as long as qmon_en has settled through the cell's inner inverter (B_N to its node
*   B) before clk_ctl's falling edge, and changes after clk_ctl's rising edge has reached A:
*   the output delay of qmon_en against clk_ctl's falling edge, with its reasoning, and its
*   hold against the rising edge stand in flow/iresclk_ctrl.sdc.  The clock passes one gate
*   stage (A to Y), the inverter sits on the enable, not on the clock.  A kit latch-based
*   clock gate (sg13g2_lgcp_1) passes its clock's HIGH phase (GCLK = CLK AND the latched
*   enable): for a falling-edge comparator clock it would need an inverter on clk_ctl ahead
*   of it, two cells and a latch for an enable that the logic already registers and the SDC
*   times.  An AND of clk_ctl and qmon_en (as a bench once drew it) clocks the comparator on
*   the rising edge, against the search's timing above.
* Loads: A is one kit input (2.8 fF in the kit's Liberty) on clk_ctl; Y drives the comparator's
*   clock (13.4 fF at tt, 12.8 fF at slow: the charge of a clock edge in a scratch
*   transient of analog/sa_cmp.spice alone, 2026-12-20) and its short wire.  Into that the
*   cell's rising output takes 0.236 ns from A at the kit's slow Liberty (0.15 ns in, 15 fF
*   out), which flow/input_delays.py adds to the comparator's own delay for qmon_high's input
*   delay.
* Needs the kit's standard cells (sg13g2_nor2b_1) in the deck that uses it.
.subckt qmon_gate clk_ctl qmon_en qmon_clk vdd vss
xg qmon_clk clk_ctl qmon_en vdd vss sg13g2_nor2b_1
.ends qmon_gate
