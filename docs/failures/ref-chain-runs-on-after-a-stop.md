# Loss of reference: the reference chain counts on after the incoming clock stops

**What failed.** A stopped incoming clock was never flagged on the chip. The bench of the
reference chain on transistors with the clock stopping (benches/ref_stop.py, row
ref_stop_ticks: `signoff sim signoff/iresclk.toml refstop --corner CORNER -j 2`, commit
9307b6a, schematic) gave 4 level changes of ref_tick from 20 to 80 ns after the stop at tt,
slow and fast, whether the clock stopped to its common mode or held its last levels; ref ran
on at 233 to 267 MHz (14 to 16 rising edges in those 60 ns). lor_det flags a loss only after 4
clk_ctl cycles with no level change of ref_tick (rtl/lor_det.sv), so lor never rose. The
logic bench did not see it: its plant's ref_tick held at the stop. The same case on a plant
whose reference chain counts on (a scratch driver of benches/logic/bench.py's
loss_of_reference case with model/plant.py's chain_gate_s set to inf, 2026-12-22, not
committed): lor never rose in any of its stops, injection was gated only by the loss of lock
29 to 33 comparison cycles after the stop, and the stop during band search moved the bank
code once.

**Cause.** Two things in the chain, either of which keeps ref_tick changing level:
- cml_div2 runs free with no clock (4.06 to 4.75 GHz, docs/results/div.md), and its clock
  input is AC-coupled (cml_buf's 55 fF into 20 kohm, then the divider's own coupling), so a
  clock stopped at any levels leaves it with no differential input within a nanosecond or two.
  An offset in the divider's clock bias does not stop it: with the clock devices' gates split
  by 30 to 125 mV (a split replica bias, scratch runs of the front end, 2026-12-22) it still
  ran free at 0.37 to 0.62 V pp, the clock devices near their triode edge steering little.
- With the divider stopped instead (its clock bias pulled to ground after the stop, scratch
  runs), cml2cmos's AC-coupled, self-biased stages rest at their threshold, out sits at
  mid-rail (0.69 to 0.80 V), and the first tspc_div2, clocked at mid-rail, rings on its own:
  12 / 19 / 39 level changes of its output in 35 ns at slow / tt / fast.

**Fix (applied).** A presence detector of the incoming clock, ref_det (analog/ref_det.spice:
a class-C rectifier on the pins, AC-coupled, against a replica of itself at rest, with a
continuous-time comparator), enables cml2cmos's output stage, now a NAND2 (analog/cml2cmos.spice,
port en). Once the clock is gone, ok falls within 1.40 to 1.89 ns and the TSPC counter's clock
is held at the rail, whatever the divider and the converter's first stages do behind it. The
oscillator chain keeps the same output stage with its enable tied to the supply, so the two
chains keep one delay. The refstop bench then gives 0 level changes at every corner, both
ways of stopping (docs/results/ref_stop.md). The model's plant now does what the chain does
after a stop: it counts on at twice the divider's free-running frequency until the gate holds
(model/plant.py, REF_CHAIN_FREE_HZ, REF_CHAIN_GATE_S), and the logic bench stops the clock at
32 phases across a ref_tick period and at two stops aimed at ref_tick's level changes, the
figure being the worst of them.
