# The logic: results

Every figure here comes from the RTL (rtl/*.sv in Icarus Verilog 13.0, under cocotb 2.1.0 for
the closed-loop cases) around the **model** (model/plant.py, the phase-domain plant, with the
typical corner's parameter file `model/params/tt.toml`, which the model bench wrote from its
block simulations on the schematic, cap_bank extracted). No circuit is simulated by this
bench. The plant also gives the phase sampler's code osc_ph (the divide-by-2's state at the
reference chain's edge, retimed on clk_ctl; model/plant.py, S1), and its detector a resolution
within which the decision dithers. Two sections say otherwise where their figures come from
circuits: The detector's resolution (the bbpfd block bench, schematic) and The closed loop on
transistors (the lock bench, schematic with cap_bank extracted).

## Rows (iresclk specification, section Checks)

Run: the bench `logic` in the CI run of 9dded0c (2026-12-22, `.ci/run` in a fresh clone; model
with the tt parameters, which the model bench wrote at the injection code in use, 48; RTL in
Icarus, band search ending on the nearer code of its bracket), 0.8 core-minutes. The bench is
deterministic (fixed seeds, no noise in the plant; the detector's resolution draws its
decisions from the seed).

| row | figure | limit | status |
|---|---|---|---|
| logic_failures | 0 failed checks of 598, in 11 cases (4 listed misses: the start counts below) | 0 | met |
| lor_flag | 14.23 comparison cycles, the worst of 36 stops (section Loss of reference) | at most 16 | met |
| lor_gate | 14.23 comparison cycles, the same stop | at most 16 | met |
| lor_codes_held | 0 code changes, over the 36 stops (the codes held through the register block in 34 of them) | 0 | met |
| band_search_failure | 1 (6.3470, 6.5199, 7.4458 and 7.6346 GHz all flagged) | at least 1 | met |
| reset_unknowns | 0 output bits, on any cycle of 4 in reset and 200 after it | 0 | met |

In the CI run of c7a30d2 (the injection code 32, band search ending on c always): 586 checks,
5 listed misses, lor_flag and lor_gate 14.163 cycles, the same other rows. The seeded-start
counts at code 48 (the plant's lock edges of code 13, 96.7 MHz above and 111.3 MHz below,
against 86.9 and 97.2 at code 32): 1, 1 and 1 of 300 starts at 0.95 and 0.98 of the edge with
the flag dropped, 23 of 300 one per cent beyond the edge above with the flag risen (126 and 12
above and below at code 32), none at 2 and 5 %.

The figures of lor_flag and lor_gate are counted from the stop itself, fractional where it fell
inside a clk_ctl period. The case's stops: a seeded one while locked (12 cycles) and one during
band search (12), both at the start of a period; 32 while locked, spread over one ref_tick
period an eighth of a period apart (10.25 to 14 cycles); 0.01 ns after a level change of
ref_tick (13.609) and 2.52 ns ahead of one (14.163), where the plant's reference chain, counting
on for 2.0 ns after the stop as the transistors do (docs/results/ref_stop.md), completes that
level change at the end of its count, the latest a change can come. Before the plant counted
on after a stop and before these stops, the case's one stop phase while locked gave 12 cycles
(commits d430545 and 2d66861 of the earlier version of this page). lor_codes_held rests on
where its stops fall (section Loss of reference).

The planted fault `logic_lor_count_doubled` (tests/faults/logic_lor_count_doubled.patch,
lor_det's count 8 for 4; refreshed to the new parameter list of iresclk_ctrl, `git apply
--check` clean) applies and is caught: the bench run by hand on a patched copy of commit
6ac51b3 (the RTL of d430545 but for the lock detector's header) gave failures = 3 (the three
loss-of-reference checks of 16 cycles), lor_cycles = 20 (row lor_flag fails) and
lor_gate_cycles = 20, in 114.2 core-seconds; signoff's own fault run was not made here. In
the CI run of c7a30d2 signoff's fault run caught it on the 36 stops: lor_flag 22.163 cycles
against at most 16.

Cost: the bench, 131.6 and 120.1 core-seconds at the two commits (its own cost line, 2.2 and
2.0 core-minutes, on the machine shared with other simulations, load average 6.4; 109.5
core-seconds for the same figures earlier, on the working tree that became 5320eb2), one run in
CI since it has no corners; the seeded-start counts take some 45 s of it (the plant's 3000 runs
of 40 rows; the replay in Icarus a few seconds), the new cases (drift, glitch, dither, the
relock in lock_and_lol) some 20 s. The bench of commit 798cce4 (the new lock detector with the
earlier 8 cases: 291 checks, 0 failures) took 32.0 core-seconds the same hour, so the new cases
and counts add some 80 to 100 core-seconds (1.3 to 1.7 core-minutes) to CI.

The CI run of 0068089 (2026-12-21, `.ci/run` in a fresh clone; the bench under signoff, on a
machine about twice as slow as on the days of the runs above, docs/results/ci-cost.md) gave the
same rows' figures and the same seeded-start counts, in 2.2 core-minutes; the planted fault was
caught there by signoff's own fault run (lor_flag 20 cycles against at most 16).

The same bench through `signoff sim signoff/iresclk.toml logic --corner tt -j 1 --out
build/sim_logic` at commit c9bdd30 (2026-12-20): rows logic_failures 0, lor_flag 12 cycles,
lor_gate 12 cycles, lor_codes_held 0, band_search_failure 1, reset_unknowns 0, each met ("Not
a sign-off": signoff sim runs one bench); the same figures; the bench's cost line 124.4
core-seconds.

Other figures of the CI run of 9dded0c (comparison cycles after inj_en unless said):

| figure | value |
|---|---|
| the plant's bank (tt, the parameters at injection code 48) | the 7.0 GHz bracket codes 13 (7.0077 GHz) and 14 (6.9793 GHz); band search ends on 13 |
| lock edges of code 13 (probe plants) | 96.7 MHz above, 111.3 MHz below |
| cold start: clk cycles from reset to injection | 2277 (2089 at c7a30d2: band search's nearer code, step 3) |
| cold start: the lock flag | 22 |
| band search: six references, and the relock's and the new search in lock_and_lol | each ends on the nearer code of its bracket; the two placed 5 MHz from a code end on that code |
| locked loops (20 runs: 0.5, 0.7, 0.85, 0.95, 0.98 of the lock edge, above and below, two seeds each): the lock flag | 22 in all 20, the plant locked as it rose, held with no lol |
| no_lock, 15 % beyond the edge (relock off): lol | 18 above, 20 below; the flag never rose |
| 5 % beyond (listed miss if the flag rose or lol did not): lol | 20 above, 20 below; the flag never rose |
| 2 % beyond (the same): lol | 24 above, 22 below; the flag never rose |
| lock_and_lol: lol after the reference jumps to twice the lock edge | 20 |
| lock_and_lol: the relock, clk cycles from lol to injection on again | 2538 (6 codes walked; the flag 22 cycles after injection) |
| lock_drift: the phase sampler's code over the drift | +3 states net, the flag up throughout |
| lock_dither: decision changes after the pull-in; the flag | 43; 22 |

## The lock detector (rtl/lock_det.sv)

The phase sampler reads the oscillator chain's divide-by-2 (two CML latches in quadrature at
3.5 GHz) on the reference chain's edge and a kit flop retimes it on clk_ctl, so lock_det gets,
through the top's input register, one 2-bit Gray code a clk cycle: the oscillator's phase
against the incoming clock in half oscillator cycles (00, 01, 11, 10: +1 a step as the
oscillator gains phase). Locked, the code holds one value or dithers between two neighbours;
which value drifts with the reference chain's delay against the divide-by-2 tap path (540.9 /
733.0 / 410.8 ps at tt / slow / fast, Divider chains: margin, counts, current, section On the
present design: 192 ps, 2.7 states, of spread) and, with the bank frozen, with the locked phase
asin(dw / wL) as the free-running frequency drifts. A beat slips two states every beat period.
The rule (the module's header gives it in full):

- from sample PH_SETTLE + 1 = 5 after inj_en (the pull-in before it), each sample's code is
  compared with the last accepted one: a step of one state is accepted and summed; a code 2
  states away is held back once (a glitch), and accepted as a jump of 2 when it comes twice;
- a beat is seen on a sample when the steps of the last WIN = 8 samples add up to 2 states
  either way, or a jump lies among them: the reference is the code 8 samples back, so the
  rule follows drift;
- lol when a beat is seen on LOL_HOLD = 4 consecutive samples (before or after lock), after
  lock also on a slip of the frequency check or inj_en falling; lol holds until a restart or
  until injection is enabled again (the relock);
- lock at sample LOCK_AT = 11 (22 comparison cycles) at the earliest, when no judged sample saw
  a beat or held a code back and the frequency check has two level changes with no slip.
- The bang-bang decision plays no part: where a locked loop's divided edges sit within the
  detector's resolution its decision dithers (section The detector's resolution).

Window and hold come from two figures: the fastest drift of a locked loop (the whole 192 ps
spread even within 1 us is 14 ps over the window of 73 ns; 2 states are 143 ps, 10 times
that; the drift case's 192 ps over 2000 comparison cycles is 1.5 ps a window), and the
slowest beat that must be caught before the flag, 2 % beyond the lock edge: 17.5 and 19.5 MHz
at tt, a slip every 6.3 and 5.6 samples, inside the 7 samples judged before sample 11. After
lock a slip of any beat stays in the window for 8 samples, more than the hold of 4.

### The seeded-start counts

300 plant seeds a set (each draws the divider chains' starting states, so the phase at
injection enable), the codes held at the 7.0 GHz code 13 and amplitude code 29, the incoming
clock at the ratio of the lock edge given, 36 clk cycles (72 comparison cycles) with
injection on; the plant's rows are made first and replayed into iresclk_ctrl in Icarus
(benches/logic/starts.py, benches/logic/tb_starts.sv; the sequencer deposited in WAIT_INJ by
benches/cosim/lock_preset.sv), seeds 5001 on. Inside the lock range the count is of starts
whose flag did not rise within 30 comparison cycles and stay up with no lol to the end (every
one of them had the plant locked); beyond it, of starts whose flag rose at all. Same run as the
rows; printed as `starts_*` figures, a count above 0 a listed miss:

| set | above the edge | below the edge |
|---|---|---|
| 0.95 of the edge: flag dropped | 0 of 300 | 1 of 300 |
| 0.98 of the edge: flag dropped | 5 of 300 | 6 of 300 |
| 1 % beyond: flag rose | 126 of 300 | 12 of 300 |
| 2 % beyond: flag rose | 0 of 300 | 0 of 300 |
| 5 % beyond: flag rose | 0 of 300 | 0 of 300 |

The landed detector (commit 81c52d7's RTL, its flag at sample 10, on a scratch copy with this
change's plant and replay bench, run by hand): 0, 1, 5 and 6 of 300 dropped at 0.95 and 0.98
(the same starts), 269 and 98 of 300 rose at 1 % beyond, 1 of 300 at 2 % above, none at 5 %;
its failures lay elsewhere (a drift or a glitch after lock dropped the flag for good, a
dithering decision delayed it; the cases lock_drift, lock_glitch and lock_dither). The misses
inside are pull-in slips that come after sample 4 (a start near the unstable point of Adler's
equation slips a cycle late in its pull-in), which neither rule can tell from a slow beat
within the flag's window: those starts get lol before the flag, and the sequencer now relocks
them. At 1 % beyond the beat (a slip every 9 samples above the edge, 8 below) is slower than
the 7 samples judged before the flag, and after the flag rises lol comes with the first slip.
LOCK_AT = 10 on a scratch copy of the same RTL (the same counts, run by hand, not committed): 2
of 300 at 2 % above, 271 and 104 of 300 at 1 %, the inside counts unchanged (0, 1, 5, 6).

### The detector's resolution

benches/blocks/pfd_tb.py --part pfd at tt, slow and fast (schematic, commit 81c52d7, run by
hand, 2026-12-20; 153, 157 and 142 core-seconds): every phase offset of 0.097 ps or more was
decided with the right sign at every corner; the smallest tested offsets decided right were
-0.1165 and +0.1088 ps (tt), -0.1146 and +0.1058 ps (slow), -0.1172 and +0.0969 ps (fast); at
0 ps the two trials went one each way; the regeneration fit extrapolates a metastable width of
0.61 / 2.61 / 0.095 fs. The plant's detector (model/plant.py, PFD_WINDOW_S) takes the span at
tt, 0.225 ps, as its resolution: edges within 0.1125 ps of the switch point get a decision drawn
from the seed. The case lock_dither puts a locked loop's divided edges together (a probe run
finds the locked phase, a second run with the same seed sets the reference chain's state,
Plant.set_chain_phase): the decision changed 53 times in the 192 comparison cycles after the
pull-in, and the flag rose at 22 and held. On transistors the dither showed at a phase
constant to 1 degree (0.4 ps at 7 GHz), wider than this window: the simulator's step and the
loop's residual motion widen it there; the detector no longer reads the decision, so the width
does not bear on the flag.

### The relock (rtl/seq.sv, rtl/dlf_bank.sv, rtl/regs.sv)

With CFG bit 0 set (its reset value), a lol in INJ that holds RELOCK_WAIT = 8 clk cycles with
no loss of reference sends the sequencer to BAND with dlf_bank's walk: the neighbour check at
the present code, walking from there (no successive approximation); then WAIT_INJ and INJ as at
start-up, and lock_det starts afresh as inj_en rises (lol falls). RELOCKS counts the relocks
(saturating at 255). The wait covers the frequency check's lol of a reference that stops (3 clk
cycles after its last level change, lor at most 7). In lock_and_lol the reference jumps to
twice the lock edge above: lol after 56 comparison cycles, injection gated 8 cycles later, the
walk from code 13 to 7 (f(7) = 7.1881 GHz > 7.1797 GHz > f(8)), injection again 2127 cycles
after lol, the flag 22 cycles after it, RELOCKS reads 1; with CFG = 0 a second jump gives lol
held 200 cycles with injection on and no relock; a restart then locks.

## The cases of the bench (benches/logic/cases.py)

Each case resets the logic and takes a new plant (fixed seeds), and checks over its whole
trace that the bank code never moves from the sequencer's entry into WAIT_INJ (8 cycles before
inj_en rises) to the edge after inj_en falls, and that inj_en is never high together with lor
or band_fail. The cases read only the logic's pins and its register block (the sequencer's
state through SEQ), so that they run on the routed netlist as well. A case held at a code
resets once, writes OVR_BANK, OVR_AMP and OVR through SPI, and then restarts through CTRL for
each run with a new plant (a new seed: the divided clocks' phase at inj_en, and which code the
phase sampler holds).

| case | what it does and checks |
|---|---|
| cold_start | 7.0 GHz from reset: injection on, the bank code at the bracket (f(c) > 7.0 GHz > f(c + 1)) or within 1.4 steps, the amplitude code at the comparator's trip code or one below, the lock flag within 30 comparison cycles of inj_en with the plant locked, lock held 300 cycles with the codes unchanged. Its trace draws docs/plots/coldstart_tt.png |
| band_search | 6.86, 6.93, 7.06 and 7.14 GHz, and 6.5 and 7.5 GHz where they lie inside the plant's bank by half a step or more: the code as above, lock within 30 comparison cycles; within half a step of the bank's end: the search must end consistently (band_fail at the bank's end code, or injection at a code within 1.4 steps) |
| lock_and_lol | lock at 7.0 GHz; the reference jumps to twice the lock edge above the oscillator (below when above lands within a step of the bank's top; the edge measured on a probe plant): lol within the frequency check's bound (4 f / f_beat + 30 comparison cycles, f_beat the Adler beat); the relock (CFG bit 0 at its reset value 1): injection gated within 9 cycles of lol, lol held through the band search, which ends at the bracket of the new frequency (or within 1.4 steps), injection again, lol low and the flag within 30 comparison cycles, held, RELOCKS reads 1; then CFG written 0 and a jump twice the lock edge the other way: lol, sticky for 200 cycles with lock low and injection on, RELOCKS still 1; a restart through the register block: band search at the new frequency, lock again |
| loss_of_reference | the reference stops at a seeded cycle while locked, and at a seeded cycle of the band search (its start read through SEQ); then, locked at the band-search code with the codes held through the register block (each restart the same locked loop up to its stop), at 32 stops spread over one ref_tick period (an eighth of a clk_ctl period apart, inside the period where they fall between edges) and two stops aimed at ref_tick's level changes (0.01 ns after one; 2.52 ns ahead of one, just inside the reach of the reference chain's count on after the stop, so that the change comes at the end of that count): for each, lor and injection gated within 16 comparison cycles counted from the stop itself, no bank or amplitude code change in the 200 comparison cycles after it, lor held and injection off when the reference returns (60 cycles), then a restart through the register block recalibrates and locks; lor_cycles and lor_gate_cycles are the worst of the 36 stops |
| out_of_band | references one step beyond the frequencies of codes 0 and 31 (the plant's bank law: f(0) + (f(0) - f(1)) and f(31) - (f(30) - f(31)), 7.4481 and 6.5217 GHz) and far outside (min(6.5 GHz, 0.97 f(31)), max(7.5 GHz, 1.03 f(0)): 6.3488 and 7.6369 GHz): band_fail with the code at the bank's end, injection never on, no lock, band_fail held 200 cycles; at the step above the bank the bank override (code 12) is then written in FAIL and the code holds; out_of_band_flagged = 1 when all four hold |
| no_lock | the codes held at the 7.0 GHz code and the amplitude loop's code, relock off (CFG = 0), the reference 15 % beyond the lock edge above and below (the specification's case): the plant's mean offset from the reference after the pull-in within 25 % of Adler's beat (edge sqrt(r^2 - 1)), the phase sampler's code moving by 2 states or more, lol rising, the lock flag never rising after inj_en, and low from the frequency check's bound to the end; at 5 % and 2 % beyond the same, with the flag's and lol's checks listed misses when they fail (a MISS line, counted in listed_misses and not in failures); the lol times, the codes held and the lock edges are figures (the start counts take the last two) |
| lock_near_edge | the codes held as in no_lock, the reference at 0.5, 0.7, 0.85, 0.95 and 0.98 of the lock edge, above and below, two seeds each: the lock flag within 30 comparison cycles of inj_en, the plant locked (phase within 5 degrees of its settled value) as it rises, lock held to the run's end (80 comparison cycles) with no lol; the flag's worst time and its distribution are figures |
| lock_drift | the codes held, 7.0 GHz; once locked, 1000 clk cycles (2000 comparison cycles) over which the reference chain's delay drifts linearly from its tt value to its slow one (192.1 ps; Plant.set_sampler_delay) and the free-running frequency by one bank step (28.5 MHz; Plant.set_free_shift), the bank frozen: the flag within 30 comparison cycles, up throughout with no lol, the plant locked, the phase sampler's code travelling 2 states or more (it travels +3) |
| lock_glitch | the codes held, 7.0 GHz; once locked, one sample of the phase sampler's code 2 states off (Plant.glitch_phase_sample): the code read off for one cycle, lock held 60 cycles after it with no lol |
| lock_dither | the codes held, 7.0 GHz; a probe run finds the locked phase, a second run of the same seed sets the reference chain's state that puts the divided edges together (within the detector's resolution): the decision changes at least 10 times after the pull-in (53), the flag within 30 comparison cycles (22), held to the run's end (100 cycles) with no lol, the plant locked |
| spi | while locked: ID, CFG (0x01 at reset) and RELOCKS (0), STATUS against the pins, SEQ, BANK and AMP read back; INJ written and read back with the pin and lock holding; a frame cut after 12 bits writes nothing; the bank override written under injection does not move the bank; a monitor reading on request (qmon_en during it, QMON_READ within the range the plant's quadrature error gives: floor(63 + 2 p) - 2 to floor(63 + 2 p) + 1, p = gain sin(error) / DAC step); a restart gates injection at once and the loop locks again; CFG written 0x03 while locked leaves qinj at 0 under injection, the next restart raises qinj while injection is gated, and the loop locks in the mode (SEQ 0x0c) |

With the tt parameters the plant's bank spans 6.5451 to 7.4145 GHz.

The reset test (tests/cases/rtl/tb_reset.sv, Icarus four-state) looks at the outputs on every
clk cycle: 4 cycles in reset with every input but clk unknown, and 200 after the release with
the inputs driven; reset_unknown_outputs is the number of output bits that were x or z on any
of them.

## Gate-level run (--gate)

`benches/logic/bench.py --gate NETLIST --vcd FILE`, the command flow/run.py makes on the routed
netlist, runs every case of benches/logic/cases.py on the netlist with the kit's cell models
(zero delay): first cold_start with every net dumped to FILE (the activity of the flow's power
figure, as before), then the other ten cases (band_search, lock_and_lol with the relock,
loss_of_reference, out_of_band, no_lock, lock_near_edge, lock_drift, lock_glitch, lock_dither,
spi) with no dump; it prints gate_failures (failed checks of all cases) and exits non-zero if
a case did not run to its end. The cases read the logic's pins and its register block only, so
they run there. The seeded-start counts and the reset test are not run in --gate (the counts
deposit the sequencer's state through benches/cosim/lock_preset.sv), so the flow's gate-level
step grows only by the three new cases and the relock (some 2100 clk cycles of band search).
The routed netlist itself was not made here (the flow is another part's): on a netlist of
this RTL mapped to the kit's cells by Yosys (read_slang, synth, dfflibmap, abc and hilomap on
the typical Liberty; 1478 cells), run by hand at commit d430545's RTL, all 340 checks passed
(gate_failures = 0), the VCD of cold_start took 1.4 MB, in 50.1 core-seconds (the earlier
version of this page: 291 checks, 66 s on a busier machine).

## Margin: the lock ranges scaled

The same bench on copies of the tree at commit d430545 with `lock_range_hz` of
model/params/tt.toml scaled by 0.9 and by 1.1 (the cases take every frequency from the
parameters, the lock edges from probe plants; runs by hand, 2026-12-20, copies not committed;
125.7 and 117.9 core-seconds):

| figure | lock range x 0.9 | as committed | x 1.1 |
|---|---|---|---|
| lock edges of code 13 (above / below, MHz) | 78.1 / 87.9 | 86.9 / 97.2 | 96.2 / 106.4 |
| failures (listed misses) | 0 (6) | 0 (5) | 0 (4) |
| the flag: cold start, locked loops (worst of 20), dither | 22 | 22 | 22 |
| 15 % beyond: lol above / below | 18 / 18 | 18 / 18 | 18 / 18 |
| 5 % beyond: lol above / below | 20 / 20 | 22 / 20 | 20 / 22 |
| 2 % beyond: lol above / below | 26 / 24 | 28 / 22 | 26 / 22 |
| starts dropped at 0.95 / 0.98 of the edge (above, below; of 300) | 1, 2 / 2, 3 | 0, 1 / 5, 6 | 0, 1 / 1, 1 |
| starts risen at 1 % beyond (above, below) | 30, 122 | 126, 12 | 11, 0 |
| starts risen at 2 % and 5 % beyond | 0 | 0 | 0 |
| lor_cycles, lor_gate_cycles, lor_code_changes | 12, 12, 0 | 12, 12, 0 | 12, 12, 0 |

At 1 % beyond, which side escapes moves with the beat's period against the 7 samples judged
before the flag (a slip every 9 samples there at tt): the count has no margin anywhere, and 2 %
is clear at all three.

## The lock flag over the corners' parameter files

The lock flag over 100 plant seeds a corner (`python3 benches/logic/bench.py --sweep-nolock
100 --sweep-corner C`, benches/logic/sweep_nolock.py: each seed draws the divider chains'
starting states; no-lock runs 15 % beyond the lock edge, above for even seeds, below for odd
ones, and runs at 7.0 GHz with the bank one code off, as the transistor lock bench starts;
the codes set by the overrides; commit d430545, 2026-12-20; model at each corner's
parameters, RTL in Icarus; 67.2, 68.6 and 68.4 core-seconds):

| corner (model parameters) | no-lock runs with the flag up | lol in the no-lock runs (comparison cycles) | one code off: plant locked, flag at |
|---|---|---|---|
| tt | 0 of 100 | 18 to 26 (81 at 18) | 100 of 100, 22 in all |
| slow | 0 of 100 | 18 to 22 (72 at 18) | 100 of 100, 22 in all |
| fast | 0 of 100 | 18 to 26 (72 at 18) | 100 of 100, 22 in all |

Against the earlier version of this page (the landed detector, commit 12af3c1): no flag up
either, lol 10 to 14 there (a span of 2 states raised it at once, here it must hold 4
samples), the flag at 20 there.

## The cases on the slow and fast parameter files

A robustness run by hand, not a row (the bench's rows are at one corner): the cases (not the
start counts) with LOGIC_CORNER = slow and fast through bench.run_cases (commit 2d66861's tree,
2026-12-20; model with each corner's parameter file, RTL in Icarus; their cost line was not
printed by this way of running them): 0 failed checks of 346 each (band search takes one more
reference there), no listed miss. At commit d430545 the slow file failed 2 checks of
lock_and_lol (the relock's jump landed at the bank's top,
docs/failures/logic-bench-relock-case-at-the-bank-end.md).

| figure | slow | tt | fast |
|---|---|---|---|
| lock edges of the 7.0 GHz code (above / below, MHz) | 80.6 / 83.0 | 86.9 / 97.2 | 90.8 / 104.0 |
| the flag: cold start, locked loops (worst of 20), dither | 22 | 22 | 22 |
| 15 % beyond: lol above / below | 18 / 18 | 18 / 18 | 18 / 18 |
| 5 % beyond: lol above / below | 22 / 18 | 22 / 20 | 20 / 18 |
| 2 % beyond: lol above / below | 26 / 24 | 28 / 22 | 24 / 22 |
| drift: the code's travel (states) | 3 | 3 | 2 |
| dither: decision changes | 44 | 53 | 53 |
| the relock: lol after the jump; codes walked; clk cycles from lol to injection | 58; 5 (down); 1860 | 56; 6 (up); 2127 | 26; 7 (up); 2918 |
| lor_cycles, lor_gate_cycles, lor_code_changes | 12, 12, 0 | 12, 12, 0 | 12, 12, 0 |
| cold start: clk cycles to injection; the flag | 2653; 22 | 2089; 22 | 3021; 22 |


## Loss of reference (rtl/lor_det.sv, rtl/dlf_bank.sv, rtl/dlf_amp.sv)

ref_tick (the incoming clock / 256: a level change every 4 comparison cycles, every 2 clk_ctl
cycles) passes a two-flop synchroniser and a third flop that marks its level changes. On the
chip ref_tick stops because ref_det holds the reference chain's TSPC counter once the incoming
clock stops (docs/results/ref_stop.md); until it does, 1.40 to 1.89 ns after the stop, the
chain's free-running divider counts on, and the plant models that (model/plant.py:
REF_CHAIN_FREE_HZ, 8.87 GHz of input cycles, for REF_CHAIN_GATE_S, 2.0 ns): a level change of
ref_tick that those counts complete comes up to 2 ns after the stop. Armed
once it has seen two level changes (or by the band search, which needs a reference), lor_det
raises lor after 4 clk_ctl cycles without one: at most 3 + 4 = 7 clk cycles = 14 comparison
cycles after the incoming clock's last ref_tick change. lor_set (the cycle before lor rises)
puts the sequencer in LOR, which gates inj_en off on the same edge, and freezes both loop
filters. Recovery only through the sequencer: a restart (register CTRL bit 0) or a reset; the
returning reference alone changes nothing.

The codes' hold. Both loop filters now land a step only on a level change of ref_tick that
came after the clk edge of the step's decision (the vote's last sample in band search, the
decision in the amplitude loop): on the 3rd edge after it or later, with a fresh level change
out of the synchroniser. A step decided after the reference's last level change so waits for
one that never comes, and lor freezes it: no step rests on a decision taken after the last
level change the logic has seen. Before, a level change already in the synchroniser could
confirm a vote whose last sample came in the same clk period.

What no causal logic closes (docs/failures/lor-codes-step-in-the-synchroniser-window.md): a
step confirmed while the reference ran lands on the edge its confirming change leaves the
synchroniser, 3 edges after the period of that change, and a stop within those 3 edges comes
before the logic can know of it. The sweeps (benches/logic/sweep_lor.py; model with the tt
parameters, RTL in Icarus). The earlier forms stop the reference on clk edges, where the fix
makes no difference: 18 of 42 stops about the first 6 band-search steps and 12 of 28 about the
first 4 amplitude steps moved a code both before and after it (commits 3d7e573 and 6983fa3, the
earlier version of this page). The window form stops it inside the periods of the
synchroniser's window (the periods of the 4 edges before a step's edge and of that edge, at 0,
1/4, 1/2 and 3/4 of the period: model/plant.py's stop_reference runs the reference that far
into the period). "Before" is the present RTL with the fix taken out on a scratch copy
(dlf_bank's vote applied on the first ok, `full && ok`, and dlf_amp's LAND_AGE 0: the RTL of
before commit 6983fa3 in those two lines), not committed; "after" is commit d430545's RTL:

| sweep | command | before | after |
|---|---|---|---|
| 20 stops in the window of each of the first 4 band-search steps | `--sweep-lor 4 --sweep-state 2 --sweep-mode window` | 54 of 80 stops moved a code; 0 steps rested on a decision latched after the stop | 54 of 80; 0 |
| the same with 12 points a period, 0 to 0.3 of it, 2 steps | `LOGIC_SWEEP_FRACS=0,0.025,...,0.3 ... --sweep-lor 2 --sweep-state 2 --sweep-mode window` | 78 of 120; 0 | 78 of 120; 0 |
| 20 stops in the window of each of the first 4 amplitude steps | `--sweep-lor 4 --sweep-state 1 --sweep-mode window` | 55 of 80; 6 steps rested on a peak comparator sample taken after the stop | 52 of 80; 0 |

In the band-search window form the stops in the periods of the step's edge and of the two
before it move the code every time, those in the period 3 before it when they come after that
step's confirming level change within the period (at 1/4, 1/2 and 3/4 of it in 1, 2 and 3 of
4 steps), and those 4 before never; every moved code took the value of the run without a stop.
The band-search counts are the same before and after the fix, and no step rested on a
detector decision the plant latched after the stop (its decision_after_stop, for the row
whose decision was the vote's last sample): the plant latches a period's decision 2.16 ns into
it (the retiming flop's delay), and a vote's result came 2 edges after its last sample at the
earliest; the case the fix closes there, a level change and then the stop both between a
period's start and that latch, with the vote's last sample in it, did not occur at these seeds
and points. In the amplitude loop it does: before the fix a step landed on the first level
change after its decision, one edge later, and 6 of the 80 stops moved the code on a decision
whose peak comparator sample (taken at the end of its period, the plant's pk_after_stop) came
after the stop, 3 stops more than after the fix (55 against 52 moved the code); after it none.
What the sweeps show besides is the window no causal logic closes: a stop within the 3 edges
before a step's edge comes too late for the step, which lands as it would have without the
stop. lor came after 10 to 14 comparison cycles in every stop (sweep_lor_cycles_max = 14).
Costs (core-seconds, after and before): 55 and 51 for the band-search window, 63 and 63 for
its finer points, 16 and 18 for the amplitude loop's.

With the plant's reference chain counting on after a stop (the working tree of the ref_det
commit, 2026-12-22; model with the tt parameters, RTL in Icarus): the band-search window form
(`--sweep-lor 4 --sweep-state 2 --sweep-mode window`) moved a code in 58 of 80 stops and the
amplitude loop's (`--sweep-lor 4 --sweep-state 1 --sweep-mode window`) in 56 of 80, against 54
and 52 above: the chain's counts after the stop complete a level change in some stops just
before one, which confirms a step decided before the stop; every moved code took the value of
the run without a stop (sweep_steps_landed_as_without_stop 58 and 56), no step rested on a
decision taken after the stop (sweep_steps_on_decisions_after_stop 0), and lor came within 14
comparison cycles of every stop of those sweeps (sweep_lor_cycles_max, counted from the clk
edge that starts the stop's period). The window no causal logic closes so grows by the chain's count on, up to
2 ns. Costs 27.1 and 8.4 core-seconds.

## Band search (rtl/dlf_bank.sv)

Successive approximation over the 5-bit code and a neighbour check, each trial voting N = 256
decisions of the bang-bang detector
(docs/failures/dlf_bank-short-vote-on-bang-bang-detector.md: with 8 decisions the search ended
two or more codes off in 29 of 32 emulated searches on the plant), then the nearer code of the
bracket c, c + 1: at c + 1 and at c the phase sampler's travel over M = 64 samples (injection
gated: 1.17 states a MHz of the code's offset from the clock, signed), and the search ends on
the code with the smaller travel, walking on its sign where the neighbour check ended a code
off (docs/failures/band-search-preset-beyond-lock-range-at-slow.md: ending on c always let a
preset -1 sit up to two steps above the clock). A vote's result, and a travel's, lands on a
level change of ref_tick that came after its last sample (3 or 4 clk cycles after it, section
Loss of reference). A relock's search (walk) starts at the present code with the neighbour
check and walks from there (section The relock). The votes resolve offsets above about 14
MHz, and a vote went wrong at 24.5 MHz on the plant (band_search's reference placed 5 MHz
below code 10: the neighbour check ended on the pair 11, 12, and the travel's walk found code
10). The bench's band_search checks that each search ends on the nearer code of its bracket
(either code where their distances differ by 2 MHz or less), and at two references placed 5
MHz from a code that it ends on that code. The code, the override's too, moves only while band search runs (dlf_bank's
en high, inj_en low): before it, in WAIT_INJ, on the edge on which inj_en rises, under
injection, in FAIL and in LOR it holds (before this change an override written while en was low
moved it in WAIT_INJ and on that edge; tb_dlf_bank checks each, and the logic bench that the
code is unchanged from WAIT_INJ entry to the end of injection).

## Register map (rtl/regs.sv)

SPI mode 0 slave, most significant bit first, 16-bit frames: bit 15 = 1 write / 0 read, bits
14..8 the address, bits 7..0 the data (a read's data comes on miso during bits 7..0). The
pins pass two-flop synchronisers in the clk_ctl domain: sclk high and low for at least
4 clk_ctl periods (36.6 ns) each, sclk at most 13.6 MHz (10 MHz as the working figure).

| address | name | access | bits (reset) |
|---|---|---|---|
| 0x00 | ID | R | 0x71 |
| 0x01 | STATUS | R | [0] lock [1] lol [2] lor [3] band_fail [4] inj_en [5] bias_en [6] qmon_busy [7] qmon_done |
| 0x02 | SEQ | R | [2:0] sequencer state: 0 BIAS, 1 AMP, 2 BAND, 3 WAIT_INJ, 4 INJ, 5 FAIL, 6 LOR; [3] qinj, the mode in use |
| 0x03 | BANK | R | [4:0] bank code in use |
| 0x04 | AMP | R | [5:0] amplitude code in use |
| 0x05 | QMON_READ | R | [6:0] the monitor's last reading (the sum of its two 6-bit results) |
| 0x06 | QMON | R | [5:0] qmon_code [6] qmon_swap [7] qmon_en |
| 0x07 | RELOCKS | R | [7:0] relocks since reset, saturating at 255 (0) |
| 0x08 | CTRL | W (reads 0) | [0] restart (from BIAS; clears lol, lor, band_fail) [1] qmon_start; one-cycle pulses |
| 0x09 | OVR | RW | [0] bank override [1] amplitude override (0, 0) |
| 0x0A | OVR_BANK | RW | [4:0] bank code under override (16) |
| 0x0B | OVR_AMP | RW | [5:0] amplitude code under override (28), clamped at AMP_MAX_CODE |
| 0x0C | INJ | RW | [5:0] inj_code (48) |
| 0x0D | CFG | RW | [0] relock enable (1); [1] the quadrature-injection mode (0, the base mode), taken into the output qinj only while inj_en is low; bits 7..2 read 0 |

Other addresses read 0 and ignore writes. The overrides keep the loops' rules: the bank code
moves only during band search and the amplitude code only in the amplitude loop's state (an
override written in another state lands at the next start-up; before this change the
amplitude override moved the code under injection, docs/failures/
dlf_amp-override-moved-the-code-under-injection.md), and under loss of reference both codes
stay frozen. A frame
under way when reset is released counts for nothing: the frame guard waits for csn high in a
real sample of its synchroniser (tb_regs).

## Amplitude reset code (rtl/iresclk_ctrl.sv, rtl/dlf_amp.sv)

dlf_amp starts at code 28 (and the register block's OVR_AMP resets to 28): at the fast corner,
cold, codes above 31 overstress the core (Vds 1.51 V at code 32, rating 1.5 V), which a reset
code of 40 did at start-up until the loop walked down. From 28 the loop walks up to the settled
code, about 55 at the slow corner: 27 steps of 16 clk cycles (432 cycles) and the dither of 4
reversals, 31 steps in all, within the sequencer's AMP_MAX of 2048 cycles (127 steps; a step is
decided every 16 cycles and lands 3 or 4 cycles after its decision); benches/amp_loop.py plays
that walk (tests/test_amp_loop.py, against the RTL in Icarus at thresholds 27, 28, 29 and 55).
The osc bench's start-up codes are not this part's. The amplitude override (OVR bit 1, OVR_AMP)
now lands only in the amplitude loop's state, as the bank's does in band search
(rtl/dlf_amp.sv; tb_dlf_amp: an override written with en low holds the code, and lands when en
rises).

## The closed loop on transistors (benches/lock.py)

`make pex`, then `signoff sim signoff/iresclk.toml lock --corner tt -j 2 --out build/sim_lock_tt`
on the tree of commit 798cce4 (this RTL; the lock bench and circuits as at 81c52d7), 2026-12-20,
schematic with cap_bank extracted, the two presets side by side on a machine shared with other
simulations (each run's own summary):

| preset | band-search code | preset code | amp code | starting error (deg) | cycles_to_lock | cycles_to_flag | flag held (cycles) | spur_dbc | total_mw | cycles run | core-minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -1 | 13 | 12 | 30 | 117.9 | 2 | 22 | 8.08 | -52.0 | 20.215 | 30 | 26.6 |
| +1 | 13 | 14 | 30 | 115.1 | 3 | 23 | 8.04 | -52.2 | 20.216 | 30 | 26.8 |

Rows lock_time, lock_flag_time (and their _typical forms), spur, spur_stretch and power were
printed as met; no false lock, the flag held to the end, the phase sampler's code held from the
flag on (codes 00 01 11 11 ... and 01 00 10 10 ..., a step of one state a sample in the pull-in).
The flag comes 2 comparison cycles later than with the landed detector (20 and 21 in the lock
bench's results of commit 5bacc39), sample 11 for 10, and each run 2 cycles longer (30 for 28
cycles run, some 7 % more simulated time). The quadrature-injection runs of the same command
(qinj = 1) stopped at once, as the bench does while that mode is not built ("the
quadrature-injection mode ... is not built yet"), and signoff sim exited 1 for their rows.

## Not done here

- signoff's own fault run and a whole `signoff run` were not made here; the fault was run by
  hand on a patched copy (section Rows).
- The routed netlist of the flow was not made here; --gate ran on a Yosys-mapped netlist
  (section Gate-level run).
- The lock bench ran at tt only (both presets); slow and fast, and the runs at the supply and
  temperature point where the decision was seen to dither, were not run.
- A flag at sample 12 with a pull-in of 5 samples (PH_SETTLE 5, LOCK_AT 12, 24 comparison
  cycles) would cut the misses, on a scratch copy run by hand with the same counts: 0, 0, 2 and 2
  of 300 dropped at 0.95 and 0.98 of the edge, 26 and 2 of 300 risen at 1 % beyond, none at 2 %
  and 5 %; it was not taken, for the lock bench's time (2 more cycles in each of CI's lock
  runs).
