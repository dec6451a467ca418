# Phase-domain model: runs and figures

Every figure here comes from the **model** (model/, benches/model_bench.py) fed by block simulations of
the **schematic** (the transistor leaves of analog/ on the IHP SG13G2 models), or, for the
compare bench, from the schematic's whole transistor deck (benches/loop.py). Added jitter is
an **estimate from device noise**: ngspice's devices are silent in transient, so it comes from
the simulated sensitivity (the ISF) and the devices' .noise at bias points of the cycle, never
from a transient's jitter.

Runs: 2026-12-19, at commit c698e98 of branch model (main merged after the div part's divider
chains; the lock part's supply network is not in it), outside signoff (the corner's header from
benches/spice.py, the leaves from analog/):
- `IRESCLK_CORNER=CORNER python3 benches/model_bench.py --write-params --workdir
  /tmp/model/M_model_CORNER` (tt also `--plot docs/plots/phase_noise_tt.png`): the block
  figures below and the committed model/params/*.toml;
- `SIGNOFF_DIR=/tmp/model/M_cmp_CORNER IRESCLK_CORNER=CORNER python3 benches/compare.py`;
- the fault on a patched copy (/tmp/model/faultcopy): `IRESCLK_CORNER=CORNER python3
  benches/model_bench.py --workdir /tmp/model/M_fault_CORNER`;
- `python3 benches/logic/bench.py --workdir /tmp/model/logic_run --plot
  docs/plots/coldstart_tt.png` on the new tt parameter file.
Not run: `signoff run` (CI runs it), the benches under `signoff sim`.
Costs are user+sys of the whole bench (`/usr/bin/time`), one ngspice thread a run, at most two
runs at once.

## What the model is

| module | equations | source |
|---|---|---|
| model/adler.py | Adler's equation (A1-A3), the phase domain response and eq. 2.3, the fit of (A1) to two locked phases, the slow part of the locked response | Adler, "A Study of Locking Phenomena in Oscillators"; Yoon, "Quadrature Resonant Clock with Frequency Tuning Capacitor and Amplitude Control Feedback Loop", sections 2.4.2 and 2.4.3 |
| model/isf.py | the ISF from charge kicks (I1), its Fourier fit | Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", sections II and III |
| model/phasenoise.py | phase noise of cyclostationary sources (P1), locked (P2), added jitter (P3) | the same paper, sections III and IV; Adler |
| model/bank.py | the bank's 1/f^2 law (B1) | |
| model/amplitude.py | amplitude against code (M1, M2), the peak comparator | Yoon, section 3.5.2 |
| model/pfd.py | the bang-bang PFD as an event model | analog/bbpfd.spice |
| model/monitor.py | the monitor comparator (Q1) | analog/qmon_mixer.spice, analog/qmon_dac.spice; gain, offset and DAC step from the monitor's results page ("Quadrature monitor: blocks, search and bench", section "Gain and offset before and after the swap") |
| model/plant.py | the logic's plant (the interface of the round) | all of the above |

The lock range is the one of Adler's equation fitted to the two locked phases of a step of the
incoming clock on the block deck (the locked oscillator's phase response, at its locked
amplitude). A first version took it from the phase domain response of an unlocked beat
(eq. 2.3, 160 MHz above the free-running frequency): 190 MHz at tt (scratch run
/tmp/model/m2_tt), against 126 MHz from the locked step. The beat's amplitude swings between
0.42 and 0.62 V while the locked oscillator sits at 0.64 V; the beat's figure predicted the
whole deck's step 18 % (shift) and 23 % (settling) off at tt, the locked step's 2 % and 10 %.

## Block figures (schematic, the model bench's own runs)

| figure | tt | slow | fast |
|---|---|---|---|
| band-search code c (highest code above 7.0 GHz by the law of codes 8 and 24), its frequency, injection gated | 13, 7.00127 GHz | 6, 7.02400 GHz | 19, 7.02415 GHz |
| bank step f(c) - f(c+1) | 29.96 MHz | 36.01 MHz | 26.07 MHz |
| frequency at c with injection on, clock at its common mode | 7.00210 GHz | 7.01615 GHz | 7.03106 GHz |
| amplitude (each side, peak) at amplitude code 40, code c: injection on with the clock at its common mode / locked | 0.570 / 0.667 V | 0.387 / 0.495 V | 0.741 / 0.825 V |
| lock range (Adler fitted to the locked step) | 155.9 MHz | 193.3 MHz | 151.3 MHz |
| step of half a bank step: shift, settling (run) | -11.04 deg, 5.34 ns | -10.72 deg, 4.94 ns | -10.48 deg, 5.70 ns |
| settling by Adler alone / with the fitted slow part | 4.74 / 5.09 ns | 3.80 / 4.76 ns | 5.04 / 5.54 ns |
| slow part: weight, time constant | 0.60, 2.43 ns | 0.81, 2.22 ns | 0.96, 2.55 ns |
| ISF rms (rad per coulomb) | 1.03e+12 | 1.84e+12 | 7.06e+11 |
| L(1 MHz) free-running (estimate) | -113.0 dBc/Hz | -103.4 dBc/Hz | -112.8 dBc/Hz |
| jitter 10 kHz-100 MHz free-running (estimate) | 1.32 ps | 10.74 ps | 3.63 ps |
| locking corner f_p at one bank step of detuning | 71.9 MHz | 89.7 MHz | 71.0 MHz |
| **added_jitter_ps** (row added_jitter, limit 1.5) | **0.008062** | **0.01453** | **0.006048** |
| I leads Q by, free-running (90 wanted) | 91.48 deg | 90.74 deg | 90.29 deg |
| quadrature error locked, before / after the step | +1.02 / +4.89 deg | -6.84 / -1.80 deg | -5.55 / -3.08 deg |
| amplitude at code 32 (scaled), its time constant | 0.491 V, 2.43 ns | 0.309 V, 2.69 ns | 0.659 V, 2.36 ns |
| amplitude code the amplitude loop would settle to on this model | 27 | 48 | 10 |
| cost (user+sys) | 343 s (5.7 core-min) | 312 s (5.2 core-min) | 311 s (5.2 core-min) |

Free-running runs (4.5 ns, read over their last 2 ns) start both peak detectors' hold nodes
at peak_det's own law for the corner's amplitude and the oscillator from a 400 fC kick; a
window whose halves differ by more than 1 MHz fails (docs/failures/model-bench-free-window-drift.md).
At tt this gave the same bank step and step figures as the former 6 ns runs read over their
last 3 ns (compare at tt before the merge of the div part, runs /tmp/model/cmp_tt and
/tmp/model/cmp2_tt: bank step 30.01 / 29.97 MHz against 30.02 / 29.97, shift -11.23 / -10.99
against -11.24 / -10.99 deg, settling 5.38 / 5.09 against 5.39 / 5.09 ns, deck / model).

The added jitter stays two orders under the limit at every corner. The free-running jitter is
much less certain: it is set by the flicker noise of the bias and the tails reaching the phase
through the ISF's mean (its c0 term), which is of the size of the kick fit's residual. Three
runs at tt on almost the same deck gave 32.8 ps (hold nodes not started at their level in the
kick run; folder /tmp/model/model_tt of an earlier run of this day, since overwritten), 5.45 ps
(hold nodes started, before the merge of the div part) and 1.32 ps (the table); their added
jitter 0.025, 0.0091 and 0.0081 ps (locked, every source is high-passed at f_p).
docs/plots/phase_noise_tt.png shows each group of sources, free-running and locked (run
/tmp/model/M_model_tt).

Cost against the budget of 4.5 core-minutes a corner (13 for the three): **over** (16.1 for the
three). The 46 ns kick run (about 150 s) and the 22 ns lock-step run (about 80 s) are two
thirds of it; the lock-step run can't be shortened without moving its figures
(docs/failures/model-step-runs-cost.md).

## On the present design: the model bench of the CI run of 2eda9bd

Figures of the **model**, fed by block runs on the **schematic, cap_bank extracted** (the
drawn bank's capacitance-only extraction in place of its schematic, the coil at 1.7125 nH):
the CI run of commit 2eda9bd, 2026-12-19, `time bash .ci/run` in a fresh clone, the bench
`python3 benches/model_bench.py` under `signoff run signoff/iresclk.toml` (added_jitter
SIGNOFF met at every corner); read from its logs and model_summary.json, run folders
/work/runs/ci-2eda9bd-signoff/iresclk/spec/model/CORNER (not run again here). The block runs
still hold the amplitude code at 40 (RESET_AMP), not the codes in use (30 / 57 / 15). In
brackets the figure of the table above where it moved by more than 2 %.

| figure | tt | slow | fast |
|---|---|---|---|
| band-search code c (by the law of codes 8 and 24), its frequency, injection gated | 12, 7.00838 GHz (13) | 5, 7.02031 GHz (6) | 19, 7.01252 GHz |
| bank step f(c) - f(c+1) | 31.61 MHz (29.96) | 31.11 MHz (36.01) | 28.54 MHz (26.07) |
| frequency at c with injection on, clock at its common mode | 7.00881 GHz | 7.01220 GHz | 7.01849 GHz |
| amplitude (each side, peak) at code 40, code c: injection on / locked | 0.559 / 0.658 V | 0.375 / 0.485 V (0.387 / 0.495) | 0.731 / 0.819 V |
| **lock range** (Adler fitted to the locked step) | **158.6 MHz** | **195.5 MHz** | **150.7 MHz** |
| step of half a bank step: shift, settling (run) | -11.43 deg (-11.04), 5.27 ns | -9.13 deg (-10.72), 4.91 ns | -11.00 deg (-10.48), 5.48 ns (5.70) |
| settling by Adler alone / with the fitted slow part | 4.63 / 5.06 ns (4.74 / 5.09) | 3.75 / 4.75 ns | 4.89 / 5.30 ns (5.04 / 5.54) |
| slow part: weight, time constant | 0.99 (0.60), 2.27 ns (2.43) | 0.88 (0.81), 2.17 ns (2.22) | 0.89 (0.96), 2.43 ns (2.55) |
| ISF rms (rad per coulomb) | 9.92e+11 (1.03e+12) | 1.87e+12 | 7.29e+11 (7.06e+11) |
| **L(1 MHz) free-running** (estimate) | **-112.5 dBc/Hz** | **-104.4 dBc/Hz** | **-105.0 dBc/Hz** (-112.8) |
| jitter 10 kHz-100 MHz free-running (estimate) | 2.29 ps (1.32) | 8.54 ps (10.74) | 10.97 ps (3.63) |
| **locking corner** f_p at one bank step of detuning | **72.7 MHz** | **92.7 MHz** (89.7) | **69.8 MHz** |
| added_jitter_ps (row added_jitter, limit 1.5) | 0.007863 (0.008062) | 0.0139 (0.01453) | 0.0102 (0.006048) |
| I leads Q by, free-running (90 wanted) | 91.07 deg | 89.96 deg | 90.03 deg |
| quadrature error locked, before / after the step | -1.05 / +2.96 deg (+1.02 / +4.89) | -6.73 / -2.35 deg (-6.84 / -1.80) | -3.66 / -0.83 deg (-5.55 / -3.08) |
| amplitude at code 32 (scaled), its time constant | 0.481 V (0.491), 2.42 ns | 0.297 V (0.309), 2.69 ns | 0.650 V, 2.36 ns |
| amplitude code the amplitude loop would settle to on this model | 29 (27) | 49 (48) | 11 (10) |
| cost (user+sys, the bench's own report) | 151 s, 2.5 core-min (5.7) | 151 s, 2.5 core-min (5.2) | 155 s, 2.6 core-min (5.2) |

(The figures before are those of the runs at commit c698e98 above; between them came the
supply network, the Q dummy's divider and the drawn bank, so the moves are not the bank's
alone.) The lock range and the locking corner moved by under 2 % at tt and fast and by 1.2
and 3.3 % at slow. The free-running phase noise at fast moved by 7.8 dB: as said above, the
free-running figure is the model's least certain one (the flicker noise of the bias and the
tails through the ISF's mean, of the size of the kick fit's residual); the added jitter,
where every source is high-passed at f_p, stays two orders under its limit.

docs/plots/phase_noise_tt.png is this run's tt phase noise by source, drawn with no new
simulation from its run folder: `python3 benches/model_bench.py --replot
/work/runs/ci-2eda9bd-signoff/iresclk/spec/model/tt --plot docs/plots/phase_noise_tt.png
--run-name "sign-off run of 2eda9bd"` (commit 2265d5d; it reads the kick run's and the noise
run's outputs and refuses to draw unless they give the summary's free-running and added
jitter; 0.06 core-minutes).

The logic bench on the committed tt parameter file (model/params/tt.toml, from the runs at
commit c698e98, not regenerated): `python3 benches/logic/bench.py --workdir
/work/runs/data/logic_tt --plot docs/plots/coldstart_tt.png`, 2026-12-19, commit bbfd212,
0.19 core-minutes: failures = 2 (the two checks of the case no_lock: the flag high for 34 and
30 comparison cycles), cold start to lock in 28 comparison cycles after injection, lor 10
cycles, 114 checks in 7 cases; the same figures as the run above. docs/plots/coldstart_tt.png
is that run's cold start.

## Compare bench: the model against the whole transistor deck (row model_agreement)

| figure | tt | slow | fast |
|---|---|---|---|
| band-search code c | 13 | 6 | 19 |
| (c) bank step f(c) - f(c+1): deck / model | 30.04 / 29.97 MHz | 36.06 / 36.01 MHz | 26.12 / 26.07 MHz |
| f(c) gated: deck / model | 7.00450 / 7.00127 GHz | 7.02753 / 7.02400 GHz | 7.02728 / 7.02415 GHz |
| (a) settled shift for half a bank step: deck / model | -11.23 / -10.99 deg | -10.85 / -10.67 deg | -11.23 / -10.33 deg |
| (b) settling within 10 % of it: deck / model | 5.41 / 5.09 ns | 5.00 / 4.76 ns | 6.01 / 5.54 ns |
| errors (a) / (b) / (c) | 2.2 / 5.9 / 0.2 % | 1.7 / 4.8 / 0.1 % | 8.0 / 7.8 / 0.2 % |
| **step_error_pct** (limit 20) | **5.89** | **4.81** | **7.96** |
| cost (user+sys) | 497 s (8.3 core-min) | 507 s (8.5 core-min) | 504 s (8.4 core-min) |

**Why CI read 22.93 % at tt.** The oscillator deck of benches/model_decks.py had no Q-tank
dummy of the injection pair, which analog/iresclk_top.spice carries since the AC-coupled,
gated pair came in (about 6 fF across the Q tank at 7 GHz, analog/inj_pair.spice header), and
left the chain's input buffer unloaded; the model's tanks were lighter than the whole deck's.
Rerun on a copy of main at commit 44670c0 with only the model bench's import fixed (run
/tmp/model/old_cmp_tt, 8.2 core-minutes) it gave the same 22.93: the model's oscillator ran
28.7 MHz faster than the whole deck's (code 14: 7.00238 against 6.97367 GHz), so it took code
14 for band search's code, where the whole deck sits 26 MHz below the incoming clock; shift
-14.21 (deck) against -10.95 deg (model), settling 6.27 against 5.19 ns. The deck now carries
both (the pair's dummy with its ref inputs at vss and tail open, the chain's cml_div2 behind
the buffer): docs/failures/model-deck-lighter-than-top.md.

The model's gated frequency at c sits 3.1 to 3.5 MHz under the whole deck's at every corner
(not analysed; one difference left is that the monitor's two buffers drive their mixer in the
whole deck and nothing in the model's deck); the bank step (c) agrees to 0.2 %. The shift (a)
is Adler's prediction from the block deck's two locked phases; the settling (b) takes its slow
part from the block deck's own step, so it compares the whole deck with the blocks as much as
with Adler's equation, whose settling alone is 0.6 to 1.1 ns shorter than the block deck's run
(block figures above).

Cost against the budget of 6 core-minutes a corner (18 for the three): **over**, 8.3 to 8.5 a
corner (25.1 for the three; 7.5 and 7.8 at tt in two runs before the merge of the div part,
whose dividers are in the whole deck: /tmp/model/cmp2_tt and /tmp/model/cmp3_tt). It was 9.2
at tt (run /tmp/model/cmp_tt) with 6 ns free-running runs. The whole deck's 22 ns step run is about half
of it (255 s at tt); neither it nor the block deck's lock-step run can be cut without moving
the figures (docs/failures/model-step-runs-cost.md: the bank's off switch nodes still settle
after 20 ns).

The deck's free-running runs hold the incoming clock at its common mode: with the clock running
and injection gated, the gated pair's feed-through pulls the oscillator.

## The planted fault (fault_circuit_model_row)

tests/faults/inj_pair_gates_on_ref_p.patch couples both gates of the injection pair to ref_p
(MB's coupling capacitor on ref_p). On a patched copy of commit c698e98 (/tmp/model/faultcopy,
runs /tmp/model/M_fault_CORNER) the free-running runs are as before, the lock-step run shows no
settled lock (its phase still moves 0.0416 / 0.0191 / 0.152 rad over the last 2 ns at tt / slow /
fast, against 0.0099 / 0.0089 / 0.048 that a settled lock allows), and the bench prints
`added_jitter_ps = 1000` (unbounded: the row fails) and exits 0, at every corner. The bench
now stops after the lock-step run when nothing locks: 3.0 / 3.0 / 2.7 core-minutes (8.8 for the
three, against 15).

## The logic bench on these parameter files

benches/logic/bench.py (the logic part's, run once on the new tt parameter file, run folder
/tmp/model/logic_run, 36 core-seconds): failures = 2, the two checks of the case no_lock that
signoff/pending lists (the lock flag high for 34 and 30 comparison cycles above and below the
lock edge, against 110 and 76 with the former file); cold start to lock in 28 comparison
cycles after injection. docs/plots/coldstart_tt.png is that run's cold start.

## Parameters typed in, not simulated by the model bench

Each named in its parameter file: the peak comparator's trip (analog/bias_cgm.spice), the
detector's timing (analog/bbpfd.spice), the injection pair's first harmonic at codes 16, 32 and
63 (analog/inj_pair.spice; none at code 0, where inj_dac sinks under 0.1 uA), and the
monitor's gain, offset and DAC step at the summing node of each corner (swap 0; the monitor's
results page above): 1.337 / 1.373 / 1.279 mV a degree, -1.74 / +5.12 / -3.31 mV, 1.010 /
0.999 / 0.964 mV at tt / slow / fast.

## Findings for the other blocks (reported, not changed here)

- Amplitude: the model and compare benches run at amplitude code 40, the logic's reset
  code when they were set up (it is now 28, and the lock bench runs at the code the loop
  settles to: 29 / 55 / 15 at tt / slow / fast), where the amplitude is 0.39 V at slow and 0.74 V at fast (injection on, clock
  at its common mode); the amplitude loop would settle at codes 27 / 48 / 10 on this model.
- Quadrature at code 40 on the model's deck (no mismatch): I leads Q by 90.3 to 91.5 degrees
  free-running, and the locked error is -6.8 to +4.9 degrees over the step's two states.

## Not done

- Under signoff these benches did not run here (`signoff sim` or `signoff run`); CI's run is
  their first there.
- The figures above were measured before the top level got its supply network (package R/L
  and MIM decoupling in analog/iresclk_top.spice) and its Q dummy buffer its cml_div2. The
  model's oscillator deck now has the same cml_div2 behind its Q buffer (xcdivq,
  benches/model_decks.py). On that design, at tt, outside signoff (2026-12-19, run folders
  of benches' defaults in the project's checkout): added_jitter_ps = 0.007986 (6.1 core-minutes),
  step_error_pct = 5.315 (8.7 core-minutes); the sign-off run's figures at every corner are in
  the README's table. The parameter files (model/params/*.toml) are those of the runs above,
  not regenerated on that design.
- The block runs' amplitude code (40) is not the code in use (above): the model's
  amplitude-dependent parameters (ISF, lock range, noise at the bias points) are those of a
  larger tank swing than in use at tt and fast. Moving the runs to the loop's settled code
  needs the model and compare benches rerun at every corner; not done.
- Both benches are over their cost budget (above).
