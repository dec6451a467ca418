# The logic through the OpenROAD flow: results

`iresclk_ctrl` (rtl/*.sv) through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
`$FLOW_HOME`, platform ihp-sg13g2; OpenROAD 26Q2, Yosys 0.69 with read_slang) by one short
script, `flow/run.py` (signoff bench `flow`, `make flow`), then judged on the routed design:

| step | what runs | where | threads |
|---|---|---|---|
| flow | synthesis, floorplan, placement, clock tree, timing repair at slow and fast, routing, fill cells, the platform's metal fill of Metal1 to TopMetal2 over the whole die (OpenROAD's density_fill, through the flow's hook after its own fill step), final GDS | flow/config.mk, flow/iresclk_ctrl.sdc, flow/post_cts.tcl, flow/make_tracks.tcl, flow/fastroute.tcl, flow/density_fill.tcl, flow/fill.json | 2 to the clock tree, then `--cores` (NUM_CORES) |
| front-end fill | the kit's filler (its KLayout script filler.py, unchanged, Activ and GatPoly only) on the final GDS, which it fills inside a seal ring's hole: a frame on EdgeSeal (39/0) along the die's edge, 0.4 um wide, drawn into a scratch copy for it and taken out of its output again; 6_final_fill.gds | flow/run.py (frontend_fill) | 1 |
| timing | OpenSTA (openroad) on 6_final.odb, one session at the kit's slow Liberty (1.08 V, 125 C) and one at its fast (1.32 V, -40 C), the SDC with the tree built: with the flow's OpenRCX parasitics, and again with parasitics extracted with the metal fill grounded; the slow session also writes the routed netlist as CDL | flow/sta.tcl, flow/routed.tcl, flow/unconstrained.tcl, flow/fill_rc.tcl | 1 each |
| power | the logic bench on the routed netlist (Icarus, the kit's cell models, zero delay; `benches/logic/bench.py --gate`, every case, cold_start into its VCD), the VCD read by OpenSTA at the typical Liberty (1.20 V, 25 C) with the flow's parasitics | benches/logic/bench.py, flow/sta.tcl | 1 |
| DRC | the kit's KLayout deck on 6_final_fill.gds: every rule table in one process (`run_drc.py --mp=1 --disable_extra_rules --no_density`), the antenna deck (`--antenna_only`), the density deck (`--density_only`), and the extra rules (sg13g2_maximal.drc) in up to 4 processes, each a part of the deck | flow/run.py, flow/drc_split.py | one each; 7 at once on 8 threads, 3 on 4 |
| LVS | the kit's KLayout LVS (run_lvs.py --run_mode=deep), 6_final_fill.gds against the routed netlist's CDL with the kit's cell CDL | flow/run.py | 1 |

Once the GDS exists, the front-end fill runs first; then the DRC's processes run on all
threads but one (the rule tables and the extra-rule deck's parts first, the antenna and
density decks after them where there are not threads for all), and the timing sessions, the
extraction with the metal fill, the LVS and the gate-level run with its power session follow
one another on the last (flow/run.py, schedule()); with `--cores 1` everything runs one step
at a time. Each step's wall time, core time (its process with every child it waited for) and
threads go to the bench's standard error and to `profile.csv` in its run folder, the flow's
own stages from their logs; each timing session's slacks, each layer's global density from
the density deck's table and the items of each rule that has any go to the standard error
too.

## Rows (iresclk specification, section Checks)

Run: `python3 flow/run.py --workdir build/flow2 --cores 4` at commit f7c6f55 (2026-12-20, by
hand, not under signoff; 8 min 53 s wall, 22.7 core-minutes, the machine shared with two other
workloads, load average 6 to 7). Source: the **routed logic** (the flow's netlist, layout and
parasitics, and the filled GDS); no transistor corner bears on it.

| row | figure | limit | status |
|---|---|---|---|
| flow_setup | +1.613 ns (slow, metal fill grounded; +1.622 with the flow's parasitics; fast +1.843) | at least 0 | met |
| flow_hold | +0.071 ns (slow, metal fill grounded; +0.117 without; fast +0.076) | at least 0 | met |
| flow_route | 0 violations | 0 | met |
| flow_drc | **1 error: AFil.g** (minimum global Activ density, 30.89 % against 35 %, a rule of a whole chip; below); every other rule of every rule table, the antenna deck (drc_antenna = 0), the density deck and the extra rules 0 | 0 | **unmet** (on signoff/pending) |
| flow_lvs | 0 unmatched items (1,875 cells in the CDL) | 0 | met |
| logic_power | 3.105 mW at typical | printed | stretch row |

The CI run of 0068089 (2026-12-21, `.ci/run` in a fresh clone: the bench `flow` under signoff on
8 threads, 8.0 min and 25.9 core-minutes on a machine about twice as slow as on the days of the
runs below) routed the present logic (the lock detector's new rule, the sequencer's relock, the
registers CFG and RELOCKS, and the SDC's own output delay for qmon_en): 1,906 cells; setup
+1.602 ns, hold +0.0874 ns (both worst over slow and fast, with and without the fill grounded),
0 route violations, flow_drc 1 (AFil.g: Activ 30.10 %), drc_antenna 0, LVS 0, every case of
the logic bench on the routed netlist passed (gate_failures 0), logic_power 2.931 mW. Those are
the figures of the README's table; the table above and the sections below are of the run of
f7c6f55 on the logic before those changes.

The routed logic is the one of 0768c52 (rtl/ and the flow's settings unchanged since but the
fill; the same 1,875 cells and the same slacks with the flow's parasitics; the fill changes
no database of the flow before 6_1_fill.odb, and neither the netlist nor the SPEF: OpenRCX
does not see fill shapes). What changed is the fill (the platform's metal
fill over the whole die, the kit's own Activ and GatPoly fill) and the DRC figure, which now
counts every item: before, AFil.g was printed apart (drc_frontend_density) and flow_drc read 0
(docs/failures/flow-drc-figure-left-out-afil-g.md). The hold slack with the fill grounded is
17 ps lower than with the project's own fill before (0.088 ns): the platform's fill comes to
0.42 um of the routes on Metal1 to Metal3, and the fill grounded adds 22 % to the nets'
capacitance (15 % with the project's own fill, in the run of 81c52d7 below).

What the figures mean:
- Slack is the worst over every path group at the corner (register to register, the ports,
  the reset's recovery and removal, the asynchronous inputs' bound), with the SDC's 5 %
  derate on cells and nets (early 0.95, late 1.05), 100 ps of setup and 30 ps of hold
  uncertainty, clocks propagated through the built tree, and the worst of the flow's
  parasitics and of those with the metal fill grounded (below). The worst setup path at slow
  is rst_n's bound of 2 ns to the reset synchroniser (1.613 ns with the fill grounded); the
  worst hold path is osc_ph[1] to its input register at slow with the fill grounded
  (0.071 ns), then inside the SPI data synchroniser at fast (u_regs.mosi_s, 0.076 ns). The
  inputs from the analog side, with their delays from the blocks (below), by hand on the run
  folder of 0768c52 with the flow's parasitics (not run again here): bb_early and bb_late
  setup +6.01 ns at slow, hold +1.13 ns at slow and +1.46 ns at fast; pk_high setup
  +7.34 ns, hold +0.22 ns (fast and slow); qmon_high (from clk_ctl's falling edge) setup
  +3.49 ns (fast) and +3.64 ns (slow); osc_ph[1:0], read by lock_det through the input
  register, setup +7.75 ns and hold +0.12 ns (slow).
- The count of unconstrained endpoints is 0 in every session; flow/sta.tcl writes it itself
  (flow/unconstrained.tcl reads check_setup's report: nothing means 0, the sentence and that
  many endpoints mean N, anything else stops the session), and a session without the count
  is an error, not 0 (docs/failures/flow-sta-unconstrained-count-by-absence.md).
- The parasitics are the flow's OpenRCX extraction with the platform's single (nominal)
  rules file, and the same extraction with the metal fill grounded; the slow and fast
  corners differ in their Liberty only, and the 5 % derate stands for the wires' spread. No
  SPEF at minimum and maximum RC was made.
- Power: 48.2 % in the flip-flops (their clock pins, 243 flops), 49.5 % in the clock tree,
  2.3 % in the rest; leakage 0.39 uW; with the flow's parasitics (without the fill). The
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

## DRC: every item counts

drc_errors is every item of every report of the kit's KLayout DRC on the filled GDS: every
rule table, the antenna deck, the density deck and the extra rules; nothing is set apart
inside the figure, and a rule that cannot be met on the block stands on signoff/pending
with its reason instead. In the run above (the rule tables and the extra-rule deck's two
parts side by side on 3 threads, the antenna and density decks after the rule tables):

| deck | rules it ran (from its log) | wall | items |
|---|---|---|---|
| every rule table (`main`, one process) | 591 (590 categories in its report: MIM.gR and Seal.l write theirs only on a finding) | 145 s | 0 |
| antenna (Ant.a to Ant.i) | 9 (31 categories, per layer) | 45 s (after the rule tables) | 0 |
| density | 37 | 20 s (after the antenna deck) | 1 (AFil.g) |
| extra rules (sg13g2_maximal, 272 rules) in 2 parts | 272 (read from the deck; each part's report holds each of its rules, 135 and 137) | 201, 203 s | 0 |

Each run must show what it ran (flow/run.py): a report that holds no rule, or a log that
names no rule it ran, fails the bench with no DRC figure; every rule that the rule tables'
or the antenna deck's log says it ran ('Executing rule NAME') must be a category of its
report (by its name, or its name and a suffix such as Ant.b_Metal1, in any case: the tables
log seal.b for Seal.b), but MIM.gR and Seal.l, which the kit's tables write only on a
finding (a chip's total MIM area over its maximum; shapes outside a seal ring, judged only
where there is one). The density deck writes every density rule only on a finding, so a
clean density report shows nothing of them: its log must name every global and local density
rule as run and give each layer's density with its limits in its table, and each global rule
must have an item in the report exactly where that table puts its layer beyond its limit
(within the table's two decimals of a limit, either way). tests/test_flow.py holds these
checks to a report with no rule, a rule that ran and is missing, a density log without its
table or a layer, and a report that lost or gained a density finding.

**Fill.** The metals are filled by the platform's own fill step over the whole die, and the
front end by the kit's own filler:
- The flow's fill step (ORFS scripts/density_fill.tcl, USE_FILL) calls `density_fill -rules
  $FILL_CONFIG` with no `-area`, and OpenROAD fills the core only: the margin between the
  core and the die's edge (17.5 um, the platform's power ring; 22.8 % of the die) stayed
  empty on Metal1 to TopMetal2. That, not the step's grid of shapes, is why Metal2 and Metal3
  stayed at 28.1 and 33.4 % in the run of d059e33 (docs/failures/flow-fill-core-only.md).
  flow/density_fill.tcl, run by the flow's hook after that step (POST_DENSITY_FILL_TCL;
  USE_FILL stays unset, so the stock step only copies the routed database), runs the same
  command with `-area` set to the die less 1.5 um at each side (half the widest fill-to-fill
  space of the rules, TopMetal's 3 um, so that a neighbour's fill across the block's edge
  keeps the space too; density_fill does not use the rules' space_to_outline).
- The rules: the platform's own fill.json (Metal1 to Metal5 shapes of 2 x 5 um only, 1.2 um
  apart and 1.0 um from other metal) over the whole die left Metal1 to Metal4 below 35 %
  (below). flow/fill.json is the same file with the kit's filler limits on Metal1 to Metal3
  (rules MnFil.a1, a2: 1 to 5 um wide; MnFil.b, MnFil.c: 0.42 um to other fill and to drawn
  metal: 5 um squares, then bars 1 um wide), squares 1 um apart on Metal4 and Metal5, and the
  platform's TopMetal rules unchanged (tests/test_flow.py holds every shape and space of it to
  the kit's rule values as its decks read them).
- The front end: the kit's filler (filler.py, which runs its macro
  sg13g2_filler_ActGatP.lym) fills Activ and GatPoly inside a seal ring's hole
  (EdgeSeal.holes). flow/run.py draws a frame on EdgeSeal (39/0) along the die's edge, 0.4 um
  wide (half GFil.c's 0.8 um), into a scratch copy of the final GDS, runs filler.py on it
  unchanged with `no_metal` and `no_topmetal`, takes the frame out of its output and checks
  that only Activ:filler and GatPoly:filler changed (and both hold shapes). It places its
  Activ squares (3.4 um, 5 um apart) and GatPoly bars (5 x 1.4 um) where its keep-outs leave
  room: 512 of each, all in the die's margin but 36 um² of Activ at the core's edge (the cell
  rows leave no 3.4 um square 1 um from their NWell edges).

Each layer's global density, as the kit's density deck counts it (drawn and filler, less
slits, over the die): the run above from the deck's table; the other columns are the same
routed logic (the run folder of `python3 flow/run.py --workdir build/flow0 --cores 4` at
81c52d7, 2026-12-20), the flow's last stage run again by hand on a copy of it (`make ...
finish` with flow/density_fill.tcl, the die's whole area, and FILL_CONFIG set to the rules
named), measured with klayout.db as the deck counts:

| layer | drawn | platform's fill.json, whole die | flow/fill.json, whole die (the run above) | project's own fill before (flow/metal_fill.py, 81c52d7) | global limits |
|---|---|---|---|---|---|
| Activ | 23.75 % | - | **30.89 %** (the kit's filler) | 23.75 % (not filled) | 35 to 55 % (AFil.g, g1) |
| GatPoly | 15.14 % | - | **19.46 %** (the kit's filler) | 15.14 % (not filled) | at least 15 % (GFil.g) |
| Metal1 | 20.3 % | 26.7 % | **52.60 %** | 48.76 % | 35 to 60 % (M1.j, M1.k) |
| Metal2 | 6.4 % | 16.6 % | **42.90 %** | 47.65 % | 35 to 60 % |
| Metal3 | 5.8 % | 19.7 % | **48.68 %** | 47.36 % | 35 to 60 % |
| Metal4 | 1.4 % | 32.2 % | **47.94 %** | 47.88 % | 35 to 60 % |
| Metal5 | 0.9 % | 41.1 % | **56.52 %** | 48.02 % | 35 to 60 % |
| TopMetal1 | 11.9 % | 38.4 % | **38.43 %** | 49.09 % | 25 to 70 % (TM1.c, TM1.d) |
| TopMetal2 | 12.0 % | 37.2 % | **37.23 %** | 47.62 % | 25 to 70 % |

(The platform's fill.json column was filled over the die's whole area, without the 1.5 um
edge; with flow/fill.json the same gave 0.8 to 2.1 points more than the run above on Metal1
to Metal5, and the same on the top metals.)

- **AFil.g, a rule of a whole chip.** Activ is at 30.89 % after the kit's filler, against the
  kit's minimum of 35 % of the chip. The block would need 9,325 um² more Activ than it draws
  (29,015 um² of its 82,901), more than its whole margin (18,930 um²) takes at the filler's
  pattern (a 3.4 um square every 5 um: 46 % at most, 8,700 um²), and its cell rows take no
  filler. The rule is a global density over the chip, where the chip's own filler fills the
  large empty areas between the blocks; on this block alone it cannot be met, so flow_drc is
  1 and the row stands on signoff/pending with that reason. GatPoly, at 15.14 % drawn, now
  has filler too (19.46 %).
- **Local windows.** The kit's local-window rules (AFil.g2, g3: 25 to 65 % of Activ; M1Fil.h
  to M5Fil.h: at least 25 %, M1Fil.k to M5Fil.k: at most 75 %, each over any window of
  800 x 800 um) ran and found nothing, but they judge only windows that lie inside the chip,
  and the die is 287.9 um across: on this block they cannot fire (the density deck by hand on
  the routed logic of 2229f12 without any fill gave M1.j to M5.j, TM1.c, TM2.c and AFil.g, and
  no M2Fil.h). The global metal figures lie inside the local bounds as well (37 to 57 %
  against 25 to 75 %); Activ's 30.9 % lies inside AFil.g2's 25 to 65 %.
- **Filler rules.** The kit's filler rules (AFil.*, GFil.*, MnFil.*, TMnFil.*, in the tables
  and the extra rules) are clean on both fills.
- **Antenna.** Clean: the router's own antenna repair (ORFS repairs after global and after
  detailed routing with the platform's LEF rules; it found no violation either) leaves
  nothing for the kit's deck.
- **The fill and the timing.** The flow's parasitics do not see the fill: OpenRCX takes no
  account of fill shapes in the database (6_final.spef and 6_final.v with the platform's fill
  are the same as without it, but the SPEF's date). So flow/fill_rc.tcl extracts the routed
  design again with every fill shape of 6_final.odb (26,618) made a shape of the ground net
  VSS, which OpenRCX does see, and the slow and fast sessions run again on those parasitics.
  A floating shape couples less than a grounded one (grounding a conductor only raises the
  others' capacitance), so these parasitics bound the fill's added capacitance from above;
  OpenSTA has no coupling delay, so what the fill adds between two nets counts as capacitance
  to ground on each. The front end's fill is not in the database, and OpenRCX has no layer
  for it. The nets' total capacitance rises by 22 % (6.87 to 8.39 pF; 17 % on the median
  net, 100 % on the most), and the slacks move by at most 46 ps:

| session | setup | hold |
|---|---|---|
| slow, flow's parasitics | +1.622 ns | +0.117 ns |
| slow, metal fill grounded | +1.613 ns | +0.071 ns |
| fast, flow's parasitics | +1.846 ns | +0.076 ns |
| fast, metal fill grounded | +1.843 ns | +0.076 ns |

  flow_setup and flow_hold take the worst of the four. The power keeps the flow's
  parasitics (grounded fill overstates what floating fill adds); with the fill grounded it
  was not run here.
- **The fill and the LVS.** The kit's LVS joins metal filler shapes to their metal;
  floating, they touch no net and form no device, and the Activ and GatPoly filler is on its
  filler datatype, which forms no device either: the comparison matches (0 unmatched items).

## The extra-rule deck in parts

The kit's extra-rule deck (sg13g2_maximal.drc) is one KLayout script of 575 layer
derivations and 272 rules; in deep mode it runs on one thread (KLayout's threads did not
shorten it), and it can start only once the final GDS exists. The kit's runner cannot share
it out: `run_drc.py --mp=N` runs each rule table, the antenna deck, the density deck and this
deck each in a process of its own, so this deck stays one process and the run's tail. On the
filled GDS of the run of efe85f8 (`python3 flow/run.py --workdir build/flow1 --cores 4`, the
same routed logic and fill as the run above), by hand, the machine shared:

| how | wall | core | items |
|---|---|---|---|
| the deck in one process (in that run, beside the rule tables, LVS and the gate-level run) | 361 s | 357 s | 0 |
| the kit's own parallel run, `run_drc.py --mp=4 --density_thr=1 --antenna` (every table, the antenna, density and extra decks; 4 processes) | 397 s (the extra deck 391 s of it) | 867 s | 1 (AFil.g) |
| the deck in 4 parts of flow/drc_split.py, side by side | 91, 100, 105, 106 s | 381 s | 0 |

So the split only buys time, and that time is measured: on the bench's 8 threads the DRC
has 7, and with the deck in 4 parts the DRC ends with its longest process, the rule tables'
run (122 s in that run), where the kit's parallel run would end with the deck's 6 minutes:
some 4 minutes off the bench's critical path. On 4 threads (3 for the DRC) the deck runs in
2 parts beside the rule tables' run. flow/drc_split.py cuts it, at run time into the run
folder: each part is the deck's whole set-up, a share of its rules, and only the derivations
that those rules need, in the deck's order. Rules go to the parts greedily, the dearest first,
each to the part whose cost grows least, from a table of the statements that take half a
second or more (the deck timed statement by statement on this design's filled layout, 350 s
in all: the latch-up rule LU.a alone 87 s, LU.d1 48 s, the derivations size_Cont 44 s and
Abut_PWell_Tie_NAct 29 s). The split reads the deck by its form (derivations one line each,
rules from `-> ... do` to `end.().output(...)`, rules under a switch each kept under its
switch) and fails, with no DRC figure, on a deck it cannot read. It hides no rule: every
`.output("NAME"` of the kit's deck, read by that alone and not by the deck's form, must be in
exactly one part, or the DRC fails (drc_split.check_parts); each part must end with the
deck's closing line and its report must hold every rule of the part.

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
  a routed database without fill shapes, or an extraction with the fill that wrote no SPEF,
  is an error.
- flow_route: the router's last count; no count in its log is an error.
- flow_drc: every item of every report, whatever its rule. A run that does not finish, a deck
  that failed (run_drc.py logs it and goes on), a deck without its log or report, a report
  that cannot be read or holds no rule, a log that names no rule it ran, a rule the log ran
  that the report lacks, a density deck whose table lacks a layer or a rule or disagrees with
  its report, no report with the antenna deck's rules, a split of the extra deck that does
  not output each of its rules once, a part that does not end with the deck's closing line or
  whose report lacks one of its rules, a deck that flow/drc_split.py cannot read, or a
  front-end fill that failed (a GDS without its outline as its extent, one that already holds
  EdgeSeal or filler shapes, a filler that wrote no GDS, drew nothing on Activ or GatPoly, or
  changed another layer) is an error, with no DRC figure.
- flow_lvs: unmatched items of the cross-reference. Checked by hand on the CI run's layout of
  866f7af (2026-12-19): with one buffer instance left out of the CDL, run_lvs.py exited 0 with
  "Comparison mode: FAIL (netlists do not match)" and count_lvs gave 6 unmatched items.
- logic_power (and with it the goal): no figure unless the gate-level run passed and every pin
  had its activity.

## The design

1,875 cells in the routed netlist, 243 of them flip-flops, on a die of 287.925 x 287.925 um (core
utilisation 40 %, placement density 0.45, the platform's power ring inside a margin of
17.5 um). Settings and the reason for each: flow/config.mk and flow/fastroute.tcl. The
placement density went from 0.60 to 0.45 and the global router's layer adjustments from 0.3
on every layer to 0.6 (Metal2), 0.5 (Metal3) and 0.3 (Metal4, Metal5): the detailed router
took 19 iterations and 6.6 minutes on 2 threads before, 3 to 4 iterations and 2.9 then (the
logic of d059e33; 2.5 minutes on 3 threads for today's, 4 iterations).

## Profile

The run above on 4 threads by hand (`python3 flow/run.py --workdir build/flow2 --cores 4` at
f7c6f55, the machine shared with two other workloads, load average 6 to 7 while it ran): wall
and core seconds of each step from its profile.csv (a step's process with every child it
waited for), the flow's stages from their logs. The last column is the run of 0768c52 under
signoff on 8 threads (`signoff sim signoff/iresclk.toml flow --corner tt -j 1 --out
build/sim_flow`, the bench's command `python3 flow/run.py --cores 8`; the same routed
logic, the project's own metal fill then and AFil.g printed apart).

| step | threads | wall s | core s | 0768c52 on 8: threads: wall s, core s |
|---|---|---|---|---|
| flow (the two make calls, every stage) | 2, then 4 | 295.2 | 566.9 | 2, then 8: 242.6, 525.1 |
| of it: global and detailed route | 4 | 182.6 | 444.8 | 8: 158.0, 430.8 |
| of it: the platform's metal fill (6_1_fill) | 4 (1 used) | 2.8 | 2.7 | none in the flow |
| metal fill (flow/metal_fill.py) | - | - | - | 8 (7 layers): 11.2, 22.0 |
| front-end fill (the kit's filler.py and the frame) | 1 | 25.5 | 25.5 | - |
| timing: slow and fast; the extraction with the fill; slow and fast with it | 1 | 7.9 | 7.9 | 1: 8.0, 7.6 |
| LVS | 1 | 91.7 | 89.3 | 1: 71.5, 66.5 |
| gate-level run, power | 1 | 63.7 | 64.1 | 1: 62.5, 62.1 |
| DRC: every rule table | 1 | 145.1 | 142.6 | 1: 138.4, 131.1 |
| DRC: antenna; density (after the rule tables) | 1; 1 | 44.7; 20.0 | 44.6; 19.9 | 1; 1: 47.5; 19.3, 44.7; 17.5 |
| DRC: extra rules | 2 parts | 201.4, 202.6 | 394.8 | 4 parts: 93.4 to 107.5, 369.1 |
| DRC, all of it | 3 | 209.8 | 601.9 | 7: 138.4, 562.4 |
| **bench** | | **533 (8 min 53 s)** | **1,360 (22.7 core-min)** | **399 (6 min 39 s); 1,248 (20.8 core-min)** |

After the flow (295 s to the GDS) and the front-end fill (25.5 s), the DRC's 3 processes
start together (the rule tables, the extra deck's 2 parts); the antenna and density decks
follow the rule tables and end at 533 s, the bench's end; on the fourth thread the timing,
the LVS and the gate-level run end at 488 s.

On 8 threads (the bench's command under signoff; estimated, not run here, since this machine
was shared by three workloads with 4 threads for this one): the flow to the GDS as at
0768c52, about 245 s (its routing on 8 threads); the front-end fill 18 to 26 s (18 s in the
run of efe85f8's tree, 25.5 s here); then the DRC on 7 threads ends with the rule tables'
run, 122 to 145 s (the extra deck's 4 parts 91 to 106 s each, measured above), beside the
eighth thread's timing, LVS and gate-level run, 142 to 163 s (0768c52 and this run), which end
last: about 410 to 435 s, **7 to 7.5 minutes**, and about 21 to 23 core-minutes (the flow
took 525 core-s on 8 at 0768c52 against 567 here on 4, the DRC 562 and 602). Against 0768c52
the front-end fill adds some 20 s to the critical path, and the project's metal fill (11 s)
is gone.

## The logic's supply current (flow/logic_current_tt.csv)

A load model of the routed logic on vddd for the lock bench, where the logic runs as RTL
under d_cosim and draws nothing: the current that the routed logic draws from vddd (returned
to vss) over one clk_ctl cycle in the locked state, 200 rows of 0.0457 ns from clk_ctl's
rising edge at the logic's clock pin. Generator `flow/logic_current.py` (`make
logic-current`, from the run folder of `make flow` or the bench), on the run of the flow
bench under signoff at 0768c52 (`python3 flow/logic_current.py --flow
build/sim_flow/spec/flow/tt --case cold_start`, as the file's own header says; the same routed
logic as the run above, whose fill and DRC changes move none of its power, so the file was not
made again here):

| figure | value |
|---|---|
| window | 295 clk cycles of the gate-level cold start, from 4 cycles after lock rises to its end |
| mean | 2.5530 mA (3.0636 mW at 1.2 V; OpenSTA's power of the same window 3.0636 mW, 0.000 % apart, checked within 2 %) |
| peak | 142.5 mA at 0.46 ns (the rising clock edge through the tree), 142.1 mA at 5.03 ns (the falling) |
| charge | 23.3 pC a cycle: 11.3 pC within 1 ns of the rising edge, 11.8 pC within 1 ns of the falling |
| 109.375 MHz | 0.084 mA (peak amplitude) |
| **218.75 MHz** | **5.033 mA** |
| 328.125 MHz, 437.5 MHz | 0.155 mA, 4.946 mA |

(An earlier version of this page gave the figures of the file made from the run of d059e33,
2.277 mA, for this file; the file holds those of 0768c52, its header and the table above.)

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

docs/plots/logic_layout.png: the filled GDS of the run above (6_final_fill.gds) drawn by
KLayout with the platform's layer colours (flow/run.py's plot, by hand on that run folder;
`make flow`, or `python3 flow/run.py --plot PNG`, draws it with the run).
