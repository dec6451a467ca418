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

# Drivers and loads. The analog blocks drive the logic's inputs through CMOS stages about as
# strong as the kit's buf_2; the pins of the SPI and the reset come from pads through a
# buf_4; every output drives an analog block's CMOS input or a pad buffer, 10 fF with its wire.
set sync_inputs  [get_ports {bb_early bb_late pk_high qmon_high}]
set async_inputs [get_ports {ref_tick spi_sclk spi_csn spi_mosi}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $sync_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports ref_tick]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {spi_sclk spi_csn spi_mosi rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 [all_outputs]

# bb_early, bb_late, pk_high and qmon_high leave flops of the analog side clocked by clk_ctl
# ahead of the logic's clock tree: a TSPC or sense-amplifier stage and its wire take 0.3 to
# 2.7 ns after the edge (about 30 % of the period at most), so the logic's input register
# sees them as synchronous data.
set_input_delay -clock clk_ctl -max [expr {0.30 * $clk_period}] $sync_inputs
set_input_delay -clock clk_ctl -min 0.30 $sync_inputs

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
