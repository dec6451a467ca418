# Constraints of iresclk_ctrl (the logic of iresclk), read by the stock flow and, on the routed
# design, by flow/sta.tcl. Plain SDC: the clock, the ports as the blocks around them drive and
# load them, and the sign-off derate.
current_design iresclk_ctrl

# clk_ctl: 109.375 MHz from the oscillator's divider chain (the fifth tspc_div2, a TSPC stage
# of the kit's transistors, ahead of the logic's clock pin). Its jitter is a few ps; 100 ps of
# setup uncertainty covers it and the divider's duty error, 30 ps of hold uncertainty the
# tree's coupling.
set clk_period [expr {1000.0 / 109.375}]
create_clock -name clk_ctl -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk_ctl]
set_clock_uncertainty -hold  0.03 [get_clocks clk_ctl]
set_clock_transition 0.15 [get_clocks clk_ctl]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_ctl]
}

# The sign-off derate of the specification (Checks, flow_setup and flow_hold): 5 % on cells
# and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads. The synchronous inputs' edges are set with their delays below. ref_tick
# comes from a CMOS stage about as strong as the kit's buf_2; the pins of the SPI and the
# reset come from pads through a buf_4; every output drives an analog block's CMOS input or
# a pad buffer, 10 fF with its wire.
set async_inputs [get_ports {ref_tick spi_sclk spi_csn spi_mosi}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ref_tick]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {spi_sclk spi_csn spi_mosi rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# The synchronous inputs leave blocks of the analog side clocked by clk_ctl, the net of the
# logic's clock pin, ahead of the logic's clock tree: each delay below is from clk_ctl's edge
# to the input, with 10 fF of wire and the logic's input cell on it. -max is the slow
# corner's (the blocks at ss 1.14 V 125 C; the kit cells at the slow Liberty, 1.08 V 125 C),
# -min the fast corner's (ff 1.26 V -40 C; fast Liberty, 1.32 V -40 C), each rounded outwards
# to 10 ps; each timing session holds both corners to them. The transistor figures are from
# `python3 flow/input_delays.py` at commit d059e33 (nominal devices, the schematics of
# analog/; it prints every figure below; the same at 94e1674 and at 583a33d, which adds the
# clock gate's figures below), the kit-cell figures from the kit's Liberty (flow/liberty.py).
# Each input's transition (20 to 80 %, as the kit's Liberty counts it) is set from the same
# runs, -max slow and -min fast, in place of a driving cell, whose delay OpenSTA would add
# again in part.
#
# bb_early, bb_late: analog/bbpfd.spice's TSPC retiming flop clocked by clk_rt = clk_ctl
# through two kit RC stages (its retiming edge lands near the middle of the comparison
# cycle), then one (early) or two (late) inverters. clk_rt's rising edge to the outputs,
# every change in the bbpfd deck of benches/blocks/pfd_tb.py: slow 3.071 to 3.303 ns (late
# rising latest), fast 1.746 to 1.843 ns (early rising earliest); tt 2.333 to 2.479 ns.
# Their transitions: slow 0.132 to 0.141 ns, fast 0.068 to 0.072 ns.
set_input_delay -clock clk_ctl -max 3.31 [get_ports {bb_early bb_late}]
set_input_delay -clock clk_ctl -min 1.74 [get_ports {bb_early bb_late}]
set_input_transition -max 0.15 [get_ports {bb_early bb_late}]
set_input_transition -min 0.06 [get_ports {bb_early bb_late}]
# pk_high: analog/sa_cmp.spice clocked by clk_ctl's rising edge (the amplitude loop's
# comparator, pk and vref_pk between 0.5 and 0.8 V): clock to the rising output, slow at
# 0.45 V and 0.25 mV of overdrive 1.289 ns (the latest of the range); fast at 0.8 V and
# 100 mV 0.274 ns less tau * ln(1.2 V / 100 mV) with tau = 22.9 ps (any overdrive up to the
# supply resolves sooner than that bound, 0.217 ns). The comparator's rising outputs: slow
# 0.264 ns, fast 0.134 ns (both ranges' runs).
set_input_delay -clock clk_ctl -max 1.29 [get_ports pk_high]
set_input_delay -clock clk_ctl -min 0.21 [get_ports pk_high]
set_input_transition -max 0.27 [get_ports {pk_high qmon_high}]
set_input_transition -min 0.13 [get_ports {pk_high qmon_high}]
# qmon_high: the same comparator clocked by qmon_clk = NOT clk_ctl while qmon_en (the IP's
# gate qmon_gate, analog/qmon_gate_top.spice: a kit sg13g2_nor2b_1, A = clk_ctl, B_N =
# qmon_en), so on clk_ctl's FALLING edge: the nor2b's A falling to Y rising (Liberty, 0.15 ns
# in and 15 fF out, the comparator's clock of 13.4 fF and its wire: slow 0.236 ns, fast
# 0.118 ns) and the comparator over the monitor's range 0.6 to 1.0 V (slow at 0.6 V and
# 0.25 mV 0.897 ns; fast at 1.0 V and 100 mV 0.267 ns less tau * ln(12) with tau = 22.3 ps,
# 0.212 ns): 1.133 and 0.330 ns.
set_input_delay -clock clk_ctl -clock_fall -max 1.14 [get_ports qmon_high]
set_input_delay -clock clk_ctl -clock_fall -min 0.32 [get_ports qmon_high]
# osc_ph[1:0]: the phase sampler's Gray code, retimed on the analog side by one kit flop a
# bit (sg13g2_dfrbpq_1) on clk_ctl's rising edge: its CLK to Q (Liberty, 0.15 ns of clock
# transition, 10 fF), slow 0.350 ns (rising; falling 0.345), fast 0.163 ns; its Q's transition
# slow 0.080 ns, fast 0.028 ns.
set_input_delay -clock clk_ctl -max 0.36 [get_ports {osc_ph[*]}]
set_input_delay -clock clk_ctl -min 0.16 [get_ports {osc_ph[*]}]
set_input_transition -max 0.08 [get_ports {osc_ph[*]}]
set_input_transition -min 0.02 [get_ports {osc_ph[*]}]

# ref_tick (a toggle from the reference chain) and the three SPI pins are asynchronous to
# clk_ctl; each enters a two-flop synchroniser (rtl/lor_det.sv, rtl/regs.sv). They keep a
# bound, not a full false path: at most 2 ns from the pin to the synchroniser's first flop,
# so that the pins' skew stays small against the 4 clock periods that regs asks between SPI
# edges; no hold check, since the synchroniser resolves whatever arrives.
# (the input delay of 0 only gives the pins an arrival time, from which the bound counts)
set_input_delay -clock clk_ctl 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_n asserts asynchronously and is released through a two-flop synchroniser on clk_ctl
# (rtl/iresclk_ctrl.sv): its own recovery against clk_ctl is resolved by that synchroniser.
set_input_delay -clock clk_ctl 0.0 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs: the codes, enables and flags go to the analog blocks (DACs, the bank's switches,
# the injection gate), which settle for at least a comparison cycle before they are used,
# and spi_miso goes to a pad (regs allows 3 periods after a falling sclk edge). 30 % of the
# period is left outside for the wire and the receiving stage; min 0 keeps a hold check.
set_output_delay -clock clk_ctl -max [expr {0.30 * $clk_period}] [all_outputs]
set_output_delay -clock clk_ctl -min 0.0 [all_outputs]

# qmon_en: the enable of the monitor comparator's clock gate qmon_gate (above; a kit
# sg13g2_nor2b_1, qmon_clk = NOT (clk_ctl OR NOT qmon_en)), not a code that settles for a
# cycle. qmon_en leaves its flop after clk_ctl's rising edge, while clk_ctl is high and A
# holds the gate's output low whatever B_N does; the output can move only when A falls. So
# qmon_en must have passed the cell's inner inverter (B_N to B) before clk_ctl's FALLING edge
# reaches A, or the comparator's clock edge comes late or as a runt, which may leave the
# comparator half-decided (with qmon_ctrl's default SETTLE = 4 the first and last gated edges
# of a reading carry no decision that the search uses, but the check keeps the gated clock
# clean for any SETTLE). The kit's Liberty gives no setup for a combinational cell; the
# whole B_N to Y delay bounds the inverter's share from above: slow Liberty, 0.15 ns in, 15
# fF out, the larger of rising (0.299 ns) and falling (0.204 ns). The wire adds its Elmore
# delay: the 10 fF of set_load less the B_N pin's 2.1 fF is 47 um of Metal2 at the kit
# platform's RC (2.54 ohm and 0.169 fF a micrometre), 119 ohm into 6.1 fF, 0.7 ps. Their sum,
# 0.300 ns, rounded up: qmon_en must arrive 0.30 ns before clk_ctl's falling edge, which the
# setup check below takes from the edge half a period (4.57 ns) after the launching rising
# edge, less the setup uncertainty. The hold side stays on the rising edge (-min 0, as for
# every output): qmon_en must change after clk_ctl has risen at the gate's A, which sits on
# the clk_ctl net ahead of the logic's clock tree, so any qmon_en that leaves a flop of the
# tree after the edge meets it. Figures: `python3 flow/input_delays.py --liberty-only`.
# The first line, without -add_delay, replaces both of qmon_en's delays above (OpenSTA keeps
# no rising-edge -max for it: its one setup check is the falling edge's); the second puts the
# rising edge's -min back.
set_output_delay -clock clk_ctl -clock_fall -max 0.30 [get_ports qmon_en]
set_output_delay -clock clk_ctl -min 0.0 -add_delay [get_ports qmon_en]
