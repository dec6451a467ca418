# The logic through the OpenROAD flow: results

`iresclk_ctrl` (rtl/*.sv) through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2; OpenROAD 26Q2, Yosys 0.69 with read_slang) by one short
script, `flow/run.py` (signoff bench `flow`, `make flow`), then judged on the routed design:

| step | what runs | where | threads |
|---|---|---|---|
| flow | synthesis, floorplan, placement, clock tree, timing repair at slow and fast, routing, fill cells, final GDS (no metal fill in the flow) | flow/config.mk, flow/iresclk_ctrl.sdc, flow/post_cts.tcl, flow/make_tracks.tcl, flow/fastroute.tcl | 2 to the clock tree, then `--cores` (NUM_CORES) |
| metal fill | floating fill on the kit's filler datatype (22) of Metal1 to TopMetal2, drawn into a copy of the final GDS (6_final_fill.gds) with klayout.db | flow/metal_fill.py | one process a layer, `--cores` at most |
| timing | OpenSTA (openroad) on 6_final.odb, one session at the kit's slow Liberty (1.08 V, 125 C) and one at its fast (1.32 V, -40 C), the SDC with the tree built: with the flow's OpenRCX parasitics, and again with parasitics extracted with the fill grounded; the slow session also writes the routed netlist as CDL | flow/sta.tcl, flow/routed.tcl, flow/unconstrained.tcl, flow/fill_rc.tcl | 1 each |
| power | the logic bench on the routed netlist (Icarus, the kit's cell models, zero delay; `benches/logic/bench.py --gate`, every case, cold_start into its VCD), the VCD read by OpenSTA at the typical Liberty (1.20 V, 25 C) with the flow's parasitics | benches/logic/bench.py, flow/sta.tcl | 1 |
| DRC | the kit's KLayout deck on 6_final_fill.gds: every rule table in one process (`run_drc.py --mp=1 --disable_extra_rules --no_density`), the antenna deck (`--antenna_only`), the density deck (`--density_only`), and the extra rules (sg13g2_maximal.drc) in 4 processes, each a part of the deck | flow/run.py, flow/drc_split.py | one each, 7 at once at most |
| LVS | the kit's KLayout LVS (run_lvs.py --run_mode=deep), 6_final_fill.gds against the routed netlist's CDL with the kit's cell CDL | flow/run.py | 1 |

Once the GDS exists, the fill runs first (its layers side by side); then the DRC's processes
run on all threads but one, and the timing sessions, the extraction with the fill, the LVS
and the gate-level run with its power session follow one another on the last (flow/run.py,
schedule()); with `--cores 1` everything runs one step at a time. Each step's wall time,
core time (its process with every child it waited for) and threads go to the bench's standard
error and to `profile.csv` in its run folder, the flow's own stages from their logs; each
timing session's slacks and each metal's fill and density go to the standard error too.

## Rows (iresclk specification, section Checks)

Run: `signoff sim signoff/iresclk.toml flow --corner tt -j 1 --out build/sim_flow` at commit
0768c52 (2026-12-20; the bench's command `python3 flow/run.py --cores 8`; 6 min 39 s wall,
20.8 core-minutes; load average 2.3 when it started, up to 9 with other runs while it ran).
The same figures came from the flow of `python3 flow/run.py --workdir build/flow --cores 3` on
the tree before 0768c52 (that run stopped at a slip in the DRC step's report names, mended in
0768c52) and its steps after the flow run again by hand on that run folder with 0768c52's
flow/run.py, the extra deck in 4 parts. Source: the **routed logic** (the flow's netlist, layout and parasitics,
and the filled GDS); no transistor corner bears on it.

| row | figure | limit | status |
|---|---|---|---|
| flow_setup | +1.614 ns (slow, fill grounded; +1.622 with the flow's parasitics; fast +1.843) | at least 0 | met |
| flow_hold | +0.076 ns (fast; slow +0.088 with the fill grounded, +0.117 without) | at least 0 | met |
| flow_route | 0 violations | 0 | met |
| flow_drc | 0 errors: every rule table, the antenna deck (0), the density deck with every metal's global density inside its limits (below), the extra rules; AFil.g printed apart (drc_frontend_density = 1) | 0 | met |
| flow_lvs | 0 unmatched items (1,875 cells in the CDL) | 0 | met |
| logic_power | 3.103 mW at typical | printed | stretch row |

The logic itself changed since the run of d059e33 (2.748 mW, 1,712 cells: the phase
sampler's code read by lock_det, dlf_bank's and dlf_amp's steps on a later ref_tick change,
docs/results/logic.md), so today's figures are of a larger routed logic; the fill and the
DRC's changes move none of the flow's results (below, Profile).

What the figures mean:
- Slack is the worst over every path group at the corner (register to register, the ports,
  the reset's recovery and removal, the asynchronous inputs' bound), with the SDC's 5 %
  derate on cells and nets (early 0.95, late 1.05), 100 ps of setup and 30 ps of hold
  uncertainty, clocks propagated through the built tree, and the worst of the flow's
  parasitics and of those with the fill grounded (below). The worst setup path at slow is
  rst_n's bound of 2 ns to the reset synchroniser (1.614 ns with the fill grounded); the
  worst hold path at fast is inside the SPI data synchroniser (u_regs.mosi_s, 0.076 ns). The
  inputs from the analog side, with their delays from the blocks (below), by hand on the
  same run folder with the flow's parasitics: bb_early and bb_late setup +6.01 ns at slow,
  hold +1.13 ns at slow and +1.46 ns at fast; pk_high setup +7.34 ns, hold +0.22 ns (fast
  and slow); qmon_high (from clk_ctl's falling edge) setup +3.49 ns (fast) and +3.64 ns
  (slow); osc_ph[1:0], now read by lock_det through the input register, setup +7.75 ns and
  hold +0.12 ns (slow).
- The count of unconstrained endpoints is 0 in every session; flow/sta.tcl writes it itself
  (flow/unconstrained.tcl reads check_setup's report: nothing means 0, the sentence and that
  many endpoints mean N, anything else stops the session), and a session without the count
  is an error, not 0 (docs/failures/flow-sta-unconstrained-count-by-absence.md).
- The parasitics are the flow's OpenRCX extraction with the platform's single (nominal)
  rules file, and the same extraction with the metal fill grounded; the slow and fast
  corners differ in their Liberty only, and the 5 % derate stands for the wires' spread. No
  SPEF at minimum and maximum RC was made.
- Power: 48.3 % in the flip-flops (their clock pins, 243 flops), 49.5 % in the clock tree,
  2.2 % in the rest; leakage 0.39 uW; with the flow's parasitics (without the fill). The
  activity is that of the gate-level run's case cold_start (reset through bias, the amplitude
  loop, band search and injection to lock, held for 300 cycles); every case of the logic
  bench passed on the routed netlist (gate_failures = 0) and each of the 6,395 pins was
  annotated from its VCD.

## The SDC's input delays

Every synchronous input's delay and transition come from the block that drives it
(flow/iresclk_ctrl.sdc; docs/failures/flow-sdc-input-delays-guessed.md). The transistor
figures are from `python3 flow/input_delays.py` at d059e33 (schematics of analog/, nominal
devices, one ngspice run at a time, 3.1 core-minutes; the same figures at 94e1674): the
bbpfd deck of benches/blocks/pfd_tb.py with fb leading and lagging ref by 100 ps in turn,
and its comparator resolution deck, each with 10 fF of wire on every output beside the
kit-inverter load. The kit-cell figures are the kit's Liberty at 0.15 ns in and 10 fF out
(flow/liberty.py; tests/test_flow.py holds the SDC to the flop's).

| input | what drives it | slow (-max) | fast (-min) | SDC -max / -min, transition |
|---|---|---|---|---|
| bb_early, bb_late | bbpfd's TSPC retiming flop on clk_rt (clk_ctl through two kit RC stages), then 1 or 2 inverters: clk_rt rising to every change | 3.071 to 3.303 ns (tt 2.333 to 2.479) | 1.746 to 1.843 ns | 3.31 / 1.74 ns; 0.15 / 0.06 ns |
| pk_high | sa_cmp on clk_ctl's rising edge, 0.5 to 0.8 V | 1.289 ns (0.45 V, 0.25 mV) | 0.274 ns at 100 mV less tau ln 12 (tau 22.9 ps): 0.217 ns | 1.29 / 0.21 ns; 0.27 / 0.13 ns |
| qmon_high | the IP's clock gate qmon_gate (a kit nor2b, qmon_clk = NOT clk_ctl while qmon_en; 15 fF out, the comparator's clock and its wire) and sa_cmp, 0.6 to 1.0 V: from clk_ctl's falling edge | 0.236 + 0.897 = 1.133 ns | 0.118 + 0.212 = 0.330 ns | -clock_fall 1.14 / 0.32 ns; 0.27 / 0.13 ns |
| osc_ph[1:0] | a kit sg13g2_dfrbpq_1 a bit on clk_ctl's rising edge, CLK to Q | 0.350 ns | 0.163 ns | 0.36 / 0.16 ns; 0.08 / 0.02 ns |

Before, one guess served all four: -max 2.74 ns (30 % of the period), -min 0.30 ns, from
the rising edge. The detector's outputs come up to 0.56 ns later than that at slow.
(qmon_high's row: `python3 flow/input_delays.py` at 583a33d, the other figures the same as
at d059e33; its gate's delay was taken into 10 fF before, 0.185 / 0.093 ns, -clock_fall 1.09
/ 0.30 ns.) One output has its own delay: qmon_en, the gate's enable, -clock_fall -max
0.30 ns, the gate's B_N to Y delay at the slow Liberty (0.299 ns into 15 fF) and 0.7 ps of
wire, so that it reaches the gate before clk_ctl's falling edge; its hold stays on the
rising edge, -min 0 (flow/iresclk_ctrl.sdc;
docs/failures/qmon-clock-gate-only-in-the-benches.md). With these constraints, `python3
flow/run.py --workdir build/flow --cores 3` at commit 59a0207 (2026-12-20, 12 min 27 s, 22.6
core-minutes, the machine shared) printed setup_slack_ns 1.6256 and hold_slack_ns 0.0776
(the worst of slow, fast and their filled forms) and unconstrained_endpoints 0; on its routed
netlist and parasitics OpenSTA (a session of its own with the SDC) gave qmon_en 2.93 ns
(slow) and 3.64 ns (fast) of setup slack against clk_ctl's falling edge and 1.03 / 0.42 ns of
hold slack against the rising edge, and qmon_high 3.57 / 3.43 ns of setup slack.

## DRC: antenna, fill and the density rules

Every rule of the kit's KLayout DRC counts but AFil.g and GFil.g (below): every rule table,
the density deck, the extra rules and the antenna deck, all on the filled GDS. In the run
above (each deck one process, beside each other):

| deck | wall | items |
|---|---|---|
| every rule table (`main`, one process) | 138 s | 0 |
| antenna (Ant.a to Ant.i, 31 rules) | 48 s | 0 |
| density | 19 s | AFil.g (apart) |
| extra rules (sg13g2_maximal, 272 rules) in 4 parts | 93, 103, 103, 108 s | 0 |

- **Antenna.** Clean: the router's own antenna repair (ORFS repairs after global and after
  detailed routing with the platform's LEF rules; it found no violation either) leaves
  nothing for the kit's deck. The run fails if no report holds the antenna deck's rules, so
  a run without the deck cannot pass as clean.
- **Metal fill.** The flow no longer fills (USE_FILL unset): with the platform's step
  (OpenROAD's density_fill) at the kit's filler limits, Metal2 and Metal3 stayed at 28.1 and
  33.4 % (the run of d059e33), below the kit's 35 %, because the step places its shapes on a
  grid of its own and leaves most of the room between the routes empty
  (docs/failures/flow-drc-metal-density-short.md). flow/metal_fill.py fills the final GDS
  instead, layer by layer: the die (less 0.21 um at its edge), less the drawn shapes and
  pins grown by the fill's space to them (and any no-fill, slit, NoMetFiller or TRANS mark),
  opened by the fill's minimum width, cut by a grid of gaps as wide as the fill-to-fill space
  every maximum fill size plus a gap; a last pass takes out any shape that the kit's filler
  width and space checks flag (the opening leaves a few pieces touching at a corner). The
  fill's space to the drawn metal and the grid's gap come from a ladder of 12 rungs, from
  5 times the minimum space and 7 times the minimum gap down to the minimums: each layer takes
  the sparsest rung that brings it to 45 %, halfway between the metals' 35 and 60 %, so that
  the nearly empty upper metals get their fill far from their wires. The rules it keeps are
  the kit's (tests/test_flow.py holds them to the kit's rule values): Metal1 to Metal5 fill 1
  to 5 um wide (M*Fil.a1, a2), 0.42 um apart (M*Fil.b) and from drawn metal (M*Fil.c), 1 um
  from TRANS (M*Fil.d); TopMetal fill 5 to 10 um (TM*Fil.a, a1), 3 um apart and from drawn
  TopMetal (TM*Fil.b, c), 4.9 um from TRANS (TM*Fil.d); on the kit's 5 nm grid. Each
  metal's global density, as the kit's density deck counts it (drawn and filler, less slits,
  over the die; read again from the filled GDS with klayout.db):

| layer | drawn | platform's fill (d059e33) | flow/metal_fill.py (rung: space to drawn, gap) | global limits (Mn.j, Mn.k; TMn.c, TMn.d) |
|---|---|---|---|---|
| Metal1 | 20.3 % | 38.7 % | **48.8 %** (0.71 um, 0.50 um) | 35 to 60 % |
| Metal2 | 6.4 % | 28.1 % | **47.7 %** (0.71 um, 0.50 um) | 35 to 60 % |
| Metal3 | 5.8 % | 33.4 % | **47.4 %** (0.88 um, 0.61 um) | 35 to 60 % |
| Metal4 | 1.4 % | 37.4 % | **47.9 %** (1.47 um, 1.47 um) | 35 to 60 % |
| Metal5 | 0.9 % | 46.6 % | **48.0 %** (1.76 um, 1.76 um) | 35 to 60 % |
| TopMetal1 | 11.9 % | 34.1 % | **49.1 %** (3.00 um, 3.00 um) | 25 to 70 % |
| TopMetal2 | 12.0 % | 35.4 % | **47.6 %** (3.00 um, 3.00 um) | 25 to 70 % |
| Activ (apart) | 23.8 % | 23.4 % | 23.8 % (not filled) | 35 to 55 % (AFil.g, g1) |
| GatPoly (apart) | 15.1 % | 15.1 % | 15.1 % (not filled) | at least 15 % (GFil.g) |

  (The "drawn" column is this run's routed logic; the platform's fill column is the run of
  d059e33, before the logic's later changes, so its drawn shares differ a little.) The
  kit's local-window rules (M1Fil.h to M5Fil.h: at least 25 %, M1Fil.k to M5Fil.k: at most
  75 %, AFil.g2, g3: 25 to 65 % of Activ, each over any 800 x 800 um window) ran and found
  nothing, but they judge only windows that lie inside the chip, and the die is 279.75 um
  across: on this block they cannot fire (the density deck by hand on the routed logic of
  2229f12 without any fill, Metal2 at 6.6 %, gave M1.j to M5.j, TM1.c, TM2.c and AFil.g, and
  no M2Fil.h). The global
  figures, the whole die, lie inside the local bounds as well (46 to 49 % against 25 to 75 %);
  Activ's 23.8 % would not, which is the front end's shortfall below. The filler rules
  themselves (MnFil.*, TMnFil.*, in the filler tables and the extra rules) are clean.
- **The fill and the timing.** The flow's parasitics do not see the fill: OpenRCX takes no
  account of fill shapes (with the platform's fill in the database, the extraction was the
  same to the byte), and the fill is drawn after the extraction anyway. So flow/fill_rc.tcl
  extracts the routed design again with every fill box a shape of the ground net VSS, which
  OpenRCX does see, and the slow and fast sessions run again on those parasitics. A floating
  shape couples less than a grounded one (grounding a conductor only raises the others'
  capacitance), so these parasitics bound the fill's added capacitance from above; OpenSTA
  has no coupling delay, so what the fill adds between two nets counts as capacitance to
  ground on each. The nets' total capacitance rises by 15 % (6.48 to 7.46 pF; 11 % on the
  median net, 88 % on the most), and the slacks move by at most 29 ps:

| session | setup | hold |
|---|---|---|
| slow, flow's parasitics | +1.622 ns | +0.117 ns |
| slow, fill grounded | +1.614 ns | +0.088 ns |
| fast, flow's parasitics | +1.846 ns | +0.076 ns |
| fast, fill grounded | +1.843 ns | +0.076 ns |

  flow_setup and flow_hold take the worst of the four. The power at typical with the fill
  grounded is 3.125 mW against 3.103 mW (+0.7 %, by hand from the same run folder); the row
  keeps the flow's parasitics, since grounded fill overstates what floating fill adds.
- **The fill and the LVS.** The kit's LVS joins filler shapes to their metal; floating, they
  touch no net and form no device, and the comparison matches (0 unmatched items).
- **Apart.** Only AFil.g and GFil.g, the minimum global Activ and GatPoly densities, by name
  (flow/run.py, DRC_APART; printed as drc_frontend_density): no step fills a front-end layer,
  and the kit's Activ and GatPoly filler (its filler.py) fills only inside a seal ring, that
  is on a whole chip. Every other rule counts, the metals' global and local minimums and
  maximums included. GatPoly is at 15.1 %, just above its 15 %, so GFil.g did not fire here.

## The extra-rule deck in parts

The kit's extra-rule deck (sg13g2_maximal.drc) is one KLayout script of 575 layer
derivations and 272 rules; in deep mode it runs on one thread (KLayout's threads did not
shorten it), 340 to 370 s on this design, and it can start only once the final GDS exists:
it was the bench's tail. flow/drc_split.py cuts it, at run time into the run folder, into 4
parts: each part is the deck's whole set-up, a share of its rules, and only the derivations
that those rules need, in the deck's order. Rules go to the parts greedily, the dearest first,
each to the part whose cost grows least, from a table of the statements that take half a
second or more (the deck timed statement by statement on this design's filled layout, 350 s
in all: the latch-up rule LU.a alone 87 s, LU.d1 48 s, the derivations size_Cont 44 s and
Abut_PWell_Tie_NAct 29 s). The split reads the deck by its form (derivations one line each,
rules from `-> ... do` to `end.().output(...)`, rules under a switch each kept under its
switch) and fails, with no DRC figure, on a deck it cannot read; each part must end with the
deck's closing line and its report must hold every rule of the part. The parts ran in 93 to
108 s each in the run above; the part with LU.a holds that rule alone.

Counted the same: a scratch copy of a filled GDS (the routed logic of the run of 2229f12,
its platform fill taken out and filled again by flow/metal_fill.py as committed in 0768c52)
with 14 planted violations in 13 rules of the extra deck (shapes drawn into the copy: fill too narrow and too
close, metal too small, a Metal3 square too wide for no slit, P+ Activ in NWell with no tie
within 20 um, a GatPoly speck, NWell too narrow, fill near a TRANS mark; not committed), the
deck run by hand three ways with the switches that run_drc.py gives it (one thread, the
recommended rules on):

| rule | deep, one process (344 s) | flat, one process (239 s) | deep, 4 parts (83, 91, 88, 86 s) |
|---|---|---|---|
| Gat.e | 1 | 1 | 1 |
| LU.a | 1 | 1 | 1 |
| M1.d | 1 | 1 | 1 |
| M3Fil.b | 1 | 1 | 1 |
| M3Fil.d | 1 | 1 | 1 |
| M4.d | 1 | 1 | 1 |
| M4Fil.d | 1 | 1 | 1 |
| M5Fil.b | 1 | 1 | 1 |
| M5Fil.d | 1 | 1 | 1 |
| NW.a | 1 | 1 | 1 |
| Slt.c.M3 | 1 | 1 | 1 |
| TM1Fil.a | 2 | 2 | 2 |
| TM1Fil.b | 1 | 1 | 1 |
| every other of the 272 rules | 0 | 0 | 0 |

Every part held at least one of the planted rules (LU.a alone in its part). An earlier
version of the fill, whose pieces touched at corners, gave the same 56 items in deep and in
flat mode (M2Fil.a1 12, M2Fil.b 13, M3Fil.a1 22, M3Fil.b 5, M4Fil.a1 4). The flow keeps the
kit's deep mode and runs the parts; flat mode was faster in one process (239 s) but the
split's parts in deep mode take less than either.

## What makes each row fail

- flow_setup, flow_hold: a negative slack in any of the four sessions; no slack figure at all
  (the row then fails as not measured) when an endpoint is unconstrained, when a timing
  session wrote no count of them (docs/failures/flow-sdc-async-inputs-unconstrained.md,
  docs/failures/flow-sta-unconstrained-count-by-absence.md), or when a number is not finite;
  a fill that left no boxes, or an extraction with the fill that wrote no SPEF, is an error.
- flow_route: the router's last count; no count in its log is an error.
- flow_drc: every item of every report but AFil.g and GFil.g; a run that does not finish, a
  deck that failed (run_drc.py logs it and goes on), a deck without its log or report, a
  report that cannot be read, no report with the antenna deck's rules, a part of the extra
  deck that does not end with the deck's closing line or whose report lacks one of its
  rules, a deck that flow/drc_split.py cannot read, or a fill step that failed (a GDS it
  cannot read, one that already holds fill, a fill point off the kit's grid) is an error.
- flow_lvs: unmatched items of the cross-reference. Checked by hand on the CI run's layout of
  866f7af (2026-12-19): with one buffer instance left out of the CDL, run_lvs.py exited 0 with
  "Comparison mode: FAIL (netlists do not match)" and count_lvs gave 6 unmatched items.
- logic_power (and with it the goal): no figure unless the gate-level run passed and every pin
  had its activity.

## The design

1,875 cells in the routed netlist, 243 of them flip-flops, on a die of 279.75 x 279.75 um (core
utilisation 40 %, placement density 0.45, the platform's power ring inside a margin of
17.5 um). Settings and the reason for each: flow/config.mk and flow/fastroute.tcl. The
placement density went from 0.60 to 0.45 and the global router's layer adjustments from 0.3
on every layer to 0.6 (Metal2), 0.5 (Metal3) and 0.3 (Metal4, Metal5): the detailed router
took 19 iterations and 6.6 minutes on 2 threads before, 3 to 4 iterations and 2.9 then (the
logic of d059e33; 2.5 minutes on 3 threads for today's, 4 iterations).

## Profile

The bench on 8 threads, under signoff (`signoff sim signoff/iresclk.toml flow --corner tt -j 1
--out build/sim_flow`, the bench's command `python3 flow/run.py --cores 8`). "Before" is the
run of 2229f12 (2026-12-20; load average 2.1 when it started, 5.4 to 5.7 from other runs while
it ran), "after" the run of 0768c52 above (load average 2.3 when it started, up to 9 with other
runs while it ran). Wall and core seconds of each step from the bench's profile.csv (a step's
process with every child it waited for), the flow's stages from their logs; the two runs route
different logic (1,712 and 1,875 cells), and the gate-level run now runs every case.

| step | before: threads | wall s | core s | after: threads | wall s | core s |
|---|---|---|---|---|---|---|
| flow: synthesis | 1 | 10.1 | 9.9 | 1 | 7.1 | 7.0 |
| flow: floorplan, placement | 8 | 49.7 | 196.4 | 2 | 12.9 | 16.7 |
| flow: clock tree | 8 | 12.4 | 15.3 | 2 | 11.8 | 12.9 |
| flow: global route | 8 | 24.1 | 94.8 | 8 | 25.3 | 90.2 |
| flow: detailed route | 8 | 91.7 | 323.3 | 8 | 132.7 | 340.6 |
| flow: fill cells, metal fill, report, GDS | 8 | 20.9 | 22.6 | 8 | 12.1 | 12.5 |
| flow (the make calls, all stages) | 8 | 252.7 | 710.2 | 2, then 8 | 242.6 | 525.1 |
| metal fill (flow/metal_fill.py) | | | | 8 (7 layers) | 11.2 | 22.0 |
| timing: slow and fast; the extraction with the fill; slow and fast with it | 1 | 2.0 | 2.0 | 1 | 8.0 | 7.6 |
| LVS | 1 | 74.9 | 74.5 | 1 | 71.5 | 66.5 |
| gate-level run, power | 1 | 8.1 | 8.0 | 1 | 62.5 | 62.1 |
| DRC: every rule table | 4 processes with the others, each table its own | | | 1 | 138.4 | 131.1 |
| DRC: antenna; density | (in the above) | | | 1; 1 | 47.5; 19.3 | 44.7; 17.5 |
| DRC: extra rules | 1 (in the above) | 367.9 | about 368 | 4 parts | 93.4, 102.8, 103.2, 107.5 | 369.1 |
| DRC, all of it | 4 | 372.3 | 892.1 | 7 | 138.4 | 562.4 |
| **bench** | | **625 (10 min 25 s)** | **1,689 (28.1 core-min)** | | **399 (6 min 39 s)** | **1,248 (20.8 core-min)** |

After the flow (242.6 s to the GDS) and the fill (11.2 s), the DRC's 7 processes start
together and end by 392 s (the rule tables last, 138 s), and on the eighth thread the timing,
the LVS and the gate-level run end at 397 s: the two branches end within 5 s of each other,
and the bench's wall is the flow, 61 %, and about 2.5 minutes after it. What changed:
- the extra-rule deck in 4 parts (flow/drc_split.py, above): 368 s on one thread before,
  93 to 108 s each now, 369 core-s as before;
- every rule table in one KLayout process instead of one process a table: run_drc.py with
  one worker derives the layers once (138 s and 131 core-s, against some 520 core-s for the
  39 processes before, most of each the KLayout start and the layout's load);
- synthesis to the clock tree on 2 threads (the global placer's OpenMP threads spun on 8:
  3_1 and 3_3 took 36 s and 181 core-s before, 6.4 s and 9.5 now);
- ORFS settings that change no result (flow/config.mk): SKIP_REPORT_METRICS = 1 (no metrics
  reports between the stages) and no static IR-drop analysis in the final report
  (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty). The flow with and without them on the same
  tree (make by hand, 3 threads, the same two calls): every stage's database has the same
  hash (the flow's own table of sha1 sums, 1_synth to 6_1_fill), 6_final.odb, 6_final.def and
  6_final.v are the same to the byte, 6_final.spef but for its date, 6_final.gds has the same
  shapes on every layer (its header's time differs); the stages took 222 s against 266 s of
  tool time (3_4 1 s against 4, 4_1 12 against 17, 5_1 32 against 36, 6_report 5 against 13).
  The platform's metal fill step is gone too (USE_FILL unset; 2.6 s).
- the time-out (30 minutes in signoff/iresclk.toml) leaves a machine twice as slow room.

On 3 threads by hand (`python3 flow/run.py --workdir build/flow --cores 3` on the tree of
0768c52 before that commit, the machine shared with other runs): the flow 279 s (66 s to the
clock tree on 2 threads, 213 s routing to the GDS on 3), the fill 10 s; with 2 DRC processes
the extra-rule deck ran there in one part (367 s, the run's tail).

## The logic's supply current (flow/logic_current_tt.csv)

A load model of the routed logic on vddd for the lock bench, where the logic runs as RTL
under d_cosim and draws nothing: the current that the routed logic draws from vddd (returned
to vss) over one clk_ctl cycle in the locked state, 200 rows of 0.0457 ns from clk_ctl's
rising edge at the logic's clock pin. Generator `flow/logic_current.py` (`make
logic-current`, from the run folder of `make flow` or the bench), on the run of d059e33 (the
logic before its later changes: today's routed logic draws 3.103 mW at typical in its whole
cold start, against that run's 2.748 mW; the file was not made again here, since the fill
and the DRC's changes move none of the routed logic's power):

| figure | value |
|---|---|
| window | 295 clk cycles of the gate-level cold start, from 4 cycles after lock rises to its end |
| mean | 2.2772 mA (2.7327 mW at 1.2 V; OpenSTA's power of the same window 2.7327 mW, 0.000 % apart, checked within 2 %) |
| peak | 134.8 mA at 4.98 ns (the falling clock edge through the tree), 85.0 mA at 0.46 ns (the rising) |
| charge | 20.8 pC a cycle: 10.0 pC within 1 ns of the rising edge, 10.5 pC within 1 ns of the falling |
| 109.375 MHz | 0.072 mA (peak amplitude) |
| **218.75 MHz** | **4.494 mA** |
| 328.125 MHz, 437.5 MHz | 0.148 mA, 4.386 mA |

How it is made: the VCD of the gate-level run is cut to its locked window; OpenSTA at typical
(the routed database, OpenRCX parasitics, the SDC with the tree built) gives each instance's
internal, switching and leakage power for that window, and each pin's activity, latest
arrival and transition time. Each instance's switching energy goes onto its output's rising
transitions (the charge C*V that vddd delivers), its internal energy over its pins'
transitions in proportion to the Liberty's internal energy of each, its leakage evenly; each
transition's charge is a rectangle as wide as its transition time, centred on its arrival
(a falling clock edge's half a period on), folded into one period. The current is nearly all
in the clock tree's two edges, so its 218.75 MHz content is about twice its mean and its
109.375 MHz content small (the two edges carry about equal charge). It is an estimate and
says so in its first lines: no glitches (zero-delay run), a rectangle for each transition's
real shape, the latest arrival of each pin, the mean cycle only, not the charge of the
logic's input nets (drawn by the blocks that drive them), no supply resistance or
decoupling. tests/test_flow.py checks the generator on a synthetic VCD and energy table with
a known answer, and that a missing or garbled input fails.

## The plot

docs/plots/logic_layout.png: the final GDS drawn by KLayout with the platform's layer
colours (`make flow`, or `python3 flow/run.py --plot PNG`, now the filled GDS); not redrawn
for this run.
