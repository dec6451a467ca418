# Oscillator, injection path and quadrature: results

Every figure here comes from the **schematic** (the transistor netlists of `analog/` on the
IHP SG13G2 models in ngspice), or from the **model** where it says so; the section "On the
present design" below is of the schematic with the drawn bank's capacitance-only extraction
in place of its schematic (**schematic, cap_bank extracted**), every other section of the
schematic bank with its wire estimates and the coil at 1.761 nH.  Each names the run that
made it.  Runs of 2026-12-19 on this machine; their run folders were not kept, those of the
section "On the present design" were kept.

## On the present design (cap_bank extracted, coil at 1.7125 nH)

The block benches of the oscillator, the injection path and device stress again, on the
design with the drawn bank (build/layout/cap_bank_pex.spice, the extraction that the CI run
of 2eda9bd simulated) and the coil re-centred for it (1.761 to 1.7125 nH), at the codes in
use now: amplitude 30 / 57 / 15 and quadrature's bank code 13 / 5 / 23 at tt / slow / fast.
Outside signoff (each corner's models from benches/spice.py, the leaves from analog/ with
the bank's extraction, one ngspice thread a run), 2026-12-19, the benches of commit bbfd212,
one run folder a run. Each bench's netlist (cells.spice in its run
folder) holds the extracted bank (`spice.netlist_source`: "schematic, cap_bank extracted";
at that commit the benches' own first output line named no source or said "schematic"; they
print netlist_source's words since commit 60caa5b). Costs are user +
sys of the whole invocation (`/usr/bin/time`). The osc bench's figures are from the CI run of
2eda9bd (2026-12-19, `time bash .ci/run` in a fresh clone; `python3 benches/osc.py` under
signoff; run folders that run's build/signoff/iresclk/spec/osc/CORNER). In brackets, the
figure before (sections below) where it moved by more than 2 %.

### Oscillator: supply, amplitude, coupling, start-ups

`python3 benches/blocks/qosc_tb.py --corner CORNER --code 30|57|15 --bank 16`: one start-up
from a kick, 20 ns, read over its last 20 cycles, injection path gated, with the tanks' other
loads (peak detectors, the chain's buffer and divider on I, the dummy buffer on Q with its
outputs open, the monitor's two buffers). A run folder a corner (tb_CORNER inside).

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code in use (the amplitude loop's, at bank code 16) | 30 (28) | 57 (55) | 15 |
| qosc supply + tail_dac, with the tanks' other loads (qosc_tb) | 6.295 + 0.237 mA | 9.717 + 0.370 mA | 4.245 + 0.170 mA |
| tank amplitude, peak differential, I / Q (qosc_tb) | 0.956 / 0.956 V | 0.986 / 0.986 V | 0.894 / 0.894 V |
| free-running frequency at bank code 16; I leads Q by (qosc_tb) | 6.902 GHz; 90.50 deg | 6.639 GHz; 90.45 deg | 7.150 GHz; 90.64 deg |
| core / coupling tail current; coupling ratio (qosc_tb) | 4.608 / 1.687 mA; 0.3660 | 7.081 / 2.635 mA; 0.3722 | 3.112 / 1.131 mA; 0.3635 |
| time to 90 % amplitude from the kick (qosc_tb) | 2.30 ns | 2.54 ns | 2.37 ns |
| qosc supply + tail_dac, amplitude, without the tanks' other loads (the osc bench's coupling-ratio run, 5 ns: the condition of the figures before) | 6.310 + 0.237 mA (5.96 + 0.23), 1.000 V (0.976) | 9.735 + 0.369 mA (9.45 + 0.36), 1.029 V | 4.267 + 0.170 mA, 0.945 V (0.966) |
| coupling_ratio (osc bench) | 0.3660 | 0.3719 | 0.3636 |
| start-ups at the reset codes (amplitude 28, bank 16), wrong mode / failed (osc bench) | 0 / 0 of 8 | 0 / 0 of 8 | 0 / 0 of 8 |
| cost of the qosc_tb run | 0.39 core-minutes | 0.39 | 0.40 |

The osc bench's eight start-ups reach 90 % of their amplitude in 0.95 to 4.04 ns at tt, 0.97
to 6.65 ns at slow (two of them judged on a 15 ns rerun) and 1.08 to 2.97 ns at fast; it
cost 0.9 / 1.5 / 0.9 core-minutes in the CI run. qosc_tb's run (the tanks' other loads, 20 ns)
gives about 4 % less amplitude than the osc bench's (no other loads, 5 ns) at tt and slow and
5 % less at fast, and 0.2 to 0.5 % less supply; the two differ in both, and which part is
the loads' was not separated. The code in use (the bank bench's amplitude walk on the present design)
rose at tt and slow, and the supply at the code in use with it (tt +5.9 %, slow +3.1 %).

### Injection path

History: the figures below are of the pair before 2026-12-21 (on the pins, its gates at vss
and a 24 um short switch while gated). The injection path changed since: commit d81503a (the
pair gated with its gates and tail at 0.3 vdd and a 64 um short switch; the gates at vdd while
injecting as before), the split (the pair driven through its ppf_buf), and commit c665453
(ppf_buf's tail switch on the pair's enable, so that a gated pair's gates see no clock; the
short switch 8 um). The present figures stand in analog/inj_pair.spice's and
analog/ppf_buf.spice's headers and on the results pages "The quadrature-injection mode's
injection path: results" (section The present design) and "Device stress: results".

`python3 benches/blocks/inj_tb.py --corner CORNER`
(a run folder a corner; 0.17 / 0.16 / 0.16 core-minutes):

| figure | tt | slow | fast |
|---|---|---|---|
| DAC current, code 16 / 32 / 63 (mA) | 0.407 / 0.800 / 1.535 | 0.394 / 0.775 / 1.484 | 0.454 / 0.891 / 1.709 |
| tail voltage at code 63, lowest (V) | 0.487 | 0.416 | 0.552 |
| first harmonic of i(out_p) - i(out_n), code 16 / 32 / 63 (mA) | 0.592 / 1.068 / 1.869 | 0.568 / 1.016 / 1.723 | 0.654 / 1.181 / 2.074 |
| residual with en low, code 32, as % of code 32's | 1.078 % | 1.655 % | 0.756 % |
| pair, injecting: differential C / R at 7 GHz | 6.62 fF / 5.6 kohm | 6.56 fF / 6.2 kohm | 6.72 fF / 5.1 kohm |
| dummy (en high, no current): differential C / R | 6.13 fF / 2.6 Mohm | 6.14 fF / 2.9 Mohm | 6.14 fF / 2.1 Mohm |
| I tank / Q tank loads without qosc, differential R at 7 GHz | 602 / 676 ohm (620 / 696) | 454 / 491 ohm (467 / 506) | 759 / 899 ohm (782 / 925) |
| I tank's differential C less the Q tank's, injecting, the bench's deck (the Q dummy buffer open) | +0.02 fF (+0.49) | -0.03 fF (+0.42) | +0.11 fF (+0.58) |
| the same with the Q dummy buffer loaded by a cml_div2, as in analog/iresclk_top.spice | +0.49 fF | +0.42 fF | +0.58 fF |

The pair's and the DAC's figures are those of before to the digits printed: nothing of the
injection path holds the bank or the coil. The tanks' parallel loss resistance, which holds
them, is about 3 % lower. The I-less-Q capacitance of the bench's own deck fell because the deck has
put the chain's cml_div2 behind the I buffer since the figure before, while its Q dummy
buffer stays open (qosc_tb's LOAD_LINES, since commit 5822d34; failure note "The Q tank's dummy chain buffer does
not load the Q tank as the real buffer loads I"): the open buffer carries about 0.4 fF more.
With the one line `Xqdumd qd_p qd_n qdd_p qdd_n ib_cml vdd 0 cml_div2` added to the bench's
load deck of the same runs (`ngspice -b load.sp` in a folder of its own a corner,
0.01 core-minutes each) the difference is the pair's less the dummy's, as before. The bench
itself was not changed.

### Device stress

Superseded (2026-12-21): these figures are of the bench's earlier form (one locked state, Vgs
and Vgd against 1.65 V and Vds against 1.5 V, an amplitude-code sweep with --codes, options it
no longer has); the kit's rating is 1.6 V on every terminal pair, and the bench now runs every
state at every corner: results page "Device stress: results".

`python3 benches/blocks/stress_tb.py --corner CORNER --bank B --codes ...` (bank 23 at fast
with codes 15 28 32, 13 at tt with 30 63, 5 at slow with 57; locked at 7.0 GHz, injection
code 32, the quadrature bench's deck with the tanks' other loads; a run folder a corner;
0.43 / 0.30 / 0.15 core-minutes at fast / tt / slow). The largest over the last ten cycles,
with its device group:

| corner, amplitude code | largest Vds | largest Vgs | largest Vgd | within ratings |
|---|---|---|---|---|
| fast, cold, 15 (in use) | 1.190 V (coupling; injection pair 1.188) | 1.130 V (core) (1.154) | 1.087 V (core) (1.111) | yes |
| fast, cold, 28 (reset code) | 1.428 V (coupling) | 1.402 V (core) | 1.354 V (core) | yes |
| fast, cold, 32 | 1.487 V (coupling) (1.510, over) | 1.467 V (core) | 1.416 V (core) | yes (before: no) |
| tt, 30 (in use) | 1.265 V (coupling) | 1.207 V (core) (1.183 at 28) | 1.138 V (core) (1.115 at 28) | yes |
| tt, 63 | 1.627 V (coupling), core 1.625 V, injection pair 1.531 V: over | 1.625 V (core) | 1.543 V (core) | no (Vds) |
| slow, 57 (in use) | 1.350 V (coupling) | 1.312 V (core) | 1.188 V (core) | yes |

Stress follows the tank amplitude. At the codes in use the largest Vds is 1.19 to 1.35 V, as
before; at fast, cold the same code gives about 1.6 % less than before (1.428 against 1.451 V
at the reset code 28, 72 mV to the Vds rating against 45), and code 32, over by 10 mV before,
is now within it by 13 mV. The sweep stopped at 32: the highest code within ratings at fast,
cold is not known (stress_tb's amp_max_code is the highest of the codes swept). At tt, code
63 (only through the register block's override) puts the coupling and core devices' Vds at
1.63 V and the injection pair's at 1.53 V, over the 1.5 V rating.


## Start-up margin and start-ups under mismatch

Runs of 2026-12-21 on this machine, outside signoff (each corner's models from
benches/spice.py; the kit's mismatch sections with fixed seeds where said), schematic with
the drawn bank's capacitance-only extraction (**schematic, cap_bank extracted**), one ngspice
process at a time.  `make startup` runs both scripts (the margin, then the sweeps); it was
not run whole here: its steps were run one by one, as each table says.

### The margin at every corner

`python3 benches/blocks/qosc_margin.py`, commit dd784bb (the whole table, with the .op of
every code: docs/results/qosc_margin.md; the method: the script's text).  The core's
small-signal negative conductance G_core = -Re(Y_core) at its balanced .op against the loaded
tank's conductance 1/Rp_diff, the tank as the IP has it (coil, bank at the code, wires and
lane loads, injection pair and dummy gated, peak detectors, the chain's, dummy and monitor
buffers), both from AC runs at the corner, read at the start-up frequency (where
Im(Y_tank + Y_core) = 0).  "Mode": the core driven in the wanted mode (Q 90 degrees behind
I), the figure that decides the start; in brackets the I pair alone (Q at AC ground).  The I
tank; the Q tank's figures are within 0.03 of them.

| corner | amp code | gm, one device | Rp_diff at bank 31 / 16 / 0 | margin, mode, at bank 31 / 16 / code in use / 0 | (I pair alone) |
|---|---|---|---|---|---|
| tt | 28 (reset) | 7.99 mS | 587 / 655 / 760 ohm | **2.18** / 2.41 / 2.47 (13) / 2.77 | (1.78 / 1.98 / 2.03 / 2.29) |
| tt | 30 (in use) | 8.29 mS | 587 / 655 / 760 ohm | **2.27** / 2.51 / 2.57 / 2.88 | (1.85 / 2.06 / 2.11 / 2.38) |
| slow | 28 (reset) | 6.53 mS | 402 / 453 / 532 ohm | **1.19** / 1.33 / 1.46 (5) / 1.54 | (0.97 / 1.09 / 1.21 / 1.28) |
| slow | 57 (in use) | 9.02 mS | 402 / 452 / 530 ohm | **1.69** / 1.89 / 2.07 / 2.18 | (1.37 / 1.54 / 1.71 / 1.80) |
| fast | 15 (in use) | 6.85 mS | 828 / 914 / 1051 ohm | **2.62** / 2.87 / 2.75 (23) / 3.26 | (2.12 / 2.33 / 2.23 / 2.67) |
| fast | 28 (reset) | 9.52 mS | 829 / 914 / 1050 ohm | **3.74** / 4.09 / 3.92 / 4.64 | (3.03 / 3.33 / 3.18 / 3.81) |

- **At slow the margin is under 1.5.** At the reset code 28, from which the oscillator must
  start before the logic has a clock, it is 1.19 at the lowest bank code (31), 1.33 at the
  reset bank code 16 and 1.54 at the highest; the I pair alone would not start bank code
  31's tank (0.97): the start there rests on the coupling's help in the wanted mode.  At the
  code in use (57) it is 1.69 to 2.18.  tt and fast have 2.2 and more at every code.
- The form of the first argument, one device's gm against 2/Rp_diff (gm Rp_diff / 2 in the
  full table), reads 2.3 to 3.0 at tt and 1.3 to 1.7 at slow at the reset code; the net
  G_core is lower than gm/2 by the core's own losses (its drains' conductance, the coupling
  devices, the delay networks: 3.06 mS against 4.0 mS at tt, the I pair alone), and the
  coupling adds about 0.6 mS in the wanted mode.
- The tank's loss at slow is 87 % the coil's (a calculation from analog/coil.spice's
  parameters at the start-up frequency, not a run: 2.15 of 2.49 mS at bank code 31), the
  coil's series resistance at 125 C being 1.37 times its 27 C value (its tc1 of 3.8e-3); the
  tanks' other loads are 0.13 mS of it (the same runs without them, below).
- Cross-check against the transients: the osc bench's deck leaves the tanks' other loads out;
  the margin of that deck (`python3 benches/blocks/qosc_margin.py --corner slow --no-loads
  --codes 28 --banks 16,31,0`, the script of dd784bb) is 1.25 / 1.41 / 1.65 at bank codes
  31 / 16 / 0, and its predicted growth rate of the envelope 0.84 / 1.35 / 2.11 per ns at
  6.336 / 6.749 / 7.300 GHz.  The sweep's starts below (that deck, 20 mismatch seeds) grow at 0.47 to 1.19 (median 0.77), 0.93 to 1.72
  (median 1.25) and 1.59 to 2.48 (median 1.96) per ns at 6.32 to 6.34, 6.75 to 6.76 and
  7.32 to 7.33 GHz: the AC figure sits inside the seeds' spread, 8 to 10 % above their
  median (the fit of the transients runs up to a tenth of the settled amplitude, where the
  devices have begun to compress).  Seed 14 is the slowest at all three bank codes.  The
  growth rate is proportional to margin - 1, so the seeds' spread of growth (standard deviation 0.17 per ns at bank code 16) is a spread of
  about 0.05 in margin; the slowest seed at bank code 31 (0.47 per ns against the nominal
  0.84) stands for a margin of about 1.14 in that deck.  With the loads the AC run predicts
  0.66 per ns at bank code 31; the loaded starts below grow at a median of 0.60 per ns (0.40 to 0.79, 13 seeds).

### Start-ups from rest under mismatch

`python3 benches/startup.py` (its text: the deck, the start and the judgement).  Each start:
the DC operating point at the reset codes (amplitude 28, the bank code named, bias running,
injection gated; the sample's own point under mismatch), then a 10 mV step through 50 ohm and
5 fF into the I tank at 0.2 ns, which leaves about 0.15 mV of tank swing, the order of the
tank's thermal noise; the bias's own start (28 to 41 ns after its enable) is not simulated.
Good: settled (the last 10 cycles' amplitude within 1 % of the 10 before), I leading Q, and
90 % of the settled amplitude within 200 ns.  Seeds 1 to 20 of the kit's mismatch models in
every case.  t90: from the step to 90 % of the settled amplitude; t_settle: to within 2 %.
growth: the slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude,
not fitted where fewer than five cycles lie there (at fast the start passes through in
fewer).

| corner | deck | bank code | good of starts | wrong mode | t90 min / median / max | t_settle max | amplitude | growth (1/ns) | page | commit |
|---|---|---|---|---|---|---|---|---|---|---|
| slow | osc bench's (no other loads) | 0 | 20 of 20 | 0 | 4.06 / 5.02 / 5.99 ns | 6.54 ns | 0.564 to 0.766 V | 1.59 to 2.48 (median 1.96) | startup_slow_b0_16.md | e1cf9f2 |
| slow | osc bench's (no other loads) | 16 | 20 of 20 | 0 | 5.88 / 7.74 / 10.34 ns | 11.23 ns | 0.432 to 0.632 V | 0.93 to 1.72 (median 1.25) | startup_slow_b0_16.md | e1cf9f2 |
| slow | osc bench's (no other loads) | 31 | 20 of 20 | 0 | 8.32 / 12.60 / 19.57 ns | 21.31 ns | 0.310 to 0.533 V | 0.47 to 1.19 (median 0.77) | startup_slow_b31.md | dd784bb |
| slow | **loaded tanks** | 31 | 13 of 13 | 0 | 12.31 / 15.86 / 22.62 ns | 24.72 ns | 0.291 to 0.421 V | 0.40 to 0.79 (median 0.60) | startup_slow_loads_b31.md (seeds 1 to 13; seed 14: below) | dd784bb |
| tt | osc bench's (no other loads) | 31 | 20 of 20 | 0 | 3.11 / 3.72 / 4.33 ns | 4.78 ns | 0.750 to 1.023 V | 2.47 to 3.69 (median 2.98) | startup_tt_b31.md | 4818953 |
| fast | osc bench's (no other loads) | 31 | 20 of 20 | 0 | 2.12 / 2.41 / 2.69 ns | 3.13 ns | 1.148 to 1.470 V | 4.41 to 5.14 (median 4.92; 11 of 20 fitted) | startup_fast_b31.md | 4818953 |

Every start that was judged settled in the wanted mode well within the specification's
200 ns, also 13 at slow's lowest bank code with the tanks' loads, where the nominal margin is
1.19; one loaded start there (seed 14) had not settled after 45 ns and was not judged
further (below).  The
start-up time figures are of a start from the noise level; the osc bench's row `startup`
counts its eight kicked starts (kicks of 0.5 V, 90 % amplitude in about 1 to 7 ns) at bank
code 16 and without the tanks' loads, and so does not see the lowest bank code or the loaded
tank: its 0 of 8 failed at slow does not show a margin of 1.2.

The loaded sweep at slow was stopped after seed 13 to change how a start picks its first run
length (seed 12 had needed the 45 ns run, and the rule of that commit started every later
seed there).  Seeds 14 to 20 then ran with the median rule of commit 4818953
(`python3 benches/startup.py --corner slow --loads --first-seed 14 --seeds 7 --banks 31`):
**seed 14 had not settled at the end of its 45 ns run** (the sweep went on to its 200 ns
run, which was stopped unfinished at the deadline, so the start is not judged and no figure
is given; its page was never written); seed 14 is the slowest seed of the osc bench's deck
at every bank code (0.47 per ns at bank code 31, t90 19.6 ns).  Seeds 15 to 20 with the loads
were not run.  So with the loads: 13 of 13 judged starts good, one start unjudged (not
settled within 45 ns), six not run.  Not run: the loaded tanks at
bank codes 16 and 0 (at slow their margins are 1.33 and 1.54, above bank code 31's), and at
tt and fast; tt and fast at bank codes 16 and 0 (margins of 2.4 and more); the bias's own
start from its enable; a whole `make startup` in one go; the osc bench under signoff (its deck
and the core did not change: the CI run of 460a20c's figures stand).

### What would raise it (not made: the core is unchanged)

Figures at slow, the reset code, the loaded tank, the wanted mode; the runs
`python3 benches/blocks/qosc_margin.py --corner slow --codes ... --banks 16,31,0`, the
script of dd784bb (the core variants with `--netlist`, a copy of the leaf netlist with only
the four cross-coupled devices' width and junction areas changed; no such netlist is in the
project), and `python3 benches/blocks/stress_tb.py --corner fast --bank 23 --codes 32 34 36`
(locked, injection code 32; commit dd784bb's bench).

| change | margin at bank 31 / 16 / 0 | start-up frequency at bank 0 | what it costs |
|---|---|---|---|
| none (28, 24 um core) | 1.19 / 1.33 / 1.54 | 7.151 GHz | - |
| reset code 31 | 1.26 / 1.41 / 1.63 | 7.150 | fast, cold, code 32: 1.487 V Vds (coupling devices) |
| reset code 34 | 1.32 / 1.48 / 1.71 | 7.149 | fast, cold: 1.513 V Vds, over stress_tb's 1.5 V, within the kit's 1.6 V (SWSOA) |
| reset code 36 | 1.36 / 1.52 / 1.76 | 7.148 | fast, cold: 1.542 V Vds (core 1.528 V) |
| core 32 um (8 x 4 um) | 1.33 / 1.48 / 1.71 | 7.020 GHz (-131 MHz) | slow's top code is 34 MHz above 7.15 GHz (row bank_high_spare, 1 code): the coil must be re-centred, about 3.6 % less inductance, which takes about 3 % off the margin (the coil's Q fixed): about 1.29 / 1.43 / 1.66 |
| core 40 um (8 x 5 um) | 1.43 / 1.59 / 1.83 | 6.897 GHz (-254 MHz) | the same, about 7 % less inductance: about 1.34 / 1.49 / 1.72 |
| coil Q | - | - | fixed at 10 by the specification (row coil_q, 9.5 to 10.5): 10.5 would add at most 5 % to Rp_diff (the coil is 87 % of the loss) |

- The reset code acts on the start alone (the loop then walks the code to 57 at slow and down
  to 15 at fast), but its stress falls on fast, cold, before the loop has moved it; a margin
  of 1.5 at the lowest bank code needs about code 45 (interpolated between code 36's 1.36
  and code 57's 1.69 at bank code 31; its stress at fast was not run, and code 36 already
  puts 1.542 V on the coupling devices there).
- A wider core raises gm at the same current (one device's gm at slow, code 28: 6.53 mS at
  24 um, 7.43 at 32, 8.16 at 40) but adds capacitance that slow's top code cannot spare; with
  the coil re-centred the tuning span also narrows (the fixed capacitance's share rises),
  which fast's three spare codes below the band would have to absorb (not run).
- The start from rest is at the reset bank code 16 (rtl/dlf_bank.sv's RESET_CODE): a reset
  bank code nearer the top of the bank would give slow 1.54 at code 0 with no stress or
  capacitance cost, at the price of a longer band-search walk at tt and fast (up to 23 codes
  from 0 at fast against 7 from 16); the logic is not this block, and this was not tried.
- Together, code 34 and a 40 um core with the coil re-centred would give about 1.47 at bank
  code 31 and about 1.64 at 16 (an estimate that adds the rows' gains, not a run): even then
  slow's lowest code stays near 1.5.
- Under mismatch the margin spreads by about 0.05 (one standard deviation, above); the
  slowest loaded start at slow's lowest code (seed 12, 0.40 per ns against the nominal 0.66) stands for a margin of about
  seed 12, 0.40 per ns against the nominal 0.66M.  The bias's own start, during which the tails carry less than their
  settled current, only delays the start.


## What changed

| block | change | why |
|---|---|---|
| `inj_pair` | AC-coupled (cap_cmim 10u x 10u a side), gates biased at vdd through rhigh (5 kohm) while `en` is high; `en` low grounds the bias and shorts the gates (24 um NMOS; since changed: gated at 0.3 vdd, the short 8 um, analog/inj_pair.spice); new ports `ref_p ref_n out_p out_n tail en vdd vss` | the clock's 0.8 V common mode left inj_dac's legs in triode (code 63: 1.13 mA); 0.15 mA fed through with injection disabled |
| Q-tank dummy | an identical `inj_pair` on the Q tank, inputs at vss, tail open, `en` on inj_en (instance line `xinjq` in `analog/iresclk_top.spice`) | the I tank alone carried the pair's 12.7 fF a side |
| `qosc` | coupling tails 12 -> 18 units (0.375), coupling devices 6 um -> 15 um (lower overdrive), RC delay rppd 4.5u -> 4u with the larger gate | quadrature in lock (below) |
| `cap_bank` unit (XCp/XCn lines) | cap_cmim 2.53 um -> 2.33 um square | a smaller step, as far as the band at every corner allows |
| `coil` | l_coil_diff 1.74 nH -> 1.761 nH | re-centred on the loaded tank |
| `inj_dac` | unchanged circuit; header figures with the new pair | |
| `tail_dac` | PMOS reference diode MP0 (and its switch) 10 -> 8 units: 6.25 uA a PMOS unit, (code + 2) x 1.5625 uA a qosc tail unit | the amplitude loop ran out of codes at slow |

Files of other parts edited (instance or port lines only): `analog/iresclk_top.spice`
(`xinj` takes `inj_en vdd`, new `xinjq`), `benches/blocks/bias_tb.py` (its two `inj_pair`
lines), `benches/behavioural/inj_pair.spice` (port list), `docs/blocks.md` (rows of qosc and
inj_pair).

## Injection path (benches/blocks/inj_tb.py)

History: the figures below are of the pair before 2026-12-21 (on the pins, its gates at vss
and a 24 um short switch while gated). The injection path changed since: commit d81503a (the
pair gated with its gates and tail at 0.3 vdd and a 64 um short switch; the gates at vdd while
injecting as before), the split (the pair driven through its ppf_buf), and commit c665453
(ppf_buf's tail switch on the pair's enable, so that a gated pair's gates see no clock; the
short switch 8 um). The present figures stand in analog/inj_pair.spice's and
analog/ppf_buf.spice's headers and on the results pages "The quadrature-injection mode's
injection path: results" (section The present design) and "Device stress: results".

The pair with inj_dac and bias_cgm, drains held at vdd by sources whose currents are read,
the incoming clock (7.0 GHz trapezoid, 250 mV peak a side about 0.8 V, 50 ohm a side, 25 ps
20-80 % edges).  `python3 benches/blocks/inj_tb.py --corner tt slow fast`.

| figure | tt | slow (1.14 V, 125 C) | fast |
|---|---|---|---|
| DAC current, code 16 / 32 / 63 (mA) | 0.407 / 0.800 / 1.535 | 0.394 / 0.775 / 1.484 | 0.454 / 0.891 / 1.709 |
| tail voltage at code 63, lowest (V) | 0.487 | 0.416 | 0.552 |
| first harmonic of i(out_p) - i(out_n), code 16 / 32 / 63 (mA) | 0.592 / 1.068 / 1.869 | 0.568 / 1.016 / 1.723 | 0.654 / 1.181 / 2.074 |
| residual with en low, code 32, as % of code 32's | 1.08 % | 1.66 % | 0.76 % |
| pair, injecting (code 32, at balance): differential C / R at 7 GHz | 6.62 fF / 5.6 kohm | 6.56 fF / 6.2 kohm | 6.72 fF / 5.1 kohm |
| dummy (en high, no current): differential C / R | 6.13 fF / > 2 Mohm | 6.14 fF / > 2 Mohm | 6.14 fF / > 2 Mohm |
| I tank / Q tank loads without qosc (coil, bank at code 16, wires, peak detector, buffers, pair or dummy), differential R at 7 GHz | 620 / 696 ohm | 467 / 506 ohm | 782 / 925 ohm |
| I tank's differential C less the Q tank's, injecting | +0.49 fF | +0.42 fF | +0.58 fF |

With inj_dac gated (band search) the pair and its dummy are the same device in the same
state, so both tanks carry the same capacitance and loss; while injecting, the conducting
pair adds about 0.5 fF differential and a 5 to 6 kohm differential loss to the I tank.
The DAC at slow, code 63, with its tail held at 0.6 V gives 1.511 mA (benches/blocks/
dac_tb.py's figure in inj_dac's header): with the pair it reaches 1.484 mA (-1.8 %), its legs
saturated.  The peak detectors and the chain's and monitor's buffers sit on both tanks alike
(analog/iresclk_top.spice: xpki / xpkq, xochain's input buffer / xqdum, xmbi / xmbq).

## The quadrature model (model/quadrature.py)

The generalised Adler description of the LC quadrature oscillator (Yoon, "Quadrature
Resonant Clock with Frequency Tuning Capacitor and Amplitude Control Feedback Loop",
section 2.5.3, equations 2.22 to 2.25) with Adler's injection of the incoming clock into the
I tank (section 2.4.2).  Its first-order answer: the Q tank carries no injection, so at a
residual detuning dw it must find its tank phase 2Q dw/w by turning its coupling current
alone, and the I-to-Q lead moves by

    2Q (dw/w) |1 + m e^{jx}|^2 / (m (m + cos x)),   x = 90 deg - phi

with m the coupling's first harmonic over the core's.  The injection strength does not enter
to first order (`tests/test_model_quadrature.py` checks it); a coupling that does not switch
fully lets the injection's rise of the I amplitude turn the Q tank's current too, a static
error.  With m at most 0.4 (the coupling_ratio row), the factor is at least (1 + m)/m = 3.5.

Model table (`python3 model/quadrature.py`, model figures, fully switched coupling,
injection 0.3 of the core): error at half a bank step, in degrees, against coupling m, delay
phi and step, at loaded Q 5 and 6:

| Q | m | phi | 24 MHz step | 30 MHz | 36 MHz | lock range |
|---|---|---|---|---|---|---|
| 5 | 0.25 | 58 | 5.33 | 6.68 | 8.05 | 191 MHz |
| 5 | 0.35 | 70 | 3.85 | 4.82 | 5.79 | 165 MHz |
| 5 | 0.40 | 80 | 3.45 | 4.31 | 5.18 | 155 MHz |
| 6 | 0.40 | 80 | 4.14 | 5.18 | 6.21 | 129 MHz |

The transistor runs fit an effective loaded Q of about 4.3 to 4.9.

## Design runs at nominal (benches/quadrature.py, no mismatch)

(The runs of this section are of the bench before its cost change: the incoming clock from
pulse sources, 50 time steps a cycle, 9.5 ns locked runs, the Q tank's dummy chain buffer
open.  The bench as it is now, at nominal, is in the section "Cost of the quadrature bench".)

(Runs before the last merge of main, on the bank's 2-finger switch.  After it, tt at code 14
gave 7.0094 GHz, step 30.71 MHz, +4.66 / -3.62, worst 4.69; fast at code 23 7.0030 GHz,
27.19 MHz, +4.98 / -2.75, worst 4.98; slow's code 5 moved to 7.0365 GHz, and code 6, at
7.002 GHz, became the code in use; fast's code 31 at 6.7969 GHz, code 30 at 6.8218 GHz; slow's code 0 at 7.2197 GHz, code 1 at
7.1826 GHz.  `signoff sim signoff/iresclk.toml osc --corner tt` after the merge: coupling
ratio 0.3656, 0 wrong-mode and 0 failed starts.)

`python3 benches/quadrature.py --corner C` (outside signoff: the corner's models without
mismatch).  Codes: the bank code nearest 7.0 GHz at the amplitude code that the loop settles
to; step = |f(code) - f(neighbour)| from the same run.

| corner | amplitude code | bank code (neighbour) | f_free | step | lead error at +half / -half | worst pair |
|---|---|---|---|---|---|---|
| tt | 28 | 14 (15) | 6.9970 GHz | 29.83 MHz | +4.56 / -3.50 | 4.68 |
| slow | 55 | 5 (4) | 7.0150 GHz | 33.40 MHz | +4.59 / -4.44 | 4.82 |
| fast | 15 | 23 (22) | 6.9979 GHz | 26.43 MHz | +4.89 / -2.63 | 4.91 |

These runs mirror the top level as it stands: the chain's input buffer on I drives its
cml_div2, the Q tank's dummy buffer is open, and the buffer's input capacitance depends on
its load (3.93 fF loaded, 4.34 fF open, differential, tt), so the Q tank carries 0.41 fF more
(docs/failures/top-q-dummy-buffer-unloaded.md).  With both buffers alike (the bench's first
form, both open) the same runs gave tt 4.15 (+4.04 / -3.98), slow 5.11 (+4.17 / -4.85), fast
4.38 (+4.35 / -3.17): the imbalance adds about half a degree to the error at +half a step.

(Bank code 6 at slow gave 6.9794 GHz, 20.6 MHz from 7.0 GHz against code 5's 13.4 MHz.)

Band coverage (free-running at the codes in use, same bench, `--free-only --code N`): slow
code 0 at 7.1904 GHz and code 1 at 7.1546 GHz (two codes above 7.15 GHz); fast code 31 at
6.7955 GHz and code 30 at 6.8197 GHz (two below 6.85 GHz).  Steps at the band's ends:
35.8 MHz (slow, code 0 to 1), 24.2 MHz (fast, 31 to 30).  The lock range, from the locked
phases at plus and minus half a step (I against the clock 147.3 and 165.9 degrees at tt,
Adler's sine law, plus and minus 9.3 degrees about 156.6 for 14.85 MHz): about 2 x 92 MHz, so the step is about 0.32 of half the lock range (an
estimate; the bank part's bench measures the lock range).

### The amplitude code in use (benches/blocks/amp_code_tb.py)

The decision at a code: the oscillator deck (both tanks with every load, bias_cgm, the
injection path gated) at the reset bank code 16 after a 10 ns start-up, the I tank's peak
detector's hold node against bias_cgm's vref_pk (the comparator sa_cmp left out);
benches/amp_loop.py (settled_amp_code) plays the loop's walk from the reset code 40 on them.
`python3 benches/blocks/amp_code_tb.py --corner C`:

| corner | threshold (first code high) | held code | decisions at the threshold and below |
|---|---|---|---|
| tt | 29 | **28** | 28: pk 0.8782 V < vref_pk 0.8837 V (0.937 V peak differential); 29: 0.8872 V, high (0.961 V) |
| slow | 55 | **55** | 54: 0.8237 < 0.8280 (0.978 V); 55: 0.8283, high (0.992 V) |
| fast | 16 | **15** | 15: 0.9452 < 0.9456 (0.920 V); 16: 0.9607, high (0.959 V) |

Before tail_dac's unit current was raised by a quarter (docs/failures/
tail_dac-range-short-at-slow.md) the tt walk held 35 and the slow decision was still low at
code 62.  These codes are qosc_tb.AMP_IN_USE, which the osc bench's coupling ratio and the
quadrature bench use.  The detector in the tank trips at about 0.95 V peak differential
(tt), above the 0.894 V (twice 0.447 V) of bias_cgm's own bench on an ideal sinusoid.

## The quadrature row under mismatch (the row's own figure)

`signoff sim signoff/iresclk.toml quadrature --corner C --samples 10 -j 1` (the kit's
mismatch sections, signoff's fixed seeds; schematic), 2026-12-19, branch cost at commit
50e1e4c: the bench as in the previous round, with the Q tank's dummy chain buffer now driving a
cml_div2 of its own (outputs open) as the chain's buffer on I drives the chain's divider, which
the top level's dummy is being given (docs/failures/top-q-dummy-buffer-unloaded.md); run
folders spec/quadrature/C_sample_N of each corner's run:

| corner | bank code in use | phase_error_deg, 10 samples | worst | step (MHz) | lead error at +half / -half (ranges) | core-minutes (user + system, 10 samples) |
|---|---|---|---|---|---|---|
| tt | 14 | 4.01 to 5.02 (sigma 0.30) | **5.02** (sample 6) | 30.1 to 30.8 | +3.59..+4.87 / -4.99..-3.31 | 18.0 |
| slow | 6 | 4.88 to 5.71 (sigma 0.28) | **5.71** (sample 6) | 33.8 to 34.6 | +3.67..+5.17 / -5.67..-4.32 | 17.6 |
| fast | 23 | 4.13 to 5.61 (sigma 0.50) | **5.61** (sample 5) | 26.8 to 27.4 | +3.72..+5.56 / -4.31..-2.22 | 17.9 |

Every sample locked and settled.  The worse sign changes from sample to sample (mismatch
moves the static part), so both are run.  The row is **unmet**: 5.71 degrees against 4; it
stays in signoff/pending with that figure, and its three attempts are in
docs/attempts/quadrature_error/.  The bench cost 53.5 core-minutes for the 30 samples, over
the CI budget of 30, on a machine whose other benches kept 6 to 8 of its 8 cores busy (each
corner's 10 samples one after another; tt beside the monitor's row run, slow beside fast):
about 1.8 core-minutes a sample, against 1.6 before the Q dummy's divider; each sample is one ngspice
process of three transients (8.7 ns free-running, two of 9.5 ns locked) on about 220 MOS
devices.  A limit of the figure, from the section on cost below: the banks' off-switch nodes
are not settled in any run, and at nominal tt the lead error was still moving by 0.01 degree
a nanosecond 18 ns into a locked run (docs/failures/quadrature-bench-bank-switch-nodes.md);
the pulse sources' breakpoints move it by under 0.1 degree at this bench's start
(docs/failures/quadrature-bench-clock-breakpoints.md).

These samples ran before this branch merged main, whose cml_div2 has larger devices (the
divider part's), the load of both chain buffers.  After the merge, nominal design runs
(`python3 benches/quadrature.py --corner C`, no mismatch, 2026-12-19, 94 / 90 / 112 s of
CPU): tt 4.172 (+4.169 / -4.086), slow 4.991 (+4.355 / -4.990), fast 4.429 (+4.429 /
-3.295), against 4.263, 4.996 and 4.423 before it (84 / 66 / 88 s): the row's samples were
not run again after the merge.

The previous round (before the Q dummy's load; `-j 2`, run folders not kept): worst 5.38
at tt (4.29 to 5.38, sigma 0.34; step 30.1 to 30.8 MHz), 5.61 at slow
(4.70 to 5.61, sigma 0.30; 33.9 to 34.7 MHz), 6.13 at fast (4.30 to 6.13, sigma 0.66; 26.8
to 27.3 MHz), every sample settled, 15.7 / 15.5 / 16.9 core-minutes (user time).
Earlier rounds (run folders not kept): before the merge of the bank's new switch
(mm3_C): worst 5.31 / 5.78 (one slow sample unsettled) / 6.04; with both chain buffers alike,
i.e. the top's dummy loaded as the real buffer, on the bank's earlier switch (mm2_C): 4.96 /
5.80 / 5.55, every sample settled; before tail_dac's change (mm_C): 5.47 / 6.18 / 5.52 (tt /
slow / fast).

## Cost of the quadrature bench (not reduced)

The bench's budget in CI is 30 core-minutes for the row's 30 samples (1.0 a sample); it cost
48.0 in the runs above (about 1.6 a sample) and, with the Q dummy buffer's cml_div2 added,
costs more (the section above).  What was tried, all with benches/quadrature.py design runs
(no mismatch unless said; schematic; 2026-12-19; run folders not kept):

| change | comparison (lead error at +half / -half, degrees; worst pair) | verdict |
|---|---|---|
| the incoming clock as a function of time instead of pulse sources (the same waveform, no breakpoints: a fifth fewer time points in the locked runs) | tt, the settled-amplitude start of the third row, window at 3.7 ns: pulse +4.19 / -3.94 at 50 steps a cycle, +4.34 / -3.77 at 100; function +4.36 / -3.73 at 50, +4.37 / -3.74 at 100 (qk4_tt, q100p_tt, qk5_tt, q100b_tt) | with that start the pulse sources' breakpoints move the figure by about 0.2 degree at 50 steps; with the bench's own start, under 0.1 (20 ns runs at 100 steps; docs/failures/quadrature-bench-clock-breakpoints.md) |
| 40 and 30 steps a cycle instead of 50 (with the function clock) | tt, locked 7 ns: 50 steps +4.317 / -3.833 (4.318), 40 +4.330 / -3.818 (4.332) (q6s50_tt, q6s40_tt); locked 9.5 ns: 40 +4.533 / -3.751, 30 +4.531 / -3.749 (q13s40_tt, q13s30_tt); slow and fast not run | within 0.015 degree at tt |
| the start at the settled amplitude (two kicks of about the tank's capacitance times the amplitude, the clock from 0.05 ns at an aimed phase, the hold nodes at their locked levels) and shorter runs (8.1 ns free-running, 6 to 7 ns locked) | against the same deck with long runs (8.7 ns free-running, 11 ns locked, 50 steps): tt 4.426 against 4.497, fast 4.699 against 4.709, slow's +half run not settled at 7 ns (q10_C, qref_C); the lead error at +half still rose by 0.12 degree from 4 to 18 ns at tt (docs/failures/quadrature-bench-bank-switch-nodes.md) | settles the fast modes; what is left is the banks' slow switch nodes |
| the banks' off-switch nodes carried from the free-running run into the locked runs | slow, locked 7 ns: +4.571 / -4.685 against +4.465 / -4.787 without (q12_slow, q10_slow) | moves the figure by 0.1 degree: those nodes are not settled in any run |
| the new start, 30 steps, function clock, 9.5 ns locked, under mismatch | `signoff sim ... quadrature --corner tt --samples 10 -j 1`, first three samples: the +half run of each not settled (its lead error still moving 0.03 degree a window) | fails the row's settle check |
| the start of before, 30 steps, function clock, 9.5 and 11 ns locked | nominal, 9.5 ns: tt +4.641 / -3.707 (4.690), slow +half not settled, fast +4.747 / -2.909 (4.748) against the bench of before with the Q dummy load +4.259 / -4.044 (4.263), +4.299 / -4.995 (4.996), +4.423 / -3.298 (4.423) (q14_C, q_old_C); under mismatch at 11 ns, two of the first three tt samples (1 and 3) not settled | fails the settle check |

So every form without the pulse sources' breakpoints leaves the banks' slow drift alone in
the last windows, where it is not geometric, and the settle check (unchanged) rejects the
run; the bench of before settles because its tail is dominated by the hold nodes' recovery,
whose geometric extrapolation the check accepts.  With the bench's own start, 20 ns locked
runs at 100 steps a cycle give the same figure with either clock form within 0.04 degree and
show the same drift (docs/failures/quadrature-bench-bank-switch-nodes.md): the settled figure
needs the banks' switch nodes at their equilibrium (not done).
The bench therefore keeps its numerics (pulse sources, 50 steps, 8.7 ns and 2 x 9.5 ns) and
its cost; only the Q dummy buffer's load is new.  The design-run options used for these
trials (the time-function clock, timing and start overrides) were removed from
benches/quadrature.py afterwards; the bench is its earlier text plus the Q dummy's load.

## Other rows of the oscillator (benches/osc.py)

`IRESCLK_CORNER=C python3 benches/osc.py`; the deck: qosc, both tanks, tail_dac, bias_cgm,
the gated injection path (pair, DAC, dummy).  Start-ups at the reset codes (amplitude 40,
bank 16; 28 since the section Start-ups at the reset code 28, below), coupling ratio at the
amplitude code in use.  Final design, 2026-12-19:

| corner | coupling_ratio | wrong_mode_starts | failed_starts | oscillator supply at the code in use | core-minutes (user) |
|---|---|---|---|---|---|
| tt | 0.3656 (code 28) | 0 | 0 | 5.96 mA + DAC 0.23 mA, 0.976 V peak differential | 1.9 |
| slow | 0.3716 (code 55) | 0 | 0 | 9.45 mA + 0.36 mA, 1.030 V | 1.9 |
| fast | 0.3638 (code 15) | 0 | 0 | 4.26 mA + 0.17 mA, 0.966 V | 2.4 |

The fault `tests/faults/qosc_no_coupling_delay.patch` (the RC delay removed), applied to a
copy of the project and its osc bench run at each corner (not through `signoff run --only
faults`, which was not run): wrong_mode_starts = 2 / 2 / 2 (tt / slow / fast), failed
starts 0, coupling ratio 0.392 / 0.398 / 0.394; 3.5 / 3.5 / 3.7 core-minutes (user), the
reruns of the wrong-mode starts to 15 ns included.  The row stable_mode fails at every
corner, as the fault's entry asks.

## Device stress (benches/blocks/stress_tb.py)

Superseded (2026-12-21): these figures are of the bench's earlier form (one locked state, Vgs
and Vgd against 1.65 V and Vds against 1.5 V, an amplitude-code sweep with --codes, options it
no longer has); the kit's rating is 1.6 V on every terminal pair, and the bench now runs every
state at every corner: results page "Device stress: results".

Locked at 7.0 GHz (injection code 32), the quadrature bench's deck; the largest |Vds|,
|Vgs|, |Vgd| over the last ten cycles, of the core (MI/MQ), coupling (MCI/MCQ), injection
(MA/MB) and dummy devices and the tails.  Ratings: |Vgs|, |Vgd| at most 1.65 V (SG13G2
Process Specification, Rev. 1.2, section 2.1 NMOS: VGS <= 1.65 V at 125 C); |Vds| at most
1.5 V (the kit's ngspice model parameters of the low-voltage MOS, header: maximum
drain-source voltage 1.5 V).

Final design (tail_dac at 6.25 uA a PMOS unit), fast corner, cold:
`python3 benches/blocks/stress_tb.py --corner fast --codes 15 24 28 29 30 31 32`:

| amplitude code | largest Vds (device) | largest Vgs (device) | largest Vgd (device) |
|---|---|---|---|
| 15 (in use) | 1.208 V (injection) | 1.154 V (core) | 1.111 V (core) |
| 24 | 1.386 V (coupling) | 1.359 V (core) | 1.311 V (core) |
| 28 | 1.451 V (coupling) | 1.430 V (core) | 1.381 V (core) |
| 30 | 1.480 V (coupling) | 1.462 V (core) | 1.413 V (core) |
| 31 | 1.495 V (coupling) | 1.478 V (core) | 1.427 V (core) |
| 32 | 1.510 V (coupling): over | 1.495 V (core) | 1.442 V (core) |

The highest amplitude code at which no core, coupling or injection device exceeds its
rating at fast, cold: **31** (32 puts the coupling devices' Vds at 1.510 V).  The injection
pair's largest Vds is 1.21 V at the code in use.

The other corners with the final DAC (`--corner slow --bank 5 --codes 55 63`, `--corner tt
--bank 14 --codes 28 63`): slow, code 55 (in use) 1.349 V Vds (coupling), 1.312 V Vgs,
1.192 V Vgd (core); code 63 1.420 / 1.395 / 1.275 V, within ratings; tt, code 28 (in use)
1.246 / 1.183 / 1.115 V; code 63 1.615 V Vds (coupling) and 1.611 V Vgs (core), over.  Stress
follows the tank amplitude, which the loop holds at its target: at every corner's code in
use the largest Vds is 1.21 to 1.35 V.  A clamp of 31 for every corner would starve the slow
corner, whose loop settles at 55.  So the clamp stays at 63 (dlf_amp's AMP_MAX_CODE) and the
reset code, from which the loop starts before it reads any amplitude, comes down from 40 to
28, the highest code with 45 mV to the Vds rating at fast, cold (1.451 V, table above): the
loop only raises the code while the detector reads the amplitude below its target, so in
operation the largest Vds is the 1.21 to 1.35 V of the codes in use.  A code written through
the register block's override is not limited by the loop: at tt, code 63 puts 1.615 V on the
coupling devices (docs/datasheet.md, section Device stress).

### Start-ups at the reset code 28

The osc bench with the reset amplitude code 28 (bank 16), `signoff sim signoff/iresclk.toml
osc --corner C`, 2026-12-19, schematic, run folder build/signoff/iresclk.sim.osc of the
project's checkout: 0 wrong-mode and 0 failed start-ups of 8 at each corner; coupling ratio
(at the code in use) 0.3656 / 0.3715 / 0.3638 (tt / slow / fast); at fast the eight starts
settle at 1.38 to 1.39 V peak differential at code 28 within 1.1 to 2.8 ns of 90 % amplitude;
2.0 / 2.8 / 2.2 core-minutes (user+sys, tt / slow / fast, the machine shared with six other
parts' runs).
