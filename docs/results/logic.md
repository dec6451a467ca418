# The logic: results

Every figure here comes from the RTL (rtl/*.sv in Icarus Verilog 13.0, under cocotb 2.1.0 for
the closed-loop cases) around the **model** (model/plant.py, the phase-domain plant, with the
typical corner's parameter file `model/params/tt.toml`, which the model bench wrote from its
block simulations on the schematic). No circuit is simulated by this bench, and no extracted
layout exists.

## Rows (iresclk specification, section Checks)

Run: `signoff sim signoff/iresclk.toml logic` (bench `logic`, `python3 benches/logic/bench.py`,
one run, no corners; 2026-12-19, branch logic at its lock detector of attempt 2 and the
amplitude reset code 28, run folder build/signoff/iresclk.sim.logic; model with the tt
parameters, RTL in Icarus). The bench is deterministic (fixed seeds, no noise in the plant).
docs/plots/coldstart_tt.png was drawn before these two changes and was not drawn again here.

| row | figure | limit | status |
|---|---|---|---|
| logic_failures | 2 failed checks of 124 (the case no_lock, above and below) | 0 | **unmet**: a listed miss, see below |
| lor_flag | 10 comparison cycles | at most 16 | met |
| lor_gate | 10 comparison cycles | at most 16 | met |
| lor_codes_held | 0 code changes | 0 | met |
| band_search_failure | 1 (6.213 GHz and 7.717 GHz both flagged) | at least 1 | met |
| reset_unknowns | 0 output bits | 0 | met |

The planted fault `logic_lor_count_doubled` (tests/faults/logic_lor_count_doubled.patch:
lor_det's count 8 for 4) applies and is caught: the bench run by hand on a patched copy
(2026-12-19, run folder /tmp/logic/fault_run) gave lor_cycles = 18 (row lor_flag fails) and
lor_gate_cycles = 18; signoff's own fault run was not made here.

Cost: the bench, 42.1 s wall and 42.5 s of one core (0.71 core-minutes; `/usr/bin/time` on
`signoff sim signoff/iresclk.toml logic`), one run in CI since it has no corners; the fault's
run by hand took 36.0 s of one core (0.60 core-minutes): some 1.3 core-minutes of CI in all,
within the 3 of the budget.

Other figures of the same run: cold start reaches injection 2645 clk cycles (24.2 us) after
reset (bias 128, the amplitude loop from code 28 up to the comparator's trip, band search of 7
trials of 260 cycles) and the lock flag 28 comparison cycles after injection on; lol 68
comparison cycles after the reference jumps out of the lock range (bound 239); in the no-lock
case the lock flag was high for 110 (above) and 76 (below) comparison cycles before lol, and
low from then to the end.

The same cases on the model's slow and fast parameter files (a robustness run by hand with
LOGIC_CORNER through bench.run_cases, not a row: the bench's rows are at one corner; run
folders /tmp/logic/rob_slow and /tmp/logic/rob_fast, 2026-12-19, this branch's final RTL;
36 and 33 s of one core) failed only the two no_lock checks, of 120 each: lor 12 comparison
cycles, gated 10, no code change, both out-of-band references flagged, the lock flag 28
comparison cycles after injection on, lol after the jump at 46 (slow) and 110 (fast); in the
no-lock case the flag was high 24 and 66 (slow), 32 and 98 (fast) comparison cycles (above,
below) before lol.

A second run of the bench on the final commit (`signoff sim`, 2026-12-19) gave the same
figures in 33.6 s wall, 34.3 s of one core (0.57 core-minutes); the fault on a copy of that
commit (run folder /tmp/logic/fault2_run) again lor_cycles = 18, 37.2 s of one core.

## With the parameter files of the drawn bank

The model's parameter files (model/params/*.toml) were generated again on the present design
(the drawn bank's extraction, the coil at 1.7125 nH): `IRESCLK_CORNER=C python3
benches/model_bench.py --write-params` at tt, slow and fast, 2026-12-19, run folders
/work/runs/params/C, 2.2 core-minutes each; every parameter came out as in the model bench of
the CI run of 2eda9bd. The logic bench on them (`python3 benches/logic/bench.py --workdir
/work/runs/logic_newparams --plot docs/plots/coldstart_tt.png`, RTL in Icarus around the
model with the tt file; 11 s wall, 0.21 core-minutes):

| figure | before (parameters of the schematic bank) | now |
|---|---|---|
| failures (logic_failures) | 2 | 2 (the case no_lock, above and below) |
| lor_cycles (lor_flag) | 10 | 12 |
| lor_gate_cycles (lor_gate) | 10 | 10 |
| lor_code_changes (lor_codes_held) | 0 | 0 |
| out_of_band_flagged (band_search_failure) | 1 | 1 |
| reset_unknown_outputs (reset_unknowns) | 0 | 0 |
| no_lock: flag high before lol, above / below (comparison cycles) | 34 / 30 | 30 / 38 |
| cold start: clk cycles to injection; comparison cycles to the flag | 2645; 28 | 2054; 28 |
| lol after the reference jumps out of the lock range (comparison cycles) | 68 | 12 |

The lock flag over 100 plant seeds a corner on the new files (`python3
benches/logic/bench.py --sweep-nolock 100 --sweep-corner C --workdir /work/runs/nolock_C`,
2026-12-19; 0.31 core-minutes each):

| corner (model parameters) | no-lock runs with the flag never up | flag high at most (comparison cycles) | one code off: plant locked, flag at |
|---|---|---|---|
| tt | 23 of 100 (26 before) | 96 (128) | 100 of 100, 28 in all |
| slow | 16 of 100 (23) | 118 (116) | 100 of 100, 28 in all |
| fast | 28 of 100 (26) | 74 (110) | 100 of 100, 28 in all |

The analysis of the no_lock case's miss holds as it stands (docs/attempts/logic_failures/,
with a fourth look).

## The cases of the bench (benches/logic/cases.py)

Each case resets the logic and takes a new plant (fixed seeds), and checks over its whole trace
that the bank code never moves on an edge after a cycle with inj_en high, and that inj_en is
never high together with lor or band_fail.

| case | what it does and checks |
|---|---|
| cold_start | 7.0 GHz from reset: injection on, the bank code at the bracket (f(c) > 7.0 GHz > f(c + 1)) or within 1.4 steps, the amplitude code at the comparator's trip code or one below, the lock flag within 30 comparison cycles of inj_en with the plant locked, lock held 300 cycles with the codes unchanged. Its trace draws docs/plots/coldstart_tt.png |
| band_search | 6.86, 6.93, 7.06 and 7.14 GHz, and 6.5 and 7.5 GHz where they lie inside the plant's bank by half a step or more: the code as above, lock within 30 comparison cycles; within half a step of the bank's end (7.5 GHz here): the search must end consistently (band_fail at the bank's end code, or injection at a code within 1.4 steps) |
| lock_and_lol | lock at 7.0 GHz; the reference jumps to twice the lock edge above the oscillator (the edge measured on a probe plant): lol within the frequency check's bound (4 f / f_beat + 30 comparison cycles, f_beat = the Adler beat; 239 here), sticky for 200 cycles with lock low; a restart through the register block: band search at the new frequency, lock again |
| loss_of_reference | the reference stops at a seeded cycle while locked, and at a seeded cycle of the band search: lor and injection gated within 16 comparison cycles, no bank or amplitude code change in the 200 comparison cycles after the stop, lor held and injection off when the reference returns (60 cycles), then a restart through the register block recalibrates and locks |
| out_of_band | references below and above the plant's bank: min(6.5 GHz, 0.97 f(31)) and max(7.5 GHz, 1.03 f(0)): band_fail with the code at the bank's end, injection never on, no lock, band_fail held 200 cycles; out_of_band_flagged = 1 when both hold |
| no_lock | the bank code held by the register block's override at the 7.0 GHz code, the reference 15 % beyond the lock edge above and below: the plant does not lock; the lock flag never rises after inj_en (the specification's case: **missed**, both checks fail, see below); and the lock flag is low from the frequency check's bound (4 f / f_beat comparison cycles, f_beat = the Adler beat) to the end of the run |
| spi | while locked: ID, STATUS against the pins, SEQ, BANK and AMP read back; INJ written and read back with the pin and lock holding; a frame cut after 12 bits writes nothing; the bank override written under injection does not move the bank; a monitor reading on request (qmon_en during it, QMON_READ equal to the search's reading); a restart gates injection at once and the loop locks again |

With the tt parameters the plant's bank spans about 6.405 to 7.492 GHz (from the out-of-band
references below), so 6.5 GHz and 7.5 GHz lie inside it or within half a step of its end: the
out-of-band case then uses 6.213 and 7.717 GHz, and band_search takes both. The iresclk
specification's band is 6.85 to 7.15 GHz.

The reset test (tests/cases/rtl/tb_reset.sv, Icarus four-state) counts the output bits that
are x or z during reset with every input but clk unknown, and 20 cycles after the release.

## Loss of reference (rtl/lor_det.sv)

ref_tick (the incoming clock / 256: a level change every 4 comparison cycles, every 2 clk_ctl
cycles) passes a two-flop synchroniser and a third flop that marks its level changes. Armed
once it has seen two level changes (or by the band search, which needs a reference), lor_det
raises lor after 4 clk_ctl cycles without one: at most 3 + 4 = 7 clk cycles = 14 comparison
cycles after the incoming clock's last ref_tick change. lor_set (the cycle before lor rises)
puts the sequencer in LOR, which gates inj_en off on the same edge, and freezes both loop
filters. The codes move only in a cycle with a fresh level change of ref_tick (or before the
reference has been seen at all), so a step decided on decisions taken after the reference
stopped is held and then frozen. Left open, and not to be closed by any causal detector: a
step taken on the edge at which a level change that came before the stop leaves the
synchroniser, within 2 clk cycles after the stop (the synchroniser's latency; the stop itself
is known only 7 cycles later). A stop at a random time so moves a code with a chance of about
2 cycles in the cycles between steps: 2 in 16 in the amplitude loop, about 7 times 2 in 2600
in the band search. The longer sweep measured it (`python3 benches/logic/bench.py --sweep-lor
40 --sweep-state 2`, and `--sweep-state 1`, run folders /tmp/lw/sweep and /tmp/lw/sweep1, this
branch, 2026-12-19; model, RTL): 40 stops spread over 2400 cycles of band search gave lor after
10 or 12 comparison cycles every time and one code change after one stop (at cycle 785 of the
search: the vote's 256 samples were in at the cycle before the stop, the step came on the next
fresh level change, one cycle after the stop); 40 stops over the first 320 cycles of the
amplitude loop gave one code change after each of 3 stops (cycles 29, 45, 61: 16 apart, on the
loop's steps). The bench's own case (a seeded stop in the band search, and one while locked,
where the codes do not move anyway) gave 0, which is the row's figure: it is met by that case,
and a stop in those windows would fail it. Recovery only through the sequencer: a restart
(register CTRL bit 0) or a reset; the returning reference alone changes nothing.

## The no_lock case's miss

The specification's logic bench has a case with the incoming clock just outside the lock range,
where lock must not rise (15 % beyond the lock edge of the 7.0 GHz code, 76.7 MHz above and
73.2 MHz below at tt, the bank held there by the override). In the run above the lock flag
rises 28 comparison cycles after injection on and lol drops it at 138 (above) and 104 (below)
(with the model's parameter files regenerated on the merged design, 2026-12-19, the flag is
high for 34 and 30 comparison cycles instead: `python3 benches/logic/bench.py`, tt):
both checks "lock never rises after inj_en" fail, the bench prints failures = 2 and the row
logic_failures is unmet (signoff/pending). Three attempts are recorded in
docs/attempts/logic_failures/; with the analysis there they show the case out of reach within
the 30-cycle limit of the lock flag (iresclk specification, section Binding rows), for the
bench's seed and for three quarters of the divided clocks' starting phases. The case stays in
as a listed miss.

## What the lock detector sees of a beat (rtl/lock_det.sv)

Locked, the divided clocks keep a constant phase: the bang-bang decision is constant, and
ref_tick (f/256) changes level every 2 clk_ctl cycles (f/64) at a fixed phase. lock_det:

- lock at sample 14 after injection on (28 comparison cycles) at the earliest, when the
  decision has been the same for at least 8 samples, two ref_tick level changes have come
  with a drift under 2 clk cycles, and no beat was seen;
- a beat: from sample 6 (after a pull-in of 5 samples; injection lock takes 2 to 4
  comparison cycles on transistors) until lock, any change of the decision raises lol, sticky
  until the sequencer's clear, and lock stays low;
- after lock: 4 opposite samples, a drift of 2 clk cycles, or injection falling raise lol.

An oscillator pulled just outside its lock range beats at f_beat = f_edge sqrt(r^2 - 1)
(Adler; r = 1.15 gives some 43 MHz at tt): the divided clocks slip one comparison cycle every
f/f_beat = 160 comparison cycles, 0.18 of a comparison cycle within the 28 to the flag. The
decision keeps its sign while the phase drifts, except for some 22 comparison cycles once a
slip (the divided edges passing within the detector's reset and blind time, 0.66 ns at tt);
ref_tick's level changes move 0.09 clk cycles against clk_ctl within the window and change a
sampled interval only when one crosses a clk edge, as a locked loop's on a clk edge does too
(so the drift limit stays 2 clk cycles, 4 f/f_beat comparison cycles). Where neither moves
within the window the inputs up to the flag are those of a locked loop.

The lock flag over 100 plant seeds a corner (`python3 benches/logic/bench.py --sweep-nolock
100 --sweep-corner C`, benches/logic/sweep_nolock.py: each seed draws the divider chains'
starting states; no-lock runs 15 % beyond the lock edge, above for even seeds, below for odd
ones, and runs at 7.0 GHz with the bank one code off, as the transistor lock bench starts;
the codes set by the overrides; 2026-12-19, run folders /tmp/logic/final_sweep_tt, _slow,
_fast; model at each corner's parameters, RTL in Icarus; 61 to 63 s of one core each):

| corner (model parameters) | no-lock runs with the flag never up | flag high at most (comparison cycles) | one code off: plant locked, flag at |
|---|---|---|---|
| tt | 26 of 100 | 128 | 100 of 100, 28 in all |
| slow | 23 of 100 | 116 | 100 of 100, 28 in all |
| fast | 26 of 100 | 110 | 100 of 100, 28 in all |

The earlier detector (flag at 8 equal samples, a change only restarting the count) gave the
flag in 60 of 60 no-lock runs at tt (run folder /tmp/logic/sw_base) and at 16 to 20 comparison
cycles one code off. In the closed-loop transistor bench (benches/lock.py) the lock flag
should now come at 28 comparison cycles at every corner, its decisions settled by sample 3
as its flag at 16 to 20 with the earlier detector shows (an inference, not a run: no ngspice
run was made in this part).

## Band search (rtl/dlf_bank.sv)

Successive approximation over the 5-bit code and a neighbour check, each trial voting N = 256
decisions of the bang-bang detector (docs/failures/dlf_bank-short-vote-on-bang-bang-detector.md:
with 8 decisions the search ended two or more codes off in 29 of 32 emulated searches on the
plant). A search takes some 2600 clk cycles (24 us); it resolves offsets above about 14 MHz,
and below that may end one code beyond the bracket.

## Register map (rtl/regs.sv)

SPI mode 0 slave, most significant bit first, 16-bit frames: bit 15 = 1 write / 0 read, bits
14..8 the address, bits 7..0 the data (a read's data comes on miso during bits 7..0). The
pins pass two-flop synchronisers in the clk_ctl domain: sclk high and low for at least
4 clk_ctl periods (36.6 ns) each, sclk at most 13.6 MHz (10 MHz as the working figure).

| address | name | access | bits (reset) |
|---|---|---|---|
| 0x00 | ID | R | 0x71 |
| 0x01 | STATUS | R | [0] lock [1] lol [2] lor [3] band_fail [4] inj_en [5] bias_en [6] qmon_busy [7] qmon_done |
| 0x02 | SEQ | R | [2:0] sequencer state: 0 BIAS, 1 AMP, 2 BAND, 3 WAIT_INJ, 4 INJ, 5 FAIL, 6 LOR |
| 0x03 | BANK | R | [4:0] bank code in use |
| 0x04 | AMP | R | [5:0] amplitude code in use |
| 0x05 | QMON_READ | R | [6:0] the monitor's last reading (the sum of its two 6-bit results) |
| 0x06 | QMON | R | [5:0] qmon_code [6] qmon_swap [7] qmon_en |
| 0x08 | CTRL | W (reads 0) | [0] restart (from BIAS; clears lol, lor, band_fail) [1] qmon_start; one-cycle pulses |
| 0x09 | OVR | RW | [0] bank override [1] amplitude override (0, 0) |
| 0x0A | OVR_BANK | RW | [4:0] bank code under override (16) |
| 0x0B | OVR_AMP | RW | [5:0] amplitude code under override (28), clamped at AMP_MAX_CODE |
| 0x0C | INJ | RW | [5:0] inj_code (32) |

Other addresses read 0 and ignore writes. The overrides keep the loops' rules: the bank code
moves only while injection is gated, and under loss of reference both codes stay frozen.

## Amplitude reset code (rtl/iresclk_ctrl.sv, rtl/dlf_amp.sv)

dlf_amp starts at code 28 (and the register block's OVR_AMP resets to 28): at the fast
corner, cold, codes above 31 overstress the core (Vds 1.51 V at code 32, rating 1.5 V), which a
reset code of 40 did at start-up until the loop walked down. From 28 the loop walks up to the
settled code, about 55 at the slow corner: 27 steps of 16 clk cycles (432 cycles) and the
dither of 4 reversals, 31 steps in all, within the sequencer's AMP_MAX of 2048 cycles (127
steps); benches/amp_loop.py plays that walk (tests/test_amp_loop.py, against the RTL in
Icarus at thresholds 27, 28, 29 and 55). The osc bench's start-up codes are not this part's.

## Not done here

- The closed-loop transistor bench (benches/lock.py) was not run with this logic (no ngspice
  runs in this part): its lock flag now comes no earlier than 28 comparison cycles after
  injection enable, and its own RESET_AMP (40) is that bench's preset, not changed here.
- The no_lock case is missed (above).
- The OpenROAD flow of the logic (rows flow_*) is not built.
