# Phase-domain model: runs and figures

Every figure here comes from the **model** (model/, benches/model_bench.py) fed by block
simulations of the **schematic, cap_bank extracted** (the transistor leaves of analog/ on the
IHP SG13G2 models, the drawn bank's capacitance-only extraction in place of its schematic),
or, for the compare bench, from the schematic's whole transistor deck (benches/loop.py, the
bank extracted too). Added jitter is an **estimate from device noise**: ngspice's devices are
silent in transient, so it comes from the simulated sensitivity (the ISF) and the devices'
.noise at bias points of the cycle, never from a transient's jitter. Every bench figure is of
a nominal bench (no mismatch).

Runs (2026-12-20, commit 805d6ba, this page's figures): `signoff sim signoff/iresclk.toml
model --corner CORNER -j 2` and `signoff sim signoff/iresclk.toml compare --corner CORNER -j 2`
at tt, slow and fast (compare at tt at commit 17bced1, whose compare bench is the same as
805d6ba's). The machine was shared with three other developers' simulations throughout, so
every cost below is higher than on an idle machine (see Cost).

## What the model is

| module | equations | source |
|---|---|---|
| model/adler.py | Adler's equation (A1-A3), the phase domain response and eq. 2.3, the fit of (A1) to two locked phases, the slow part of the locked response, the locked dynamics with two real poles (A4, A5) | Adler, "A Study of Locking Phenomena in Oscillators"; Yoon, "Quadrature Resonant Clock with Frequency Tuning Capacitor and Amplitude Control Feedback Loop", sections 2.4.2 and 2.4.3 |
| model/isf.py | the ISF from charge kicks (I1), its Fourier fit | Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", sections II and III |
| model/phasenoise.py | phase noise of cyclostationary sources (P1), locked through the locked dynamics' transfer (P2), added jitter (P3) | the same paper, sections III and IV; Adler |
| model/bank.py | the bank's 1/f^2 law (B1) | |
| model/amplitude.py | amplitude against code (M1, M2), the peak comparator | Yoon, section 3.5.2 |
| model/pfd.py | the bang-bang PFD as an event model | analog/bbpfd.spice |
| model/monitor.py | the monitor comparator (Q1) | analog/qmon_mixer.spice, analog/qmon_dac.spice; gain, offset and DAC step from the monitor's results page ("Quadrature monitor: blocks, search and bench", section "Gain and offset before and after the swap") |
| model/plant.py | the logic's plant (the interface of the round) | all of the above |

## The amplitude code in use

Both benches first find the amplitude code that the logic's amplitude loop settles to at the
corner, as the lock bench finds it: on the lean deck of benches/bank.py at the reset bank code
16, bank.settled_amp_code (benches/amp_loop.py's emulation of dlf_amp and the sequencer on
the peak detector's settled decisions), in the bench's own run (benches/model_bench.py,
amp_in_use; nothing is read from another bench). Every block run and the compare bench's
whole deck then hold that code. Before this, they held code 40 (the logic's reset code when
they were set up; docs/failures/model-runs-at-reset-amplitude.md).

| | tt | slow | fast |
|---|---|---|---|
| amplitude code in use (the walk's threshold) | 30 (30) | 57 (57) | 15 (16) |
| decision runs of the search: runs, simulated ns, core-minutes (model bench's run) | 6, 24 ns, 1.69 | 8, 39 ns, 3.39 | 4, 12 ns, 1.15 |
| each side's peak amplitude at that code, bank code 16 (lean deck) | 0.482 V | 0.498 V | 0.458 V |
| the code the model's own amplitude plant would settle to (amp_loop on [amplitude]) | 30 | 49 | 17 |

The search asks the reset code 28 and 24 first and takes secant steps from them; at slow the
secant's first step lands on code 63, and codes 57 and 56 lie within 3 mV of the trip, so
they take the 6 and 12 ns runs. The model's own plant agrees at tt and is 8 and 2 codes off
at slow and fast: its trip amplitude is typed in from analog/bias_cgm.spice's header, and its
amplitude law is a line through two codes six apart (a finding for the logic bench's plant,
which uses the tt file; not changed here).

## Fitted on one stimulus, judged on another

The model's locked dynamics (Adler's lock range and psi0 from the two locked phases, and the
slow part of the response) are fitted to the block deck's step of the incoming clock **down**
by half a bank step (benches/model_bench.py, FIT_STEP = -0.5): the clock at 7.0 GHz from time
0, the step at 10 ns, 12 ns more. The row model_agreement is judged on the whole deck's step
**up** by half a bank step (JUDGE_STEP = +0.5; the iresclk specification, section Checks, row
model_agreement: a frequency step of half a bank step while locked), which the model never
saw: Adler's equation with the fitted lock range predicts the settled shift (a) of the step
up from the locked phases of the step down, and the slow part fitted to the step down sets
the model's settling time (b). Before this, the block deck and the whole deck both stepped up,
and the model's lock range, psi0 and slow part were fitted to the very response it then
predicted.

The step down moves the residual detuning from d to d + step/2 (d = f(c) - 7.0 GHz, between 0
and one bank step), the step up from d to d - step/2: the model must carry Adler's
nonlinearity across both.

## Block figures (the model bench's own runs)

| figure | tt | slow | fast |
|---|---|---|---|
| band-search code c (highest code above 7.0 GHz by the law of codes 8 and 24), its frequency, injection gated | 13, 7.00693 GHz | 4, 7.03424 GHz | 22, 7.01319 GHz |
| bank step f(c) - f(c+1) | 26.25 MHz | 36.48 MHz | 22.76 MHz |
| frequency at c with injection on, clock at its common mode | 7.00473 GHz | 7.03096 GHz | 7.01016 GHz |
| amplitude (each side, peak) at c: injection on, clock at its common mode / locked | 0.451 / 0.569 V | 0.510 / 0.593 V | 0.393 / 0.549 V |
| **lock range** (Adler fitted to the locked step down; half of it) | **179.4 MHz (89.7)** | **145.2 MHz (72.6)** | **210.2 MHz (105.1)** |
| the fit's step: shift, settling (block deck) | +8.48 deg, 4.92 ns | +17.55 deg, 6.50 ns | +6.30 deg, 4.52 ns |
| settling by Adler alone / with the fitted slow part | 4.15 / 4.75 ns | 6.53 / 5.98 ns | 3.55 / 4.38 ns |
| slow part: weight, time constant | 0.65, 2.27 ns | 1.00, 2.80 ns | 0.49, 2.32 ns |
| ISF rms (rad per coulomb) | 1.25e+12 | 1.16e+12 | 1.41e+12 |
| L(1 MHz) free-running (estimate) | -109.2 dBc/Hz | -108.3 dBc/Hz | -109.9 dBc/Hz |
| jitter 10 kHz-100 MHz free-running (estimate) | 5.01 ps | 5.27 ps | 4.68 ps |
| locked dynamics at one bank step of detuning: Adler's stiffness q / 2 pi | 85.8 MHz | 62.8 MHz | 102.6 MHz |
| the two poles fitted (A4) / 2 pi | 1127 and 73.8 MHz | 3139 and 56.8 MHz | 1348 and 81.9 MHz |
| **added_jitter_ps** through the fitted dynamics (row added_jitter, limit 1.5) | **0.008257** | **0.01213** | **0.006532** |
| added jitter with Adler's single corner instead | 0.008512 | 0.01245 | 0.006798 |
| I leads Q by, free-running (90 wanted) | 91.14 deg | 90.61 deg | 91.50 deg |
| quadrature error locked, before / after the fit's step | -0.35 / -4.07 deg | -8.31 / -13.69 deg | -1.75 / -5.39 deg |
| amplitude at the step's code (scaled), its time constant | code 36: 0.516 V, 2.11 ns | code 63: 0.547 V, 2.54 ns | code 21: 0.487 V, 1.72 ns |
| cost (the bench's own cost line) | 510.0 core-s (8.5 core-min) | 578.2 core-s (9.6) | 445.6 core-s (7.4) |

With the amplitude loop's code the tank swings about 0.45 to 0.51 V a side free-running at
every corner (with code 40: 0.56 / 0.38 / 0.73 V at tt / slow / fast), so the lock range now
rises from slow to fast with the injection's share of the tank current: half of it 89.7 MHz at
tt (79.3 with code 40), against 94.2 / 93.3 / 92.4 MHz at the bank bench's three in-band codes
(docs/results/bank.md, a different method: two locked runs 25 MHz either side of each code's
own frequency). At slow half the lock range is 72.6 MHz (97.8 with code 40) against 78 to 81
from the bank bench at code 55; one bank step (36.5 MHz, the largest residual detuning) is
half of it.

The locked quadrature error at slow, -8.3 to -13.7 degrees across the fit's step at c = 4 on
this symmetric deck, is the model deck's and not a row (quadrature_error is judged by the
quadrature bench on mismatch samples); it is larger than with code 40 (-6.7 / -2.4) because c
now lies nearly a full step above 7.0 GHz and the step down adds half a step more.

## The locked noise's corner

The locked noise is the free-running noise times the transfer |s G(s)|^2 of the locked
dynamics (model/phasenoise.py, P2), G(s) the phase error's answer to a detuning. Linearised
about a lock, two limits hold whatever states the oscillator has beyond Adler's one: G(0) =
1 / q, the lock's stiffness q = sqrt(w_L^2 - dw^2) of Adler's equation with the fitted lock
range (A3), and s G(s) -> 1 far above the lock (the detuning slips the phase before the
injection can act). With two real poles that satisfy both, G(s) = (s + z) / ((s + p1)(s +
p2)), z = p1 p2 / q (model/adler.py, A4). The bench fits p1 and p2 (benches/model_bench.py,
locked_dynamics) to the model's own normalised answer to a small step at one bank step of
detuning: Adler's single pole at q with the slow part fitted to the lock-step run (the second
pole of 2.3 to 2.8 ns). Adler alone is p1 = p2 = q.

docs/plots/locked_transfer.png (drawn from the three run folders with no simulation:
`python3 benches/model_bench.py --transfer-plot RUN/model/tt RUN/model/slow RUN/model/fast
--plot docs/plots/locked_transfer.png --run-name "signoff sim runs of 805d6ba"`, 3.2
core-seconds) shows both transfers at each corner. The fitted dynamics follow Adler's from
10 kHz up to some 55 to 70 MHz (the same stiffness), then lie at most 1.1 / 0.8 / 1.7 dB
below it (at tt / slow / fast, near 290 to 420 MHz) and more than 0.5 dB below it up to 1.3
to 2.5 GHz: the slow pole (73.8 / 56.8 / 81.9 MHz, below q / 2 pi) holds the phase error's
answer to a detuning below Adler's between the poles. The added jitter through the fitted
dynamics is 3.0 / 2.6 / 3.9 % below Adler's single corner's at tt / slow / fast: Adler's
single corner matches the fitted dynamics to within 4 % of the row's figure, and the row
takes the fitted one. (The transfer's -3 dB point, printed as f_p_hz in the summary and on
the plot, lies above q / 2 pi, at 105.8 / 71.1 / 153.4 MHz, because the transfer between the
poles stays above -3 dB.)

docs/plots/phase_noise_tt.png is the tt run's phase noise by source, free-running and
locked through the fitted dynamics (`python3 benches/model_bench.py --replot RUN/model/tt
--plot docs/plots/phase_noise_tt.png --run-name "signoff sim run of 805d6ba"`, 7.9
core-seconds; it redraws only when the run's outputs give the summary's jitters).

## Compare bench: the model against the whole transistor deck (row model_agreement)

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code in use, band-search code c | 30, 13 | 57, 4 | 15, 22 |
| the fit's stimulus (block deck) / the judged one (whole deck) | -13.13 / +13.17 MHz | -18.24 / +18.29 MHz | -11.38 / +11.41 MHz |
| (c) bank step f(c) - f(c+1): deck / model | 26.35 / 26.26 MHz | 36.57 / 36.48 MHz | 22.82 / 22.76 MHz |
| f(c) gated: deck / model | 7.01054 / 7.00693 GHz | 7.03783 / 7.03424 GHz | 7.01698 / 7.01319 GHz |
| (a) settled shift of the step up: deck / model | -8.48 / -8.37 deg | -13.37 / -14.87 deg | -6.20 / -6.20 deg |
| (b) settling within 10 % of it: deck / model | 4.91 / 4.73 ns | 5.74 / 5.97 ns | 4.27 / 4.34 ns |
| errors (a) / (b) / (c) | 1.26 / 3.69 / 0.32 % | 11.24 / 3.97 / 0.25 % | 0.10 / 1.50 / 0.27 % |
| **step_error_pct** (limit 20) | **3.691** | **11.24** | **1.504** |
| cost (the bench's own cost line) | 590.7 core-s (9.8 core-min) | 571.8 core-s (9.5) | 525.5 core-s (8.8) |

All three corners meet the row. The worst figure is the shift at slow, 11.24 %: there c
lies nearly a full step above 7.0 GHz (the whole deck 37.8 MHz above it, the model's
oscillator with injection on 31.0 MHz), so the step down that the model is fitted to spans 0.43
to 0.68 of half the lock range and the judged step up 0.18 to 0.43 of it, and Adler's sine
fitted on the one predicts the other's shift 11 % large. Judged on the stimulus it was fitted
to, as before, the row read 5.24 / 4.43 / 5.99 % (the CI run of 866f7af, with code 40).

On the stimulus it was fitted to, the model's settling (Adler's with the fitted slow part) is
4.75 / 5.98 / 4.38 ns against the block deck's 4.92 / 6.50 / 4.52 ns (the table above): the
slow part is a least-squares fit of the whole response, not of its settling time.

## Cost

Each bench's own cost line (benches/cost.py: user+sys of the bench and its ngspice runs), one
bench at a time, two ngspice runs at once within it; the machine carried three other
developers' simulations at the same time. The same model bench at the commit before this
work (6929e6c, amplitude code 40, `signoff sim ... model --corner tt -j 2`) took 342.8
core-seconds (5.7 core-minutes) in this session against about 2.4 on the idle machine, so the
figures here run some 2.4 times over the idle machine's.

| bench | tt | slow | fast |
|---|---|---|---|
| model, before (6929e6c) | 342.8 core-s (5.7) | not run | not run |
| model, 805d6ba | 510.0 core-s (8.5) | 578.2 (9.6) | 445.6 (7.4) |
| of which the amplitude search | 101.6 (1.69) | 203.5 (3.39) | 68.7 (1.15) |
| compare, 17bced1 (tt) / 805d6ba | 590.7 core-s (9.8) | 571.8 (9.5) | 525.5 (8.8) |

The amplitude search adds 1.2 to 3.4 core-minutes a corner to each bench here (about 0.5 to
1.4 on the idle machine): its decision runs near the trip need 6 and 12 ns. The rest of the
model bench at tt took 362.4 and 408.4 core-seconds in two runs (17bced1, 805d6ba; the same
runs and figures) against 342.8 before: the machine's load moves a run by as much. Scaled by 2.4, the model bench is about 3.1 to 4.0 core-minutes a
corner and the compare bench about 3.7 to 4.1 on the idle machine, against the 4 aimed at; not
measured on an idle machine here.

### The benches of c050347

`signoff sim signoff/iresclk.toml model --corner slow` and `compare --corner slow` at c050347
(2026-12-20, each beside two or three other simulations; schematic, cap_bank extracted): the
same figures as the CI run of 28b3729 (added_jitter 0.01132 ps, lock range 145.20 MHz;
step_error_pct 11.27, the deck's shift -13.365 degrees), the amplitude search in 5 runs of 27 ns
there (8 runs, 39 ns before: its undecided decision runs taken on by stop and resume,
benches/bank.py Session.tran_stages); the model bench 3.8 minutes (4.8 core-minutes), its
lock-step run beside its kick run; the compare bench 5.8 minutes (7.5 core-minutes), its
whole-deck runs beside the model's lock-step runs (9.9 minutes and 9.5 core-minutes in the CI
run, eight simulations at once). In these two runs the search still started from the secant
guess; from c050347 on it starts at the corner's recorded code (2 codes, 18 ns at slow).

Tried and not taken: the compare bench's whole-deck step run at the lock bench's step (40 a
clock period, not 50): 8045 time points against 9586 (the clock's edges bound the step too),
and the deck's settled shift moved from -13.365 to -13.148 degrees, step_error_pct from 11.27
to 13.11 % (`signoff sim signoff/iresclk.toml compare --corner slow` on a working copy of
8e19e09 with the staged search and that step, not committed): the row judges the deck's step response, whose numerical error that step
raises by more than a percent of the shift.

## The parameter files (model/params/*.toml)

Generated by the model bench in the three runs above (each run writes params/CORNER.toml into
its run folder; the committed files are those, copied unchanged; `--write-params` writes the
same file outside signoff). What moved, against the files made at code 40 on the drawn bank
(commit 866f7af):

| key | tt: before / now | slow: before / now | fast: before / now |
|---|---|---|---|
| [bank] amp_code | 40 / 30 | 40 / 57 | 40 / 15 |
| [bank] band_search_code | 12 / 13 | 5 / 4 | 19 / 22 |
| [bank] codes | 8, 12, 13, 24 / 8, 13, 14, 24 | 5, 6, 8, 24 / 4, 5, 8, 24 | 8, 19, 20, 24 / 8, 22, 23, 24 |
| [injection] lock_range_hz | 158.6 / 179.4 MHz | 195.5 / 145.2 MHz | 150.7 / 210.2 MHz |
| [injection] psi0_rad | -3.497 / -3.514 | -3.303 / -3.474 | -3.333 / -3.537 |
| [injection] f_shift_hz | +0.72 / -5.05 MHz | -9.11 / -1.27 MHz | +6.65 / -6.65 MHz |
| [amplitude] codes, amp_v | 32, 40: 0.481, 0.559 V / 30, 36: 0.451, 0.516 V | 32, 40: 0.297, 0.375 / 57, 63: 0.510, 0.547 | 32, 40: 0.650, 0.731 / 15, 21: 0.393, 0.487 |
| [amplitude] tau_s | 2.42 / 2.11 ns | 2.69 / 2.54 ns | 2.36 / 1.72 ns |
| [amplitude] locked_amp_v | 0.658 / 0.569 V | 0.485 / 0.593 V | 0.819 / 0.549 V |
| [quadrature] error_deg_at_zero, error_deg_per_sin | +1.19, -20.1 / +0.98, -25.3 | -3.29, -27.6 / +0.76, -21.3 | +0.01, -15.0 / +1.48, -33.5 |

The lock range moved most (+13 % at tt, -26 % at slow, +39 % at fast): with code 40 the tank
swung 0.38 V at slow and 0.73 V at fast, now 0.45 to 0.51 V everywhere. The logic bench reads
the tt file (benches/logic/); its plant's lock range at tt is now 179.4 MHz (half 89.7 MHz).
On it, `python3 benches/logic/bench.py --workdir build/logic_newparams` (at commit 950f6b9,
with the new files and the logic before the lock detector's rework; 30.8 core-seconds) gave failures = 2
(the case no_lock: the flag high for 42 and 54 comparison cycles above and below the lock
edge), cold start to lock in 28 comparison cycles after injection, lor 10 cycles.

## The planted fault (fault_circuit_model_row)

**The former fault is no catch.** tests/faults/inj_pair_gates_on_ref_p.patch (both gates of
the injection pair on ref_p; removed at 805d6ba) leaves the block deck without a lock; the model bench now prints
no figure and exits 1 (docs/failures/model-bench-sentinel-figure.md). On a copy of commit
17bced1 with that patch, `signoff run signoff/iresclk.toml --only =spec --items=added_jitter
-j 1` (the command signoff's faults check runs in its copy) gave item added_jitter status
**error** ("3 of 3 runs gave no value") at every corner: the phase still moved 0.115 / 0.339 /
0.135 rad over the lock-step run's last window at tt / slow / fast (296.8 to 449.7
core-seconds a corner, 16.5 minutes). An error is no catch (`signoff help project`, section
faults).

**The new fault.** tests/faults/inj_dac_code_bits_swapped.patch swaps the injection DAC's code
bits g4 and g5 at the top level (analog/iresclk_top.spice, xidac): the code in use, 32, then
switches bit 4's leg, the DAC sinks half its current and the pair's first harmonic falls to
that of code 16 (about 0.55 of code 32's, analog/inj_pair.spice's figures). The model's block
runs instance inj_dac by its ports and never see the top level's wiring; the compare bench's
whole deck does. On a copy of commit 17bced1 plus the patch, `signoff run
signoff/iresclk.toml --only =spec --items=model_agreement -j 1` gave item model_agreement
status **fail** with measured figures at every corner:

| | tt | slow | fast |
|---|---|---|---|
| (a) shift of the step up: deck / model | -12.72 / -8.38 deg | -16.88 / -14.87 deg | -9.70 / -6.19 deg |
| (b) settling: deck / model | 6.76 / 4.73 ns | 7.66 / 5.97 ns | 6.13 / 4.34 ns |
| errors (a) / (b) / (c) | 34.17 / 30.05 / 0.27 % | 11.94 / 22.11 / 0.25 % | 36.18 / 29.17 / 0.18 % |
| **step_error_pct** (limit 20) | **34.17** | **22.11** | **36.18** |
| cost | 641.8 core-s | 741.9 core-s | 585.9 core-s |

The margin at slow is small (22.11 against 20): the fault makes the whole deck's shift 26 %
larger there (-13.37 to -16.88 deg) against 50 % at tt and 56 % at fast, and the model's shift
already lies 11 % above the clean deck's, so (a) moves from 11.24 % to 11.94 % and (b) catches
it (3.97 to 22.11 %). The clean runs (table above) meet the row at every corner, so the fault
turns a passing item into a failing one. `signoff run
signoff/iresclk.toml --only faults` itself was started once and stopped after 22 minutes:
before the faults it ran a clean `--only =spec --items=` (an empty item list) at -j 1, which
ran the bank bench at every corner and went on to the lock bench, the whole spec; the two
faults it had finished (qosc_no_coupling_delay, logic_lor_count_doubled) failed their rows.

## Tests with known answers (tests/test_model_*.py, tests/test_quadrature_judge_lock.py)

- model_bench.phase_noise on an ideal LC tank (300 fF, 500 ohm, 0.5 V a side, 7.0 GHz) with its
  resistor's white noise 4kT/R and its ISF cos(x)/(C A) (Hajimiri and Lee, section II):
  against the closed form of the same paper (section III) and Leeson's with F = 1, L = (2 kT
  / P)(f0 / (2 Q df))^2, within 0.1 % at 0.1, 1 and 10 MHz; the same noise on the Q port
  doubles it.
- The two-pole dynamics: the response starts with the detuning's slope and settles to 1; the
  fit recovers the poles of a made response within 5 %, and Adler's single pole from his; the
  transfer equals Adler's high-pass with p1 = p2 = q, keeps the stiffness far below the
  poles and reaches 1 far above them.
- benches/quadrature.py judge_lock on synthetic waves: locked waves with +2.5 and -4.0 degrees
  of quadrature error read their error, phase and settled flag; waves 218.75, 437.5, 656.25
  and 875 MHz (and -218.75, -437.5) and 2 MHz off the clock never count as settled; a missing
  vector fails.
- compare.worst_error: the worst of three unequal errors in four orders, and a missing or
  non-finite error fails.

## Parameters typed in, not simulated by the model bench

Each named in its parameter file: the peak comparator's trip (analog/bias_cgm.spice), the
detector's timing (analog/bbpfd.spice), the injection pair's first harmonic at codes 16, 32 and
63 (analog/inj_pair.spice; none at code 0, where inj_dac sinks under 0.1 uA), and the
monitor's gain, offset and DAC step at the summing node of each corner (swap 0; the monitor's
results page above): 1.337 / 1.373 / 1.279 mV a degree, -1.74 / +5.12 / -3.31 mV, 1.010 /
0.999 / 0.964 mV at tt / slow / fast.

## Not done

- No bench here ran on an idle machine, so the costs against the 4 core-minutes a corner
  aimed at are scaled estimates (above).
- The model's amplitude plant settles 8 codes below the loop's code at slow and 2 above at
  fast (its typed-in trip amplitude and two-point law); the logic bench runs at tt, where
  they agree.
- The planted fault's margin at slow is 2.1 points of 20.
