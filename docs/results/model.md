# Phase-domain model: runs and figures

Every figure here comes from the **model** (model/, benches/model_bench.py) fed by block
simulations of the **schematic, cap_bank extracted** (the transistor leaves of analog/ on the
IHP SG13G2 models, the drawn bank's capacitance-only extraction in place of its schematic),
or, for the compare bench, from the schematic's whole transistor deck (benches/loop.py, the
bank extracted too). Added jitter is an **estimate from device noise**: ngspice's devices are
silent in transient, so it comes from the simulated sensitivity (the ISF) and the devices'
.noise at bias points of the cycle, never from a transient's jitter. Every bench figure is of
a nominal bench (no mismatch).

Runs (2026-12-21, this page's figures): `signoff sim signoff/iresclk.toml model --corner
CORNER -j 1` at commit 06d2f69 (tt, slow; the merge of the injection path's change) and 15a507e
(fast), the same model bench (15a507e changed the compare bench's judged run and a check only
the compare bench uses), and `signoff sim signoff/iresclk.toml compare --corner CORNER -j 1` at commit
15a507e, each corner in its own copy of the tree (a second run of the same bench in one tree
empties the first one's run folder), with `IRESCLK_MAX_RUNS=1` (one ngspice process a bench,
three benches at once on three cores; benches/model_bench.py, max_runs); the planted fault's
compare runs on copies of 15a507e with tests/faults/inj_dac_code_bits_swapped.patch applied
and `make pex` run (not committed). The machine was shared with other simulations. Figures of
earlier commits are named with their commit where they are quoted.

The CI run of de5c45f had no figure for added_jitter and model_agreement at slow and fast
(the block deck's lock-step run not settled at slow; the free-running frequency at code 8 at
fast moving 1.43 MHz within its window), so the fault fault_circuit_model_row could not be
judged; the causes and fixes are in docs/failures/model-fit-step-sized-in-bank-steps.md and
docs/failures/model-free-window-beat.md. The CI run of 460a20c read added_jitter 0.02058 /
0.01801 / 0.01257 ps and model_agreement 4.333 / 1.623 / 0.4625 % (one 90 degree phase step,
the model then Adler's return alone).

## What the model is

| module | equations | source |
|---|---|---|
| model/adler.py | Adler's equation (A1-A3), the phase domain response and eq. 2.3, the fit of (A1) to two locked phases, the two-state model (A6: Adler's equation with a lagging part of its restoring term) and its transfer (A7), its fit, its answer to frequency and phase steps; (A4, A5), the quadrature part, kept for the record | Adler, "A Study of Locking Phenomena in Oscillators"; Yoon, "Quadrature Resonant Clock with Frequency Tuning Capacitor and Amplitude Control Feedback Loop", sections 2.4.2 and 2.4.3 |
| model/isf.py | the ISF from charge kicks (I1), its Fourier fit | Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", sections II and III |
| model/phasenoise.py | phase noise of cyclostationary sources (P1), of a source seen at both ports with its signs (P1c), locked through the locked dynamics' transfer (P2), added jitter (P3), the injection's noise through the lock range (P4) | the same paper, sections III and IV; Adler |
| model/bank.py | the bank's 1/f^2 law (B1) | |
| model/amplitude.py | amplitude against code (M1, M2), the peak comparator | Yoon, section 3.5.2 |
| model/pfd.py | the bang-bang PFD as an event model | analog/bbpfd.spice |
| model/monitor.py | the monitor comparator (Q1) | analog/qmon_mixer.spice, analog/qmon_dac.spice; gain, offset and DAC step from the monitor's results page ("Quadrature monitor: blocks, search and bench", section "Gain and offset before and after the swap") |
| model/plant.py | the logic's plant (the interface of the round) | all of the above |

## The amplitude code in use

Both benches first find the amplitude code that the logic's amplitude loop settles to at the
corner, as the lock bench finds it: on the lean deck of benches/bank.py at the reset bank code
16, bank.settled_amp_code (benches/amp_loop.py's emulation of dlf_amp and the sequencer on
the peak detector's settled decisions, the incoming clock running at 7.0 GHz with injection
gated, as the bank bench runs them), in the bench's own run (benches/model_bench.py,
amp_in_use; nothing is read from another bench). Every block run and the compare bench's
whole deck then hold that code: 30 / 57 / 15 at tt / slow / fast in these runs (the search started at the corner's
recorded code).


## The free-running runs: the clock running

The incoming clock runs before and through calibration, so every free-running run of both
benches now has it running at 7.0 GHz from time 0 with injection gated, as band search sees
it: the block deck's runs at bank codes 8, 24, c and c + 1 (benches/model_bench.py, free_run)
and the whole deck's at c and c + 1 (benches/compare.py, deck_free). The clock is the bank
bench's own (benches/bank.py, clock_sines: the specification's trapezoid to its 5th harmonic,
24.5 ps 20-80 % edges, no corners), behind the 50 ohm of each side; the gated pair's
feed-through pulls the oscillator, and that is part of what is measured. Before this the
clock sat at its common mode in these runs. With the clock running (the runs of 92fe315 and
c6a960c) the block deck's code c read tt 7.00777 GHz at code 13 against 7.00693 with the clock at its common mode in the runs of 805d6ba (the bank step 26.35 against 26.25 MHz); slow 7.03502 GHz at code 4 against 7.03424 with the clock at its common mode in the runs of 805d6ba (the bank step 36.25 against 36.48 MHz); fast 7.01382 GHz at code 22 against 7.01319 with the clock at its common mode in the runs of 805d6ba (the bank step 22.76 against 22.76 MHz). The two runs that still hold the clock at its common mode do so because a
running clock would lock the oscillator there: the kick run (injection enabled, the ISF of the
free-running oscillator and its frequency with injection on) and its copy without kicks in the
compare bench (free_on_run). The lean deck of benches/bank.py already ran its amplitude
decisions with the clock running.

The gated pair's feed-through of the running clock beats with the oscillator at |f - 7.0
GHz|, and the crossings move back and forth within each beat period; at codes 8 and 24, 100 to
400 MHz from the clock, a 1 ns half window reads that as a frequency change (1.43 MHz at code 8
at fast in the CI run of de5c45f, where the bench stopped). The frequency is now read over
whole beat periods (benches/model_bench.py, window_frequency: the last n beat periods ending on
the last rising crossing, the drift test against the same window 1 ns earlier), and codes 8 and
24 run 12 ns so that a beat period of up to 8.5 ns fits; the codes near the clock (c and c + 1)
keep 4.5 ns and the halves of their last 2 ns (docs/failures/model-free-window-beat.md). Code 8
at fast read 7.40123 GHz in the compare run of d982f3e.

## Fitted on one stimulus, judged on others

**The fit.** The model's locked dynamics are fitted to the block deck's step of the incoming
clock's frequency **toward** the oscillator's gated frequency at the band-search code c, by
1.5 times the clock's distance from it (at least a quarter of a bank step; benches/model_bench.py,
FIT_STEP, fit_step_hz): the clock at 7.0 GHz from time 0, the step at 10 ns, 26 ns more
(T_AFTER_FIT), the peak detectors' hold nodes started at peak_det's law for the gated
amplitude at c. The residual detuning then goes from d0 (the lock's own) to about -d0 / 2, nearer
the lock's centre whatever the lock range. Until this page's commits the step went **down** by
half a bank step, away from the oscillator; with the lock range of the CI run of de5c45f that
took the slow corner from 0.55 to 0.87 of half the range, a return of some 11.7 ns in a 12 ns
run, and the bench had no figure there (docs/failures/model-fit-step-sized-in-bank-steps.md).
The step is not a fraction of the half lock range: the lock range is what this run measures,
and no earlier run of the bench gives it. The fit fails a run shorter than 6 of the model's
slowest time constant after the step, and every settling (the fit's, the judged steps', the
model's own) is judged on the residual extrapolated from the decay of the means over the last
three half windows (step_figures, extrapolated_residual), not on the last window's halves
alone.

**The judged stimulus.** The row model_agreement is judged on **two phase steps of the
incoming clock that differ in size, 30 then 150 degrees**, in one run of the whole deck
(benches/compare.py, judged_clock; benches/model_bench.py, JUDGE_PHASES_DEG, JUDGE_AFTER): the
clock's source, through its 50 ohm, advances its phase by 30 degrees within one period of
7.0 GHz at 10 ns (its frequency 1 + 30 / 360 times 7.0 GHz for that period), and 14 ns later by
150 degrees (1 + 150 / 360 times, no half period shorter than the PWL's 41.7 ps edge), the run
ending 20 ns after the second; each step must settle by its extrapolated residual before the
next starts or the run ends. The figures are the specification's (section Checks, row
model_agreement): (a) each step's settled phase shift (the I tank's own phase change against
the clock's time base before the first step: the step itself plus any change of the locked
phase), (b) each step's time to settle within 10 % of it, (c) the ratio of the two steps'
settling times, and (d) the bank step at mid-band. The steps advance the clock's phase: the
oscillator runs above the clock at code c, so the advance moves the phase away from the
unstable point nearest the lock (180 - 2 asin(dw / w_L) degrees on the other side), and 150
degrees stays inside the lock's basin at any detuning inside the lock range
(model_bench.phase_step_sign).

**Why it tests the model.** Neither step is the fit's input, and no sign change or scaling
of the fit's frequency step gives them. From 30 degrees Adler's sine is nearly linear; from 150
degrees its restoring force at the start, sin(150 deg) = 0.5, is a fifth of the linear one's 2.62.
At zero detuning the time to 10 % is ln(tan(x / 2) / tan(x / 20)) / w_L: 2.33 / w_L from 30
degrees and 3.34 / w_L from 150, a ratio of 1.44 where any single pole gives 1.00 (tests:
test_predicted_phase_steps_follow_the_half_angle_law). So (c) tests the shape of the model's
restoring term far from the lock against the deck's, which no fitted pole sets, (b) tests the
lock range and the lag far from the fit's small shift, and (a) that the deck returns to its lock.

## One model for the fit, the judged steps and the added jitter: the two-state model

Until this page's commits the model had two answers: the added jitter took (A5), Adler's
pole with a fitted quadrature part a at tau, G(s) = (1 - a) / (s + q) + (a / (q tau)) / (s + 1 /
tau), while the compare bench answered the phase step with Adler's return alone. (A5) is not
one physical system: far above its poles s G tends to (1 - a) + a / (q tau) (0.88 at tt in the
runs of 92fe315: its far value of |s G|^2 was 0.776) instead of 1, so its own answer to a phase step of the clock starts at that
fraction of the step, and its frequency step starts at that fraction of the detuning. Its
fit was not stable either: at slow, with the fit's step toward the oscillator, the part came out
1.00 at 3.14 ns in an 18 ns run and 0.64 at 3.53 ns in a 22 ns run; at tt, 0.10 at 6.59 ns.

The model is now **the two-state model** (model/adler.py, A6): Adler's equation whose
restoring term meets a fast change with an instantaneous lock range w_i and gives back the
part w_i - w_L with a lag tau_s,

    d psi / dt = dw - w_i sin(psi - psi0) + z,   d z / dt = ((w_i - w_L) sin(psi - psi0) - z) / tau_s

Settled, z = (w_i - w_L) sin(psi - psi0): the same locked phases and static stiffness q as
Adler's with the lock range w_L, which the two locked phases of the fit's run still set
(fit_two_locks). A fast change meets k = w_i cos(psi_lock - psi0). Linearised (A7), G(s) =
(s tau_s + 1) / (tau_s s^2 + (1 + k tau_s) s + q): G(0) = 1 / q, and s G(s) -> 1 far above its
poles, so a frequency step starts the phase at the full detuning and a phase step is met by the
full instantaneous stiffness. w_i and tau_s are fitted to the fit's own normalised response
(fit_two_state: least squares in ln(w_i / w_L) and ln(tau_s) from the best points of a grid).
The same parameters then give the judged phase steps (the nonlinear A6 through the clock's
phase ramps: predicted_phase_steps), the fit's own settling (predicted_step), and the locked
noise's transfer |s G(s)|^2 at one bank step of detuning for the oscillator's devices and
G(s) for the injection DAC's noise, a detuning (P4) (osc_transfer, lock_range_noise). The lagging
part is the Q tank's phase, which follows the injected I tank through the coupling: after the
fit's step the I-to-Q phase moves by a few degrees with a time constant of about 3 ns (the
table below). (A5)'s quadrature part is still fitted to the same response and printed, for the
record; nothing uses it.

What the whole deck showed that led to it (the compare run of d982f3e at fast, before the
merge of the injection path's change; the model then Adler's return alone): after the 30 degree
step the deck's phase error fell faster than Adler's at first (15.0 against 17.7 degrees 1 ns
after the step) and slower later (3.9 against 3.2 degrees at 4 ns): a fast stiffness and a slow
tail, as (A6) has. Fitted to that run's own frequency step alone, (A6) (w_i / w_L 1.47, tau_s
0.64 ns, rms 0.0014 against Adler's 0.0225 and (A5)'s 0.0040) predicts the 30 degree step within
0.6 % (4.40 against the deck's 4.38 ns; Adler 4.10), with no new simulation.

## Block figures (the model bench's own runs)

| figure | tt | slow | fast |
|---|---|---|---|
| band-search code c, its frequency (injection gated, the clock running) | 13, 7.00473 GHz | 4, 7.03266 GHz | 22, 7.01068 GHz |
| bank step f(c) - f(c+1) | 26.29 MHz | 36.66 MHz | 22.76 MHz |
| frequency at c with injection on, clock at its common mode | 7.00180 GHz | 7.02794 GHz | 7.00702 GHz |
| the fit's step (toward the oscillator), its residual detuning before / after (of half the lock range) | +7.09 MHz, 0.02 / -0.06 | +48.99 MHz, 0.38 / -0.28 | +16.01 MHz, 0.07 / -0.08 |
| **lock range** (the two locked phases; half of it) | **168.3 MHz (84.2)** | **147.1 MHz (73.6)** | **214.7 MHz (107.4)** |
| the fit's step: shift, settling (block deck) | -4.82 deg, 5.33 ns | -38.83 deg, 6.16 ns | -8.54 deg, 4.25 ns |
| settling by Adler alone / by the two-state model | 4.36 / 5.48 ns | 5.08 / 6.14 ns | 3.42 / 4.25 ns |
| the two-state model: w_i / w_L, lag tau_s, rms of the fit (Adler's rms) | 1.194, 1.994 ns, 0.0043 (0.0230) | 2.248, 0.339 ns, 0.0025 (0.0263) | 1.519, 0.586 ns, 0.0013 (0.0224) |
| its slowest time constant after the step; the run after the step in those | 3.03 ns; 8.6 | 2.74 ns; 9.5 | 1.93 ns; 13.5 |
| (A5)'s quadrature part, for the record: weight, time constant, rms | 0.11, 6.00 ns, 0.0046 | 0.32, 3.61 ns, 0.0009 | 0.27, 2.67 ns, 0.0040 |
| the I-to-Q phase after the fit's step: change, time to 1 - 1/e of it | +2.21 deg, 2.53 ns | +13.59 deg, 3.22 ns | +5.31 deg, 2.38 ns |
| amplitude (each side, peak) at c: injection on, clock at its common mode / locked | 0.439 / 0.563 V | 0.499 / 0.579 V | 0.377 / 0.544 V |
| ISF rms (rad per coulomb) | 1.27e+12 | 1.22e+12 | 1.42e+12 |
| L(1 MHz) free-running (estimate) | -99.3 dBc/Hz | -104.9 dBc/Hz | -104.4 dBc/Hz |
| jitter 10 kHz-100 MHz free-running (estimate) | 19.60 ps | 8.84 ps | 10.43 ps |
| I leads Q by, free-running (90 wanted) | 89.02 deg | 88.87 deg | 88.67 deg |
| cost (the bench's own cost line, one ngspice process at a time) | 482.3 core-s (8.0 core-min) | 552.1 core-s (9.2 core-min) | 413.4 core-s (6.9 core-min) |

The fit's run lasts 8.6 to 9.5 of the model's slowest time constant after the step (at least 6
is required). At slow the two-state model's lag (0.34 ns) is short and its instantaneous lock
range 2.2 times the static one: the deck's phase follows part of a fast change within a few
cycles. At fast the fit is as at tt: a moderate instantaneous lock range (1.52 w_L) with a lag of 0.59 ns, which predicts the fit's own settling to 0.02 % (4.25 against 4.25 ns) where Adler alone gives 3.42 ns.

## The locked noise's transfer

The locked noise is the free-running noise times |s G(s)|^2 of the two-state model at one
bank step of detuning (A7); the injection DAC's noise goes through G(s) (P4).

| figure | tt | slow | fast |
|---|---|---|---|
| static stiffness q / 2 pi at one bank step, instantaneous k / 2 pi | 80.0, 95.4 MHz | 63.8, 143.4 MHz | 104.9, 159.4 MHz |
| the transfer's poles | 123.6 / 51.6 MHz | 558.9 / 53.5 MHz | 349.4 / 81.5 MHz |
| the transfer's corner (half its far value, 1) / Adler's single corner q / 2 pi | 97.5 / 80.0 MHz | 82.5 / 63.8 MHz | 143.6 / 104.9 MHz |

The corner lies above Adler's (the instantaneous stiffness meets the fast part of the noise):
the locked noise between the two corners is lower than Adler's single pole gives, and the
added jitter a little lower (the table below).

## Noise sources: the tail DAC with the bias, and the injection DAC

Two sources were missing or mis-added until 92fe315:

- **The tail DAC and the bias** drive both tanks' tails through the one gate node icore
  (analog/tail_dac.spice: icpl is icore through 2 ohm), so each of their devices' noise
  reaches the I and the Q port as one source. Their I and Q parts were added as uncorrelated
  powers. They are now added with their signs (model/phasenoise.py, P1c): the noise run holds,
  at each of the 16 bias points, an AC run of a current into icore, whose I and Q Norton
  currents give each port's sign at that point (benches/model_decks.py, noise_deck; both
  signs follow their tank's voltage, I's changing at k = 0 and 8 of the 16 points, Q's a
  quarter cycle later), and each device's .noise magnitude at each port takes that sign. The
  flicker part then acts through the cycle's mean of h_I g_I |T_I| + h_Q g_Q |T_Q|: the ISF
  is tilted about 10 degrees off the tank voltage's crossing (the quadrature oscillator runs
  off its tanks' resonance), so that mean is not zero, and the two ports' parts add in
  amplitude. Free-running, this group now dominates the flicker region (the free-running
  jitter 28.96 / 6.13 / 18.80 ps in the runs of 92fe315 and c6a960c, against 5.01 / 5.27 / 4.68 ps in the runs of 805d6ba).
- **The injection DAC's noise** modulates the injection, and with it the lock range, w_L (1 +
  k n), n the DAC current's relative noise and k = d ln I1 / d ln I_dac the injection pair's
  first harmonic against its tail current (from analog/inj_pair.spice's figures at codes 16
  and 63). In Adler's equation at a residual detuning dw it acts as a detuning of -dw k n, so
  it reaches the locked phase through G(s), low-passed, not through the high-pass s G(s)
  (model/phasenoise.py, P4), at one bank step of detuning as the rest of the row. In .noise
  the clock sits at its common mode, the balanced pair splits the DAC's noise equally and
  none of it reaches the tank: that is why it was absent. The noise run now measures the
  DAC's sink current through a 0 V source in its tail line (vmt) and its noise at the first
  bias point (every device's).


| figure | tt | slow | fast |
|---|---|---|---|
| **added_jitter_ps** (row added_jitter, limit 1.5) | **0.01765** | **0.01809** | **0.009716** |
| with Adler's single pole for every path instead | 0.01807 | 0.01863 | 0.00999 |
| with the tail DAC's and bias's I and Q parts added as uncorrelated (the form before 92fe315) | 0.01119 | 0.01695 | 0.008011 |
| share: tail DAC and bias, I and Q correlated (alone, share of the variance) | 0.01384 ps, 61.5 % | 0.007422 ps, 16.9 % | 0.00591 ps, 37.0 % |
| share: injection DAC through the lock range | 0.006766 ps, 14.7 % | 0.01139 ps, 39.7 % | 0.004118 ps, 18.0 % |
| share: coupling delay R | 0.003886 ps, 4.9 % | 0.005606 ps, 9.6 % | 0.002647 ps, 7.4 % |
| share: cross-coupled pairs | 0.00341 ps, 3.7 % | 0.005356 ps, 8.8 % | 0.002405 ps, 6.1 % |
| share: core tails | 0.003408 ps, 3.7 % | 0.004015 ps, 4.9 % | 0.002633 ps, 7.4 % |
| share: coupling pairs | 0.003242 ps, 3.4 % | 0.004709 ps, 6.8 % | 0.002292 ps, 5.6 % |
| share: coils | 0.003061 ps, 3.0 % | 0.004562 ps, 6.4 % | 0.002397 ps, 6.1 % |
| the injection DAC's sink current, the first harmonic's slope k | 0.765 mA, 0.839 | 0.737 mA, 0.810 | 0.855 mA, 0.842 |

The row's figure is 0.01765 / 0.01809 / 0.009716 ps at tt / slow / fast, all far inside the 1.5 ps
limit (0.02058 / 0.01801 / 0.01257 ps in the CI run of 460a20c, with (A5) and the lock range
before the injection path's change). Each share is that group's locked density integrated over
10 kHz to 100 MHz against the total's (benches/model_bench.py, shares; the bench prints them all).

Left as they were: every other device keeps (P1) with magnitudes at each port and its I and
Q parts uncorrelated (a device of one tank, as the core tails XMTI and XMTQ, feeds its own
port's Norton current with a sign that changes over the cycle too, which (P1) with magnitudes
does not carry; not changed here, and not checked); the bias's devices are taken as acting
through icore alone (their paths to the buffers, detectors and the injection DAC's mirror are
in their port magnitudes with icore's signs); the injection DAC's noise near twice the clock's
frequency, which the switching pair would mix onto the carrier, is not modelled (the pair is
balanced in .noise).


## Compare bench: the model against the whole transistor deck (row model_agreement)

| figure | tt | slow | fast |
|---|---|---|---|
| amplitude code in use, band-search code c | 30, 13 | 57, 4 | 15, 22 |
| the fit's stimulus (block deck): step, residual detuning before / after it (of half the model's lock range) | +7.09 MHz, 0.02 / -0.06 | +48.99 MHz, 0.38 / -0.28 | +16.02 MHz, 0.07 / -0.08 |
| the model's lock range (half), residual detuning at the judged steps | 84.2 MHz, 0.02 | 73.6 MHz, 0.38 | 107.3 MHz, 0.07 |
| (d) bank step f(c) - f(c+1): deck / model | 26.36 / 26.28 MHz | 36.77 / 36.66 MHz | 22.81 / 22.78 MHz |
| f(c) gated, the clock running: deck / model | 7.00825 / 7.00472 GHz | 7.03617 / 7.03266 GHz | 7.01444 / 7.01068 GHz |
| (a) step 1 (30 deg), settled shift: deck / model | 29.90 / 29.98 deg | 29.64 / 29.97 deg | 29.99 / 30.00 deg |
| (a) step 2 (150 deg), settled shift: deck / model | 149.98 / 149.93 deg | 149.77 / 149.95 deg | 150.01 / 150.00 deg |
| (b) step 1, settling within 10 %: deck / model | 4.407 / 4.563 ns | 6.148 / 5.806 ns | 3.777 / 3.827 ns |
| (b) step 2, settling within 10 %: deck / model | 5.768 / 6.021 ns | 6.256 / 6.083 ns | 4.272 / 4.679 ns |
| (c) ratio of the settling times: deck / model (a single pole: 1) | 1.309 / 1.320 | 1.018 / 1.048 | 1.131 / 1.223 |
| errors (a1) / (a2) / (b1) / (b2) / (c) / (d) | 0.26 / 0.03 / 3.54 / 4.39 / 0.83 / 0.30 % | 1.11 / 0.12 / 5.56 / 2.77 / 2.95 / 0.30 % | 0.02 / 0.01 / 1.31 / 9.52 / 8.10 / 0.12 % |
| **step_error_pct** (limit 20) | **4.391** | **5.555** | **9.515** |
| cost (the bench's own cost line, one ngspice process at a time) | 781.8 core-s (13.0 core-min) | 789.6 core-s (13.2 core-min) | 1027.4 core-s (17.1 core-min) |

The table is of the injection code 32. At the code in use now, 48, with the model's parameters
regenerated there (model/params/*.toml), the CI run of 9dded0c (`.ci/run` in a fresh clone,
2026-12-22; schematic, cap_bank extracted) gave step_error_pct **9.444 / 14.48 / 14.45 %** at tt /
slow / fast, the model's full lock range 217.7 / 182.5 / 277.3 MHz (fitted at the bracket's
upper code c, 13 / 4 / 22), added_jitter 0.01254 / 0.01603 / 0.007125 ps; the CI run of c7a30d2
at code 32 gave 3.889 / 18 / 9.023 %.

All three corners meet the row. The ratio (c) tells the sine's curvature apart from a pole:
near the lock's centre (tt, 0.02 of half the range) both the deck and the model take 1.31
times as long from 150 degrees as from 30 (fast, 0.07: deck 1.13, model 1.22); at slow, locked at 0.38 of half the range, both
about 1.0 (the advance moves the phase toward the unstable point 180 + 2 asin degrees away,
where the sine's restoring force is larger on the way back); Adler's linearised return would
read 1.00 everywhere. The model settles from 150 degrees a little later than the deck at tt
and fast (by 4.4 and 9.5 %) and earlier at slow (2.8 %); from 30 degrees within 1.3 to 5.6 %.

Before the two-state model (the same stimulus, the model Adler's return alone; the compare
run of d982f3e at fast, before the merge of the injection path's change): 17.45 % at fast, (c)
1.096 on the deck against 1.288; with the two-state model fitted to that run's own frequency
step and no new simulation, 11.43 %. The first judged step came at 10 ns and the steps 14 and
20 ns apart up to 15a507e; compare runs of that form after the merge read 4.366 % at slow
(06d2f69) and 9.466 % at fast (06d2f69); 15a507e moved the first step to 20 ns, the steps to 20
and 22 ns and judged the lock before each step (for the planted fault's deck).

## Cost

Each bench's own cost line (benches/cost.py: user+sys of the bench and its ngspice runs), one
ngspice process at a time within a bench (IRESCLK_MAX_RUNS=1), three benches at once; the
machine carried other simulations at the same time.

| bench | tt | slow | fast |
|---|---|---|---|
| **model, these runs** | **482.3 core-s (8.0 core-min)** | **552.1 core-s (9.2 core-min)** | 413.4 core-s (6.9 core-min) |
| model, CI run of 460a20c | 8.6 core-min | 9.2 core-min | 8.3 core-min |
| **compare, these runs** | **781.8 core-s (13.0 core-min)** | **789.6 core-s (13.2 core-min)** | 1027.4 core-s (17.1 core-min) |
| compare, CI run of 460a20c | 11.6 core-min | 12.3 core-min | 11.3 core-min |
| the planted fault's compare runs | 1034.0 core-s (17.2 core-min) | 788.5 core-s (13.1 core-min; no figure) | 1033.5 core-s (17.2 core-min) |

What the new runs cost: the whole deck's judged run is 62 ns (20 ns of lock, 20 ns after the
30 degree step, 22 ns after the 150 degree step) against 22 ns for the one 90 degree step
before; the block deck's fit run 36 ns against 22 ns; the free-running runs at codes 8 and 24
12 ns against 4.5 ns (whole beat periods); the two-state fit some 5 to 50 core-seconds (the
slow corner's grid reaches a stiff corner of the model). The compare bench costs 0.9 to 5.8 core-minutes a corner more than in the CI run of 460a20c
(the fast run and the fault's tt and fast runs took some 17 core-minutes, the load of the
machine moving it), the model bench about the same. One
ngspice process at a time makes a bench's wall time its core time (13 to 17 minutes for the
compare bench); with two (the default) the whole deck's run and the block runs overlap.

## The judged steps at the nearer code (the runs of the merged tree after 1fca9fa)

The compare bench now runs its judged phase steps, and the model's own fit, at the nearer to
the clock of band search's code c and c + 1 (compare.judged_code), where the lock sits near
the centre of its range. At slow c is 4, a step above the clock (the block deck's 7.03266
GHz, 6.99600 at code 5), and from there the planted fault's weaker lock had not settled before
the first step at 20 ns (no figure, section The planted fault below; with the first step at 40
ns the return from 30 degrees had not settled 19 ns after it). At tt (code 13 at 7.008 GHz
against 6.982) and fast (code 22 at 7.01068 GHz against 6.98790) the judged code is c, as
before, and the figures of the runs above stand. Runs: `signoff sim signoff/iresclk.toml
compare --corner C -j 1 --out ...` on the tree of this change (schematic, cap_bank extracted),
and the same on a copy with tests/faults/inj_dac_code_bits_swapped.patch applied:

| corner | judged code | step_error_pct | worst part | the planted fault | cost (core-s), clean / fault |
|---|---|---|---|---|---|
| slow | 5 (c = 4) | **17.53** | (b) the 150 degree step's settling: the deck 7.181 ns, the model 5.922 (30 degrees: 5.638 against 4.884, 13.37 %; (c) 4.80 %, (a) 0.92 / 0.04 %, (d) 0.30 %) | **48.36** (caught) | 884.2 / 866.8 |
| fast | 22 (c) | 9.515 (as before) | (b) 150 degrees | 36.1 (caught) | 862.2 / 868.7 |

At slow the figure came nearer its limit than at code 4 (5.555 %): at code 5, 0.11 of the half
lock range below the clock, the fit's step (-9.16 MHz toward the gated oscillator) is small,
the two-state fit's lag sits on its grid's bound (0.020 ns), and the fitted lock range
(163.7 MHz full) is wider than the bank bench's (2 x 72.56 MHz at codes 1, 5 and 9): the
model returns faster than the deck. Not looked into further in this run.

## The planted fault (fault_circuit_model_row)

tests/faults/inj_dac_code_bits_swapped.patch swaps the injection DAC's code bits g3 and g5 at
the top level (analog/iresclk_top.spice, xidac): the code in use, 48 (bits 5 and 4), then
switches bits 4 and 3's legs, code 24's, and the DAC sinks half its current. The model's block
runs instance inj_dac by its ports and never see the top level's wiring; the compare bench's
whole deck does. In the CI run of 9dded0c (`.ci/run` in a fresh clone, 2026-12-22; schematic,
cap_bank extracted) signoff's fault run printed step_error_pct **34.23 / 45.97 / 33.81 %** at tt
/ slow / fast (caught at every corner; 9.8, 9.9 and 9.5 core-minutes), against the unfaulted
compare bench's 9.444 / 14.48 / 14.45 % in the same run. Up to the CI run of c7a30d2 the code in
use was 32 and the patch swapped g4 and g5 (36.24 / 48.55 / 36.42 % there); with code 48 that
swap changes nothing, so the patch moved to g3.

The code-32 runs, on copies of 15a507e with the patch applied and `make pex` run (not committed), `signoff sim
signoff/iresclk.toml compare --corner CORNER -j 1` (IRESCLK_MAX_RUNS=1) gave at tt **step_error_pct = 36.02** (caught; the faulted deck settles from 30 degrees in 6.714 ns and from 150 in 9.416 ns against the model's 4.568 and 6.024, errors (a) 0.66 / 0.21, (b) 31.97 / 36.02, (c) 5.97, (d) 0.30 %; 1034.0 core-seconds); at
fast **step_error_pct = 36.1** (caught; 5.990 and 7.071 ns against 3.827 and 4.679, errors (a) 0.19 / 0.06, (b) 36.10 / 33.83, (c) 3.56, (d) 0.27 %; 1033.5 core-seconds); at slow **no figure**: the faulted deck's lock from time 0 still moved 0.0168
rad in the window before the first step at 20 ns (a quarter of the 10 % band is 0.0133), so
the bench refused it and exited non-zero (788.5 core-seconds). The row fails there without a
printed figure; the section Not done says what that lock does. On the copy of 06d2f69 (the
first step at 10 ns) the same deck had not settled 14 ns after the 30 degree step (0.182 rad
still to go by the extrapolated residual): no figure either.

## Tests with known answers (tests/test_model_*.py)

- model_bench.phase_noise on an ideal LC tank (300 fF, 500 ohm, 0.5 V a side, 7.0 GHz) with its
  resistor's white noise 4kT/R and its ISF cos(x)/(C A) (Hajimiri and Lee, section II):
  against the closed form of the same paper (section III) and Leeson's with F = 1 within
  0.1 %; the same noise on the Q port doubles it.
- (P1c): one source at two ports with the same ISF and sign is four times one port's, with
  opposite signs nothing; a sign that flips every bias point cancels the flicker term; a sign
  that is not +-1, a missing port or a negative density fails.
- (P4): the static lock's answer (k tan(psi_lock))^2 S_n far below the poles, 1/f^2 far above,
  nothing at zero detuning; a negative or short density fails.
- The two-state model (A6, A7): it locks where (A1) does; its small frequency step is the step
  response of (A7) at its two poles (sum k + 1 / tau_s, product q / tau_s); w_i = w_L is (A1);
  its fit recovers a made response within 3 % (w_i) and 8 % (tau_s) under noise; two phase
  steps in turn return to the lock; too few, non-finite or disordered inputs fail. The locked
  dynamics with w_i = w_L are Adler's single corner; a faster w_i keeps the transfer far below
  the corner, ends at 1 far above it and moves the corner up.
- Phase steps: at zero detuning the model's answers to 30 and 150 degrees settle as the
  half-angle law ln(tan(x / 2) / tan(x / 20)) / w_L within 3 %, their ratio 1.438 within 3 %;
  the steps in turn read as each alone; a detuned lock returns from 150 degrees; the judged
  clock's rising edges at whole periods before the first step, 30 and 180 degrees earlier
  after each, no half period shorter than the PWL's edge; a retarded pair moves them later.
- The row's errors of two steps: (a), (b) of each, (c) the ratio, (d) the bank step, the worst
  by name; unequal or single steps and a first step that settles at once fail.
- Settling: a first-order return judged settled 10 ns after its step, one of 3 ns not (by the
  extrapolated residual, though its last window's halves differ by less than a quarter of the
  band); a second step after the window's end does not enter; the residual's known answers
  (a geometric decay, no decay, a ringing, the floor, a non-finite change fails); with
  pre_check a lock still moving before the step gives no figure.
- The free-running frequency over whole beat periods: a 7.404 GHz tone with 2 % of the 7.0 GHz
  clock reads its frequency within 2 ppm in a 12 ns run and fails the old halves in 4.5 ns; a
  drift over whole beat periods still fails.
- The fit's step goes toward the oscillator (1.5 times the distance, at least a quarter of a
  bank step); IRESCLK_MAX_RUNS takes 1 or 2 only.
- The I-to-Q phase's and the amplitude's relaxation times of made waves; the AC run's and the
  tail current's readers on good, zero, short, garbled and missing files; the first
  harmonic's slope of a power law; the shares of two parts in both orders.

## Parameters typed in, not simulated by the model bench

Each named in its parameter file: the peak comparator's trip (analog/bias_cgm.spice), the
detector's timing (analog/bbpfd.spice), the injection pair's first harmonic at codes 16, 32 and
63 (analog/inj_pair.spice; none at code 0, where inj_dac sinks under 0.1 uA; its slope also
gives (P4)'s k), and the monitor's gain, offset and DAC step at the summing node of each
corner (swap 0; the monitor's results page above): 1.337 / 1.373 / 1.279 mV a degree, -1.74 /
+5.12 / -3.31 mV, 1.010 / 0.999 / 0.964 mV at tt / slow / fast.

The committed parameter files (model/params/*.toml, which the logic bench reads) are those of
the runs of 805d6ba; they were not written again from these runs (the bench writes its own
into each run folder's params/).


## Not done

- **The planted fault at slow prints no figure.** Its whole deck (about half the injection)
  locks near the edge of its lock range at slow, and its lock from time 0 still moved 0.48
  degrees a nanosecond at 16 to 18 ns, decaying by about a quarter every 2 ns (a mode of some
  7 ns, not Adler's pull-in; not traced: the peak detectors' hold nodes, started at the gated
  amplitude's level, are the first suspect), so the bench refuses it (not locked before the
  step) and exits non-zero: the row fails, with no figure. A figure there needs some 40 ns of
  lock before the first step, or hold nodes started at the faulted deck's own locked level;
  not run.
- The shape of the restoring term stays a sine. Near the lock's centre the whole deck returns
  from 150 degrees faster than the model (4.4 % at tt, 9.5 % at fast: the row's worst figure
  there); a measured phase domain response (adler.pdr_from_beat, from a beat just outside the
  lock) in place of the sine was not tried.
- At slow the two-state fit's lag is short (0.34 ns, w_i 2.2 times w_L): the split between a
  fast following and the lag is weakly identified by a run sampled once a cycle (an earlier run
  of the same fit, before the merge, ran to the grid's bound, w_i / w_L 28 at 20 ps, with a
  nearly equal rms); its answers to the judged steps moved little.
- Noise sources (P1 with magnitudes and a sign for the core's tails and pairs, the 100 kHz signs
  applied at f0, the bias's two terms added as powers, the implied 1/f^3 corner against the
  measured frequency pushing) were not looked at.
- The committed parameter files (model/params/*.toml) were not made again from these runs.
- The compare bench's free-running frequency f_on of the model (injection on) still comes
  from a run with the clock at its common mode: with injection on a running clock locks it.
- No run on an idle machine.
