# The logic through the OpenROAD flow: results

`iresclk_ctrl` (rtl/*.sv) through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2; OpenROAD 26Q2, Yosys 0.69 with read_slang) by one short
script, `flow/run.py` (signoff bench `flow`, `make flow`), then judged on the routed design:

| step | what runs | where |
|---|---|---|
| flow | synthesis, floorplan, placement, clock tree, timing repair at slow and fast, routing, fill cells, final GDS | flow/config.mk, flow/iresclk_ctrl.sdc, flow/post_cts.tcl, flow/make_tracks.tcl, flow/fastroute.tcl |
| timing | OpenSTA (openroad) on 6_final.odb with the flow's OpenRCX parasitics, one session at the kit's slow Liberty (1.08 V, 125 C) and one at its fast (1.32 V, -40 C), the SDC with the tree built | flow/sta.tcl |
| power | the logic bench's case cold_start on the routed netlist (Icarus, the kit's cell models, zero delay), its VCD read by OpenSTA at the typical Liberty (1.20 V, 25 C) | benches/logic/bench.py --gate, flow/sta.tcl |
| DRC | the kit's KLayout deck, every table (run_drc.py: main rules, density, the extra rules) on 6_final.gds | flow/run.py |
| LVS | the kit's KLayout LVS (run_lvs.py --run_mode=deep), 6_final.gds against the routed netlist written as CDL with the kit's cell CDL | flow/run.py |

## Rows (iresclk specification, section Checks)

Run: the bench `flow` in the CI run of commit 866f7af (2026-12-19, `time bash .ci/run` in a
fresh clone, `signoff run signoff/iresclk.toml`; run folder build/signoff/iresclk/spec/flow/tt
of that clone, kept in /work/runs/ci-866f7af-iresclk; 6 min 42 s wall beside the other
benches, 11.8 core-minutes). Source: the **routed logic** (the flow's netlist, layout and
parasitics); no transistor corner bears on it. The same slack, route, DRC and LVS figures came
from two runs by hand on the working tree before that commit (`python3 flow/run.py --workdir
/tmp/flowrun --cores 2`, and `signoff sim signoff/iresclk.toml flow`), whose power, 2.613 mW,
was from the model's earlier tt parameter file.

| row | figure | limit | status |
|---|---|---|---|
| flow_setup | +1.624 ns (slow; fast +1.847) | at least 0 | met |
| flow_hold | +0.070 ns (fast; slow +0.212) | at least 0 | met |
| flow_route | 0 violations | 0 | met |
| flow_drc | 0 errors (and 8 of the global density minimums, below) | 0 | met |
| flow_lvs | 0 unmatched items (netlists match: 39 circuits, 2034 nets, 1701 instances, 257 pins) | 0 | met |
| logic_power | 2.615 mW at typical | printed | stretch row |

With the lock bench's 19.48 mW at tt this puts the goal total_power_mw at 22.10 mW
(signoff's goals check: 22.096, at most 32, met).

What the figures mean:
- Slack is the worst over every path group at the corner (register to register, the ports,
  the reset's recovery and removal, the asynchronous inputs' bound), with the SDC's 5 %
  derate on cells and nets (early 0.95, late 1.05), 100 ps of setup and 30 ps of hold
  uncertainty, clocks propagated through the built tree. check_setup finds no unconstrained
  endpoint at either corner.
- The worst setup path at slow is rst_n's bound of 2 ns to the reset synchroniser (slack
  1.62 ns); in the clock's own group the worst setup slack at slow is 4.88 ns of the 9.14 ns
  period (a flag's register to its output port, with 30 % of the period outside), and the
  reset's recovery 6.11 ns. The worst hold path at fast is inside the reset synchroniser,
  its first flop into its second (0.070 ns; the reset's removal into the bank filter is
  0.248 ns); the flow repaired hold to a margin of 50 ps.
- The parasitics are the flow's OpenRCX extraction with the platform's single (nominal)
  rules file; the slow and fast corners differ in their Liberty only, and the 5 % derate
  stands for the wires' spread. No SPEF at minimum and maximum RC was made.
- drc_global_density: the kit's rules of minimum global layer density (AFil.g, M1.j to M5.j,
  TM1.c, TM2.c, "Min. global ... density") judge a whole chip after its fill; the kit's own
  filler fills only inside a seal ring, and this block is neither a chip nor filled. The
  bench prints their 8 items as `drc_global_density` and does not count them in drc_errors.
  Every other rule of the deck counts, the local density windows included; none fired.
- Power: 52 % in the flip-flops (their clock pins, 222 flops), 46 % in the clock tree,
  2 % in the rest; leakage 0.34 uW. The activity is that of the cold start: 21.7 us of
  simulated time (2,373 clk_ctl cycles) from reset through bias, the amplitude loop, band
  search and injection to lock, held for 300 cycles; the case ran on the routed netlist with
  every check passing (gate_failures = 0), and every one of the 5,849 pins was annotated
  from its VCD. The logic bench's clock is 9.142 ns (109.39 MHz), 0.01 % from clk_ctl.

## What makes each row fail

- flow_setup, flow_hold: a negative slack; no slack figure at all (the row then fails as not
  measured) when an endpoint is unconstrained (docs/failures/flow-sdc-async-inputs-unconstrained.md)
  or a timing session's number is not finite.
- flow_route: the router's last count; no count in its log is an error.
- flow_drc: every item of the merged report but the global density minimums; a run that
  does not finish, or leaves no merged report, is an error.
- flow_lvs: unmatched items of the cross-reference. Checked by hand on the CI run's layout
  (2026-12-19, /tmp/lvsbad): with one buffer instance left out of the CDL, run_lvs.py exited
  0 with "Comparison mode: FAIL (netlists do not match)" and count_lvs gave 6 unmatched items.
- logic_power (and with it the goal): no figure unless the routed netlist's cold start passed
  and every pin had its activity.

## The design

1,701 cells in the routed netlist (1,614 after synthesis, 222 of them flip-flops), on a die of
279.75 x 279.75 um (core utilisation 40 %, the platform's power ring inside a margin of
17.5 um). The clock tree: buffers of 8 sinks at most (the kit's fanout limit), three levels,
0.60 ns of insertion delay at slow, 0.15 ns of setup skew in the flow's final report. Settings and the reason for each:
flow/config.mk. The constraints: flow/iresclk_ctrl.sdc (bb_early, bb_late, pk_high and
qmon_high synchronous with 30 % of the period outside, the SPI pins and ref_tick asynchronous
into two-flop synchronisers with a 2 ns bound and no hold check, rst_n likewise, outputs with
30 % outside and a hold check, 10 fF loads).

## Cost

In the CI run: 6 min 42 s wall, 11.8 core-minutes (the bench's own cost line: user + sys of
its process and its children): the flow 3.7 minutes wall, timing, the gate-level cold start
and power under 20 s together, the DRC 2.6 minutes (its extra rules run on one thread), the
LVS 24 s. By hand on an idle machine: 7 min 17 s wall with 2 threads, 12.8 core-minutes.

## The plot

docs/plots/logic_layout.png: the final GDS drawn by KLayout with the platform's layer
colours (`make flow`, or `python3 flow/run.py --plot PNG`).
