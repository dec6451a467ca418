"""Model bench of iresclk (signoff bench `model`): block simulations, then the phase-domain model.

Prints (iresclk specification, section Checks, row added_jitter):
  added_jitter_ps = x   the model's rms jitter added to the incoming clock, 10 kHz to 100 MHz,
                        from device noise alone: an ESTIMATE from the simulated sensitivities
                        and the devices' .noise (ngspice's devices are silent in transient)
What it runs, at the corner of $SIGNOFF_HEADER with the leaves of $SIGNOFF_NETLIST (outside
signoff: $IRESCLK_CORNER and analog/), on the oscillator deck of benches/model_decks.py (the
tanks with every block that acts on them, as transistors):
  0. the amplitude code in use: the code that the logic's amplitude loop settles to at this
     corner, found as the lock bench finds it, on the lean deck of benches/bank.py at the
     reset bank code 16 (bank.settled_amp_code: benches/amp_loop.py's emulation of dlf_amp
     and the sequencer on the peak detector's settled decisions; amp_in_use). Every run below
     holds that code;
  1. free-running runs with injection gated (inj_en low) and the incoming clock running at
     7.0 GHz, as the chip runs them (upstream's clock runs before and through calibration;
     its feed-through across the gated pair is part of what is measured; the clock to its 5th
     harmonic, as the bank bench's free-running runs feed it), from a 400 fC kick, the peak
     detectors' hold nodes started near their settled level (pk_start): bank codes 8 and 24
     for T_FREE_FAR (12 ns; 24 then steps its amplitude code by AMP_STEP codes for 10 ns), then
     the upper code of band search's bracket by their law (the highest code still above 7.0
     GHz, rtl/dlf_bank.sv, which ends on the nearer of it and the next) and the next, 4.5 ns
     each. The frequency (window_frequency) is read
     over whole periods of the beat between the oscillator and the clock's feed-through
     across the gated pair (codes 8 and 24 lie 100 to 400 MHz from the clock: the crossings
     move within each beat period), else, for a beat too slow to fit, over the last 2 ns; a
     window that differs from the same window half of 2 ns earlier by more than 1 MHz is not
     settled and fails. They give
     the bank law (model/bank.py, B1) and its step at mid-band (the bank bench's method: the
     difference of two neighbouring codes' frequencies on transistors), the amplitude at two
     codes and the envelope's time constant;
  2. the lock-step run, the stimulus that the model's locked dynamics are fitted to: the
     incoming clock at 7.0 GHz from time 0 (its injection starts the oscillator in lock; the
     hold nodes started as in 1.), a phase-continuous step of its frequency at 10 ns TOWARD
     the oscillator's gated frequency at the band-search code, by FIT_STEP (1.5) times the
     clock's distance from it (at least a quarter of a bank step: fit_step_hz), so that the
     residual detuning moves nearer the lock's centre whatever the lock range, then
     T_AFTER_FIT (26 ns) more: the phase response of the locked oscillator, and the I-to-Q
     phase's relaxation after the step. The run must last N_TAU (6) of its longest fitted
     time constant after the step, and the phase must be settled by its extrapolated
     residual (step_figures), else the bench fails. An oscillator that shows no settled lock
     there ends the bench before the kick run, with no figure and a non-zero exit. (The
     compare bench judges the model on two phase steps of the incoming clock,
     JUDGE_PHASES_DEG, which nothing here is fitted to.);
  3. the kick run at the band-search code, injection enabled with the incoming clock held at
     its common mode (a running clock would lock the oscillator, and the ISF is the
     free-running oscillator's): the oscillator starts from a 400 fC kick, settles for 5 ns
     and takes 20 charge kicks of 7.5 fC into the I tank a 14-cycle segment apart (the ISF,
     model/isf.py); its period is the free-running frequency with injection on. With it, the
     lock-step run's two locked phases give the lock range and phase offset of Adler's
     equation (model/adler.py, fit_two_locks), at the locked amplitude; the response after
     the step is fitted by the two-state model (model/adler.py, A6: Adler's equation whose
     restoring term meets a fast change with an instantaneous lock range w_i and gives back
     the part w_i - w_L with a lag tau_s; fit_two_state), which keeps Adler's locked phases
     and static stiffness and starts the phase at the full detuning (s G -> 1). Its lagging
     part is the Q tank's phase, which follows the injected I tank through the coupling (the
     I-to-Q phase relaxes after the step: iq_relax_tau, the same run; the I tank's amplitude:
     amp_relax_tau). (A5)'s quadrature part, fitted to the same response, is kept in the
     summary for the record and used nowhere;
  4. .noise at 16 bias points of the cycle (the last cycle before the kicks), each device's
     Norton current at the I and the Q port, at each point an AC run of a current into icore
     (the sign of each port's answer), and at the first point the injection DAC's sink
     current and its noise (benches/model_decks.py, noise_deck);
  5. the model: phase noise by source (model/phasenoise.py, P1), the tail DAC's and the
     bias's devices with their I and Q parts summed with their signs (P1c: both tanks' tails
     hang on the DAC's node icore, so the two ports' parts are one source's), locked (P2) at
     a residual detuning of one bank step (the lock rows' presets; twice the largest that band
     search leaves, which ends on the nearer code of its bracket): the oscillator's own devices through |s G(s)|^2 of the
     two-state model linearised there (model/adler.py, A7; osc_transfer), the model whose
     nonlinear answer the compare bench judges on two phase steps of the whole deck, plus the
     injection DAC's noise through the lock range (P4: a detuning, low-passed through the
     same G(s); with the clock at its common mode in .noise the balanced pair carries none of
     it to the tank), and the added jitter (P3), with each source group's share. Adler's
     single pole and the jitter it would give are printed beside it as a comment.
The Q port's sensitivity is the I port's a quarter cycle later (the oscillator maps onto
itself with I -> Q, Q -> -I); the noise of the two ports is taken uncorrelated for every
device but the tail DAC's and the bias's (whose other paths, to the buffers, detectors and
the injection DAC's mirror, are taken as that one). The locked noise takes the sources of the
free-running cycle (the clock at its common mode).
Parameters of the plant (model/params.py) go to $SIGNOFF_DIR/params/CORNER.toml, and with
--write-params to model/params/CORNER.toml (the committed files); --plot writes the phase
noise plot. Exits non-zero, with no figure, when a simulation fails, a figure can't be
measured, or the oscillator does not lock (on the lock-step run, or with one bank step outside
half the lock range): an added jitter that can't be measured is never printed as a number.
Figures that the bench does not measure itself are typed in from the block headers, each
named in the parameter file: the peak comparator's trip amplitude (analog/bias_cgm.spice;
the hold node settles too slowly for these runs), the detector's timing (analog/bbpfd.spice),
the injection pair's
first harmonic against code (analog/inj_pair.spice), the monitor's gain, offset and LSB
(analog/qmon_mixer.spice, analog/qmon_dac.spice).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import amp_loop  # noqa: E402
import bank as bank_bench  # noqa: E402
import cost  # noqa: E402
import measure  # noqa: E402
import model_decks as md  # noqa: E402
import spice  # noqa: E402
from model import adler, amplitude, bank, isf, phasenoise  # noqa: E402
from model.params import save_params  # noqa: E402

def max_runs(env=None) -> int:
    """ngspice processes at once in the model and compare benches (one thread each): 2, or 1
    with IRESCLK_MAX_RUNS=1 (the same runs one after another, for a machine shared with other
    benches); any other value is refused."""
    v = (os.environ if env is None else env).get("IRESCLK_MAX_RUNS", "2")
    if v not in ("1", "2"):
        raise SystemExit(f"IRESCLK_MAX_RUNS={v!r}: 1 or 2")
    return int(v)


MAX_RUNS = max_runs()
_RUN_SLOTS = threading.BoundedSemaphore(MAX_RUNS)
_spice_run = spice.run


def limited_run(*args, **kwargs):
    """spice.run, at most MAX_RUNS at once across the bench's threads."""
    with _RUN_SLOTS:
        return _spice_run(*args, **kwargs)


AMP_STEP = 6            # the amplitude step's size in codes (up, or down from the code's top)
INJ_CODE = spice.INJ_CODE   # the injection code in use (inj_code's reset value)
# 400 fC into the I tank at 0 (about 0.35 V across it): the oscillator starts near its
# amplitude (with 40 fC the slow corner's code 24 grew for 3 ns)
START_KICK = "ikick0 i_n i_p pulse(0 20m 0 10p 10p 10p 1)"
T_FREE = 4.5e-9          # free-running runs; their frequency over [T_FREE - F_WIN, T_FREE]
F_WIN = 2e-9
F_DRIFT = 1.0e6          # Hz: the window's two halves may differ by this much, else not settled
# The free-running runs far from the clock (codes 8 and 24) run longer: the gated pair's
# feed-through of the running clock beats with the oscillator at |f - 7.0 GHz| (about 400 MHz
# at code 8 at fast, a 2.5 ns period), which moves the crossings within a beat period; their
# frequency is read over whole beat periods (window_frequency), and a beat of 120 MHz or more
# (a period of at most 8.5 ns) fits in T_FREE_FAR after the start (T_FREE - F_WIN) and a
# half window. A slower beat moves the crossings too little within a window to matter.
T_FREE_FAR = 12e-9
F_REF_CLOCK = 7.0e9      # the incoming clock of every run
# The peak detectors' hold nodes (2 pF each) start near their settled level (.ic), so that
# their slow charge does not pull the frequency in the window: analog/peak_det.spice,
# header (benches/blocks/bias_tb.py): pk at 0.45 V amplitude and its slope, 0.72 V a volt.
# The first two runs start them at AMP_GUESS of the corner (the amplitude at codes 8 and 24
# in the runs of 2026-12-19: tt 0.63 / 0.58, slow 0.41 / 0.35, fast 0.83 / 0.80 V); the
# later ones at the amplitude measured at their code. A stale guess costs only settling:
# the window's check still judges.
PK_AT_045 = {"tt": 0.879, "slow": 0.815, "fast": 0.948}
PK_SLOPE = 0.72
AMP_GUESS = {"tt": 0.6, "slow": 0.38, "fast": 0.82}
T_AMP_STEP = 10e-9       # the amplitude step's run after T_FREE
T_WARM = 5e-9
N_KICK = 20
SEG = 14                 # cycles from one kick to the next
SKIP = 8                 # cycles after a kick left out of its segment's fit
KICK_I = 0.5e-3          # A: 5 ps ramps, 10 ps flat: 7.5 fC
KICK_Q = KICK_I * 15e-12
T_STEP = 10e-9           # lock-step runs: the clock from 0 at 7.0 GHz, its step at T_STEP
T_AFTER = 12e-9          # (kept for the record: the run after the step until this commit)
# The block deck's lock-step run after its step: at least N_TAU of the model's slowest time
# constant there (the two-state model's, fit_lock); fit_lock fails a run that is shorter. (A5)'s
# quadrature part, the model before, grew with the run at slow (1.00 at 3.14 ns in an 18 ns
# run, 0.64 at 3.53 ns in a 22 ns run); the two-state model's slowest time constant is 1.9 to
# 3.0 ns at the three corners (docs/results/model.md): 26 ns holds 8.6 of the longest.
T_AFTER_FIT = 26e-9
N_TAU = 6
WINDOW = 2e-9            # the locked phase: its mean over this window before the step, at the end
N_BIAS = 16
F1, F2 = 1e4, 1e8        # the specification's integration range
F_WHITE = 1e9            # white reference of the low-band noise
# The block deck's lock-step run steps the incoming clock's frequency by FIT_STEP times the
# clock's distance from the oscillator's free-running frequency at the band-search code
# (injection gated, the bank law's code c), TOWARD it: the lock range, psi0 and the quadrature
# part are fitted to it. The residual detuning then goes from d0 (the lock's own, 0.05 to 0.55
# of half the lock range at the three corners) to (1 - FIT_STEP) d0 less the injection's own
# pull, always nearer the lock's centre, where the return is fastest, whatever the lock range
# (a step sized in bank steps took the slow corner from 0.55 to 0.87 of half the range, a
# return of 11.7 ns). The step stays a fixed part of the detuning, so the two locked phases
# lie apart by about as much of the lock's sine at every corner. FIT_STEP_MIN keeps the step
# large enough to fit where the detuning is small: a step of at least a quarter of a bank
# step, still toward the oscillator (fit_step_hz).
FIT_STEP = 1.5
FIT_STEP_MIN = 0.25
# The compare bench judges the model on two phase steps of the incoming clock, by
# JUDGE_PHASES_DEG in turn in one run of the whole deck, each phase advanced within one
# period of 7.0 GHz (JUDGE_RAMP), each followed by JUDGE_AFTER before the next step or the
# end: stimuli that the model was not fitted to (compare.py's text says why they test it).
JUDGE_PHASES_DEG = (30.0, 150.0)
JUDGE_AFTER = (20e-9, 22e-9)
# The whole deck's first judged step comes at JUDGE_T_FIRST, after its lock from time 0 has
# settled (judged: step_figures with pre_check). The planted fault fault_circuit_model_row
# leaves the deck about half the injection: at slow, at band search's code a step above the
# clock, its lock from time 0 still moved 2.2 degrees a nanosecond at 9 ns and had not settled
# by 20 ns either (the compare runs of its copies at 06d2f69 and 15a507e), so the compare bench
# judges at the nearer code to the clock (compare.judged_code), where 20 ns serves.
JUDGE_T_FIRST = 20e-9
JUDGE_RAMP = 1.0 / 7.0e9

# source groups for the phase-noise plot: (label, instance paths below the deck's top, each
# matched as a whole name or a name prefix ending in '*')
# the devices whose I and Q parts are one source's (both tanks' tails on the DAC's node icore)
CORRELATED = ("xtdac", "xbias")
LOCK_RANGE_GROUP = "injection DAC: lock range"
GROUPS = [
    ("cross-coupled pairs", ("xosc.xmi1", "xosc.xmi2", "xosc.xmq1", "xosc.xmq2")),
    ("core tails", ("xosc.xmti", "xosc.xmtq")),
    ("coupling pairs", ("xosc.xmci1", "xosc.xmci2", "xosc.xmcq1", "xosc.xmcq2")),
    ("coupling tails", ("xosc.xmtci", "xosc.xmtcq")),
    ("coupling delay R", ("xosc.xrd*",)),
    ("coils", ("xli", "xlq")),
    ("banks", ("xbi", "xbq")),
    ("wires", ("xwip", "xwin", "xwqp", "xwqn")),
    ("tail DAC and bias (I and Q correlated)", ("xtdac", "xbias")),
    ("injection pair, its dummy and DAC", ("xinj", "xinjq", "xidac")),
    ("buffers, divider and peak detectors", ("xcbi", "xcbq", "xcdiv", "xmbi", "xmbq", "xpki",
                                            "xpkq")),
]


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def read(path: Path, names) -> dict:
    return measure.read_wrdata(path, list(names))


def amplitude_of(t, v, t0: float, t1: float) -> float:
    """Peak amplitude of each side (half the differential peak) between t0 and t1."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 50:
        raise measure.MeasureError(f"too few samples between {t0:.3g} and {t1:.3g} s")
    return float(0.25 * (v[sel].max() - v[sel].min()))


# ---------------------------------------------------------------------------------------------
# 0. the amplitude code in use

def amp_in_use(workdir: Path) -> dict:
    """The amplitude code that the logic's amplitude loop settles to at this corner, found as
    the lock bench finds it (its step 1): on the lean deck of benches/bank.py at the reset bank
    code, bank.settled_amp_code (benches/amp_loop.py's emulation of dlf_amp and the sequencer
    on the peak detector's settled decisions), in a session of its own under workdir/amp_loop.
    Returns the code, the walk, each side's peak amplitude at that code (from the decision run
    there, else the nearest code asked), and the step's runs, simulated time and core-seconds."""
    lean = Path(workdir) / "amp_loop"
    lean.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]
    t0 = cost.core_seconds()
    vref = bank_bench.operating_vref(lean, vdd)
    runs = bank_bench.Runs(lean, vdd, vref)
    try:
        code, walk = bank_bench.settled_amp_code(runs)
    finally:
        runs.close()
    asked = {int(k): v for k, v in walk["asked"].items()}
    near = min(asked, key=lambda k: (abs(k - code), k))
    out = dict(code=int(code), walk=walk, amp_side_v=float(asked[near]["amplitude_v"]) / 2,
               amp_from_code=near, runs=runs.count, sim_ns=runs.sim_ns,
               core_s=cost.core_seconds() - t0)
    log(f"model: amplitude code in use {code} (threshold {walk['threshold']}, "
        f"{'by the cycle limit' if walk['by_timeout'] else 'by its reversals'}; lean deck of "
        f"benches/bank.py, {runs.count} runs, {runs.sim_ns:.1f} ns, {out['core_s']:.1f} core-s); "
        f"each side {out['amp_side_v']:.3f} V at code {near}, bank code {bank_bench.RESET_BANK}")
    return out


def amp_step_code(amp: int) -> int:
    """The code of the amplitude step's run: AMP_STEP codes up, or down where that leaves
    the 6-bit code."""
    return amp + AMP_STEP if amp + AMP_STEP <= amp_loop.MAX_CODE else amp - AMP_STEP


# ---------------------------------------------------------------------------------------------
# 1. free-running runs

def pk_start(amp: float) -> float:
    """Start value (.ic) of a peak detector's hold node for a tank amplitude (each side's
    peak, V) at this corner: peak_det's own law (PK_AT_045, PK_SLOPE)."""
    return PK_AT_045[spice.corner()["name"]] + PK_SLOPE * (amp - 0.45)


def cycles_between(tc, t0: float, t1: float) -> float:
    """Oscillator cycles between t0 and t1: the count of rising crossings tc interpolated
    linearly at both ends (MeasureError when tc does not span [t0, t1])."""
    tc = np.asarray(tc, dtype=float)
    if tc.size < 2 or not (tc[0] <= t0 < t1 <= tc[-1]):
        raise measure.MeasureError(f"the crossings do not span [{t0:.4g}, {t1:.4g}] s")
    n = np.arange(tc.size, dtype=float)
    return float(np.interp(t1, tc, n) - np.interp(t0, tc, n))


def window_frequency(t, v, what: str, t_end: float = T_FREE, f_ref: float = F_REF_CLOCK) -> float:
    """The mean frequency of a free-running run that ends at t_end, the clock running at f_ref.

    The gated pair's feed-through of the clock beats with the oscillator at |f - f_ref|: the
    crossings move back and forth within each beat period. Where whole beat periods fit
    (beat period Tb, n of them at most t_end - (T_FREE - F_WIN) - F_WIN / 2 long: the run's
    settled part less a half window), the frequency is read over the last n Tb (ending on the
    last rising crossing by t_end, as every window here) and the drift
    test compares that window with the same window F_WIN / 2 earlier (both whole beat
    periods: the beat drops out of both, a drift of the frequency stays). Where none fits (a
    slow beat, whose crossings move little within the window), the window is [t_end - F_WIN,
    t_end] and its two halves are compared. MeasureError when the two differ by more than
    F_DRIFT (the frequency still moves: not settled)."""
    tc = measure.crossings(t, v, 0.0, rising=True)
    t_settled = T_FREE - F_WIN
    f0 = measure.frequency(t, v, 0.0, t_from=t_end - F_WIN, t_to=t_end)
    t_end = float(tc[tc <= t_end][-1])      # the windows end on the last rising crossing
    beat = abs(f0 - f_ref)
    span = t_end - t_settled - F_WIN / 2
    n = int(math.floor(span * beat)) if beat > 0 else 0
    if n >= 1:
        tb = n / beat
        f = cycles_between(tc, t_end - tb, t_end) / tb
        fa = cycles_between(tc, t_end - tb - F_WIN / 2, t_end - F_WIN / 2) / tb
        fb, how = f, f"over {n} beat period(s) of {1e9 / beat:.2f} ns, {F_WIN / 2e-9:g} ns apart"
    else:
        t0 = t_end - F_WIN
        f = cycles_between(tc, t0, t_end) / F_WIN
        fa = cycles_between(tc, t0, t0 + F_WIN / 2) / (F_WIN / 2)
        fb = cycles_between(tc, t0 + F_WIN / 2, t_end) / (F_WIN / 2)
        how = "between the halves of its window"
    if abs(fb - fa) > F_DRIFT:
        raise measure.MeasureError(f"{what}: the frequency moves {(fb - fa) / 1e6:+.3f} MHz "
                                   f"{how} (at most {F_DRIFT / 1e6:g}): not settled")
    return f


def free_run(workdir: Path, code: int, amp_code: int, amp_step: bool, amp_guess: float,
             t_free: float = T_FREE) -> dict:
    """A free-running run at bank code `code` and amplitude code amp_code (injection gated, the
    clock running at 7.0 GHz from time 0 as the bank bench's free-running runs feed it:
    model_decks.sine_clock_lines), the hold nodes started for each side's amplitude amp_guess,
    its frequency read up to t_free (window_frequency); with amp_step, the amplitude code then
    steps to amp_step_code(amp_code) for T_AMP_STEP."""
    run_dir = workdir / f"free_{code:02d}"
    t_stop = t_free + (T_AMP_STEP if amp_step else 0.0)
    saves = ("v(i_p)", "v(i_n)", "v(pki)", "v(vref_pk)")
    pk0 = pk_start(amp_guess)
    deck = md.osc_deck(run_dir, t_stop=t_stop, saves=saves, bank_code=code, amp_code=amp_code,
                       inj_code=INJ_CODE, inj_en=0, extra=START_KICK, t_clock="sines",
                       amp_steps=[(t_free, amp_step_code(amp_code))] if amp_step else (),
                       ic={"pki": pk0, "pkq": pk0})
    spice.run(deck, run_dir, "free")
    w = read(run_dir / "wave.txt", saves)
    t, v = w["time"], w["v(i_p)"] - w["v(i_n)"]
    out = dict(code=code, f=window_frequency(t, v, f"block deck, code {code}", t_end=t_free),
               amp=amplitude_of(t, v, t_free - 1e-9, t_free), t_free=t_free,
               pk=float(np.interp(t_free, t, w["v(pki)"])),
               vref=float(np.interp(t_free, t, w["v(vref_pk)"])))
    if out["amp"] < 0.1:
        raise spice.SimulationError(f"code {code}: amplitude {out['amp']:.3f} V: the oscillator did not start")
    if amp_step:
        amp, tm = cycle_amp(t, v)
        out["amp_step_code"] = amp_step_code(amp_code)
        out["amp_step"] = float(np.mean(amp[tm > t_stop - 1e-9]))
        out["pk_step"] = float(np.interp(t_stop, t, w["v(pki)"]))
        out["tau_s"] = relax_time(tm, amp, t_free, out["amp"], out["amp_step"])
    return out


def cycle_amp(t, v):
    """Per-cycle peak amplitude of each side (half of measure.cycle_amplitude's
    differential peak) and the cycles' mid times."""
    a, tm = measure.cycle_amplitude(t, v)
    return a / 2.0, tm


def relax_time(tm, amp, t_step: float, a0: float, a1: float) -> float:
    """Time constant of a first-order settling from a0 to a1 after t_step: the time to
    cover 1 - 1/e of the change."""
    sel = tm > t_step
    if abs(a1 - a0) < 1e-3 or np.count_nonzero(sel) < 4:
        raise measure.MeasureError("the amplitude step is too small to time")
    frac = (amp[sel] - a0) / (a1 - a0)
    idx = np.nonzero(frac >= 1 - math.exp(-1))[0]
    if idx.size == 0:
        raise measure.MeasureError("the amplitude did not settle after its step")
    return float(tm[sel][idx[0]] - t_step)


# ---------------------------------------------------------------------------------------------
# 2. the main run: kicks, then the beat

def kick_schedule(period: float, n_kick: int = N_KICK) -> tuple[list[float], str]:
    times, pts = [], ["0 0"]
    if n_kick == 0:
        return times, ""
    for k in range(n_kick):
        t0 = T_WARM + k * SEG * period + (k / n_kick) * period
        times.append(t0 + 10e-12)                       # the charge's centre
        pts += [f"{t0:.6e} 0", f"{t0 + 5e-12:.6e} {KICK_I:.4e}", f"{t0 + 15e-12:.6e} {KICK_I:.4e}",
                f"{t0 + 20e-12:.6e} 0"]
    return times, "ikick i_n i_p pwl(" + " ".join(pts) + ")"


MAIN_SAVES = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(ref_p)", "v(ref_n)", "v(pki)", "v(pkq)",
              "v(xosc.di_p)", "v(xosc.di_n)", "v(xosc.dq_p)", "v(xosc.dq_n)")


def main_run(workdir: Path, code: int, amp_code: int, f_est: float, amp_guess: float,
             tag: str = "main") -> dict:
    """Warm-up and N_KICK kicks, injection enabled with the clock at its common mode (the
    hold nodes started at amp_guess as in free_run)."""
    run_dir = workdir / tag
    period = 1.0 / f_est
    kicks, kick_line = kick_schedule(period)
    t_stop = T_WARM + N_KICK * SEG * period + 10 * period
    pk0 = pk_start(amp_guess)
    deck = md.osc_deck(run_dir, t_stop=t_stop, saves=MAIN_SAVES, bank_code=code,
                       amp_code=amp_code, inj_code=INJ_CODE, inj_en=1,
                       extra=START_KICK + "\n" + kick_line, ic={"pki": pk0, "pkq": pk0})
    spice.run(deck, run_dir, "main")
    w = read(run_dir / "wave.txt", MAIN_SAVES)
    w.update(kicks=kicks, t_clock=t_stop)
    return w


def free_on_run(workdir: Path, code: int, amp_code: int, amp_guess: float) -> float:
    """Free-running frequency with injection enabled, the clock at its common mode (T_FREE,
    the hold nodes started at amp_guess as in free_run): the kick run's frequency, for the
    compare bench, which needs no ISF (a running clock would lock the oscillator)."""
    run_dir = workdir / f"free_on_{code:02d}"
    saves = ("v(i_p)", "v(i_n)")
    pk0 = pk_start(amp_guess)
    deck = md.osc_deck(run_dir, t_stop=T_FREE, saves=saves, bank_code=code, amp_code=amp_code,
                       inj_code=INJ_CODE, inj_en=1, extra=START_KICK, ic={"pki": pk0, "pkq": pk0})
    spice.run(deck, run_dir, "free_on")
    w = read(run_dir / "wave.txt", saves)
    return window_frequency(w["time"], w["v(i_p)"] - w["v(i_n)"],
                            f"block deck, code {code}, injection on")


LOCK_SAVES = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(ref_p)", "v(ref_n)")


def lock_step_run(workdir: Path, code: int, amp_code: int, f0: float, f1: float,
                  amp_guess: float) -> dict:
    """The phase response of the injection-locked oscillator: the clock at f0 from time 0
    (its injection starts the oscillator in lock), a phase-continuous step to f1 at T_STEP,
    T_AFTER_FIT more; the hold nodes started for each side's amplitude amp_guess (pk_start,
    as in free_run: their slow charge would pull the locked phase through the run)."""
    run_dir = workdir / "lock_step"
    t_stop = T_STEP + T_AFTER_FIT
    pk0 = pk_start(amp_guess)
    deck = md.osc_deck(run_dir, t_stop=t_stop, saves=LOCK_SAVES, bank_code=code,
                       amp_code=amp_code, inj_code=INJ_CODE, inj_en=1, t_clock=0.0,
                       segments=[(0.0, f0), (T_STEP, f1)], ic={"pki": pk0, "pkq": pk0})
    spice.run(deck, run_dir, "lock_step")
    w = read(run_dir / "wave.txt", LOCK_SAVES)
    return analyse_lock_step(w, f0, f1)


def locked_psi(t, v_osc, v_ref):
    """psi (rad, > 0: the oscillator leads) at each oscillator rising crossing, and those
    crossing times."""
    ti = measure.crossings(t, v_osc)
    tr = measure.crossings(t, v_ref)
    ti = ti[(ti > tr[0]) & (ti < tr[-1])]
    k = np.searchsorted(tr, ti) - 1
    return ti, np.unwrap(2 * math.pi * (tr[k] - ti) / (tr[k + 1] - tr[k]))


def analyse_lock_step(w: dict, f0: float, f1: float) -> dict:
    t = w["time"]
    vi = w["v(i_p)"] - w["v(i_n)"]
    vq = w["v(q_p)"] - w["v(q_n)"]
    ti, psi = locked_psi(t, vi, w["v(ref_p)"] - w["v(ref_n)"])
    amp = amplitude_of(t, vi, T_STEP - WINDOW, T_STEP)
    if amp < 0.1:
        raise measure.MeasureError(f"the oscillator has {amp:.3f} V before the step: it did not "
                                   f"start from the injected clock")
    fig = step_figures(ti, psi, T_STEP, WINDOW)
    fig["amp_relax_tau_s"] = amp_relax_tau(t, vi, T_STEP, WINDOW)
    tq = measure.crossings(t, vq)
    fig["iq_relax_tau_s"], fig["iq_change_deg"] = iq_relax_tau(ti, tq, T_STEP, WINDOW)
    fig["q_before_deg"] = iq_lead_deg(ti, tq, T_STEP - WINDOW, T_STEP) - 90.0
    fig["q_after_deg"] = iq_lead_deg(ti, tq, t[-1] - WINDOW, t[-1]) - 90.0
    fig["amp"] = amp
    fig.update(f0=f0, f1=f1, t=ti, psi=psi)
    return fig


def amp_relax_tau(t, v, t_step: float, window: float) -> float | None:
    """The locked amplitude's time constant after the clock's step (relax_time on the cycle
    amplitudes, from the mean over the window before the step to the mean over the last
    window); None when the amplitude moves by less than 1 mV or does not settle."""
    amp, tm = cycle_amp(t, v)
    pre = (tm >= t_step - window) & (tm < t_step)
    post = tm >= tm[-1] - window
    if np.count_nonzero(pre) < 3 or np.count_nonzero(post) < 3:
        return None
    try:
        return relax_time(tm, amp, t_step, float(amp[pre].mean()), float(amp[post].mean()))
    except measure.MeasureError:
        return None


def iq_relax_tau(ti, tq, t_step: float, window: float) -> tuple[float | None, float]:
    """The I-to-Q phase's time constant after the clock's step (relax_time on the lead of Q's
    crossing after each I crossing, from its mean over the window before the step to its
    mean over the last window) and its change (degrees); None when it changes by less than
    0.2 degree or does not settle."""
    ti = np.asarray(ti, dtype=float)
    tq = np.asarray(tq, dtype=float)
    x = ti[:-1]
    j = np.searchsorted(tq, x)
    ok = j < tq.size
    x, j = x[ok], j[ok]
    lead = 360.0 * (tq[j] - x) / np.diff(ti)[:x.size]
    pre = (x >= t_step - window) & (x < t_step)
    post = x >= x[-1] - window
    if np.count_nonzero(pre) < 3 or np.count_nonzero(post) < 3:
        raise measure.MeasureError("too few I and Q crossings about the step")
    l0, l1 = float(lead[pre].mean()), float(lead[post].mean())
    if abs(l1 - l0) < 0.2:
        return None, l1 - l0
    try:
        return relax_time(x, lead, t_step, l0, l1), l1 - l0
    except measure.MeasureError:
        return None, l1 - l0


def osc_phase_unstepped(t, v_osc, f_ref: float):
    """The oscillator's phase (rad, unwrapped) at each of its rising crossings against the
    clock's time base before any step (rising crossings at whole periods of f_ref from 0, as
    model_decks.clock_edges starts the clock), and those crossing times: a phase step of the
    clock then shows as the oscillator's own phase change."""
    ti = measure.crossings(t, v_osc)
    if ti.size < 8:
        raise measure.MeasureError("too few oscillator crossings for its phase")
    return ti, np.unwrap(2 * math.pi * np.mod(-f_ref * ti, 1.0))


def extrapolated_residual(d1: float, d2: float, floor: float) -> float:
    """How far a settling series still is from its final level, from the changes d1 then d2
    of its means over three consecutive equal sub-windows, measured from the mean of the last
    two: a geometric decay (same sign, |d2| < |d1|, ratio r) has d2 (1/2 + r / (1 - r)) to go;
    a change that does not shrink has no bound (inf); changes of opposite sign (a ripple or a
    ringing) leave the larger of the two. Changes both within `floor` read as the larger of
    them (a ripple's noise, not a decay to extrapolate)."""
    a1, a2 = abs(d1), abs(d2)
    if not (math.isfinite(d1) and math.isfinite(d2) and floor >= 0):
        raise measure.MeasureError("a residual needs finite changes and a non-negative floor")
    if max(a1, a2) <= floor:
        return max(a1, a2)
    if d1 * d2 > 0:
        if a2 < a1:
            r = d2 / d1
            return a2 * (0.5 + r / (1.0 - r))
        return math.inf
    return max(a1, a2)


def step_figures(t, psi, t_step: float, window: float, t_end: float | None = None,
                 pre_check: bool = False) -> dict:
    """The settled shift (rad) and the time (s) from t_step to settle within 10 % of it.

    Only samples before t_end (default: all) count. The level before is the mean of
    psi over [t_step - window, t_step), after it the mean over the last `window` before t_end;
    the settling time is measured on psi - before after t_step (adler.settle_time: the last
    exit from the 10 % band, interpolated). Settled means: the last exit lies at least a
    window before t_end, and the residual extrapolated from the means over the last three
    half windows (extrapolated_residual) is within a quarter of the 10 % band; else
    MeasureError (a run too short to call it settled). With pre_check, the lock before the
    step must be settled too: the means over the two windows before it may differ by at most
    a quarter of the 10 % band, else MeasureError (not locked before the step)."""
    t = np.asarray(t, dtype=float)
    psi = np.asarray(psi, dtype=float)
    if t_end is not None:
        keep = t < t_end
        t, psi = t[keep], psi[keep]
    if t.size < 5:
        raise measure.MeasureError("too few phase samples")
    pre = (t >= t_step - window) & (t < t_step)
    post = t >= t[-1] - window
    if np.count_nonzero(pre) < 5 or np.count_nonzero(post) < 5:
        raise measure.MeasureError("too few phase samples before the step or at the end")
    before, after = float(psi[pre].mean()), float(psi[post].mean())
    shift = after - before
    if pre_check:
        pre2 = (t >= t_step - 2 * window) & (t < t_step - window)
        if np.count_nonzero(pre2) < 5:
            raise measure.MeasureError("too few phase samples two windows before the step")
        moved = abs(before - float(psi[pre2].mean()))
        if moved > 0.025 * abs(shift):
            raise measure.MeasureError(f"the lock before the step still moves {moved:.3g} rad a "
                                       f"window (a quarter of the 10 % band is "
                                       f"{0.025 * abs(shift):.3g}): not locked before the step")
    sel = t >= t_step
    try:
        ts = adler.settle_time(t[sel] - t_step, psi[sel] - before, shift)
    except adler.AdlerError as exc:
        raise measure.MeasureError(f"the step response: {exc}") from exc
    if t[-1] - t_step - ts < window:
        raise measure.MeasureError("the phase settled less than one window before the end: "
                                   "the run is too short to call it settled")
    h = window / 2
    subs = [(t > t[-1] - (k + 1) * h) & (t <= t[-1] - k * h) for k in (2, 1, 0)]
    if min(np.count_nonzero(m) for m in subs) < 2:
        raise measure.MeasureError("too few phase samples in the last three half windows")
    m1, m2, m3 = (float(psi[m].mean()) for m in subs)
    tol = 0.025 * abs(shift)
    resid = extrapolated_residual(m2 - m1, m3 - m2, tol / 4)
    if resid > tol:
        raise measure.MeasureError(f"the phase is still {resid:.3g} rad from its level by the "
                                   f"last half windows' decay (a quarter of the 10 % band is "
                                   f"{tol:.3g}): not settled")
    return dict(shift_rad=shift, t_settle_s=ts, before=before, after=after,
                ripple_rad=float(np.ptp(psi[post])), residual_rad=resid)


def analyse_kicks(w: dict) -> dict:
    t = w["time"]
    vi = w["v(i_p)"] - w["v(i_n)"]
    vq = w["v(q_p)"] - w["v(q_n)"]
    ti = measure.crossings(t, vi)
    tq = measure.crossings(t, vq)
    kicks = w["kicks"]
    period0 = float(np.median(np.diff(ti[(ti > T_WARM - 2e-9) & (ti < T_WARM)])))
    t_first = T_WARM - 12 * period0
    t_last = w["t_clock"] - 0.5 * period0
    res = isf.isf_from_kicks([ti, tq], kicks, KICK_Q, t_first, t_last, SKIP * period0)
    res["f_free"] = 1.0 / res["period"]
    res["amp"] = amplitude_of(t, vi, T_WARM - 1e-9, T_WARM)
    res["amp_q"] = amplitude_of(t, vq, T_WARM - 1e-9, T_WARM)
    res["iq_deg"] = iq_lead_deg(ti, tq, T_WARM - 2e-9, T_WARM)
    # the bias points: the last whole cycle before the first kick
    tc = ti[ti < kicks[0] - 2 * period0][-1]
    res["t_bias0"] = float(tc - period0)
    pts = []
    for k in range(N_BIAS):
        tk = res["t_bias0"] + k * period0 / N_BIAS
        pts.append({n: float(np.interp(tk, t, w[f"v({n})"])) for n in md.PORT_NODES + md.SOFT_NODES})
    res["bias_points"] = pts
    res["bias_x"] = 2 * math.pi * np.arange(N_BIAS) / N_BIAS
    return res


def iq_lead_deg(ti, tq, t0: float, t1: float) -> float:
    a = ti[(ti >= t0) & (ti < t1)]
    out = []
    for x in a:
        j = np.searchsorted(tq, x)
        k = np.searchsorted(ti, x)
        if j < tq.size and k + 1 < ti.size:
            out.append(360.0 * (tq[j] - x) / (ti[k + 1] - ti[k]))
    if len(out) < 3:
        raise measure.MeasureError("too few I and Q crossings for their phase")
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(out))))))


# ---------------------------------------------------------------------------------------------
# 3. noise at the bias points

def noise_run(workdir: Path, code: int, amp_code: int, bias_points: list[dict], f0: float) -> dict:
    run_dir = workdir / "noise"
    deck = md.noise_deck(run_dir, bias_points, f0, low_f=(F1, F_WHITE), bank_code=code,
                         amp_code=amp_code, inj_code=INJ_CODE, inj_en=1)
    spice.run(deck, run_dir, "noise")
    return read_noise_run(run_dir, len(bias_points))


def read_noise_run(run_dir: Path, n_bias: int) -> dict:
    """The noise run's outputs: each bias point's and port's device noise, low band and at f0;
    under "signs" each point's signs of the I and Q ports' answers to a current into icore;
    under "tail" the injection DAC's sink current (A) and its noise (frequencies, A/rtHz, the
    total of every device)."""
    out = {}
    for k in range(n_bias):
        for port in ("i", "q"):
            f_lf, lf = md.read_noise(run_dir / f"nz_{k}_{port}_lf.txt")
            f_w, wf = md.read_noise(run_dir / f"nz_{k}_{port}_f0.txt")
            out[(k, port)] = (f_lf, lf, wf)
    g = np.array([md.read_ac_signs(run_dir / f"ac_{k}.txt") for k in range(n_bias)])
    out["signs"] = np.sign(g)
    f_t, tail = md.read_noise(run_dir / "nz_0_t_lf.txt")
    out["tail"] = dict(i_dc=md.read_tail_dc(run_dir / "tail_dc.txt"), f=f_t, noise=tail["_total"])
    return out


def in_group(device: str, paths) -> bool:
    """device: ngspice's noise name, TYPE.INSTANCE.PATH.LEAF (n.xosc.xmi1.nsg13_lv_nmos)."""
    parts = device.split(".")[1:]
    for p in paths:
        q = p.rstrip("*").split(".")
        if len(parts) < len(q):
            continue
        head, last = parts[:len(q) - 1], parts[len(q) - 1]
        if head == q[:-1] and (last == q[-1] or (p.endswith("*") and last.startswith(q[-1]))):
            return True
    return False


def phase_noise(kick: dict, nz: dict, f_grid: np.ndarray) -> dict:
    """S_phi(f) of each device and each group, free-running: (P1) for each port, the ports
    added as uncorrelated; the devices of CORRELATED (the tail DAC's, the bias's) by (P1c),
    their two ports' parts with the signs of nz["signs"]. Under "uncorrelated", the same
    group's S_phi with its ports added as uncorrelated (P1), for the record."""
    x = kick["bias_x"]
    h = {"i": isf.evaluate(kick["coef"], x), "q": isf.evaluate(kick["coef"], x - math.pi / 2)}
    signs = {"i": nz["signs"][:, 0], "q": nz["signs"][:, 1]}
    devices = sorted(set(nz[(0, "i")][1]) - {"_total"})
    f_lf = nz[(0, "i")][0]
    per_dev, per_dev_unc = {}, {}
    for d in devices:
        parts = {}
        for port in ("i", "q"):
            sw = np.array([nz[(k, port)][2][d][0] ** 2 for k in range(len(x))])
            s_lf = np.array([nz[(k, port)][1][d] ** 2 for k in range(len(x))])   # (K, M)
            s_ref = s_lf[:, -1]                                                # at F_WHITE
            fl = phasenoise.flicker_excess(s_lf, s_ref)
            # flicker excess on the offset grid: power law between the .noise decades
            fl_grid = np.exp(np.array([np.interp(np.log(f_grid), np.log(f_lf),
                                                 np.log(np.maximum(row, 1e-60))) for row in fl]))
            fl_grid[:, f_grid >= f_lf[-1]] = 0.0
            parts[port] = (sw, fl_grid)
        unc = sum(phasenoise.source_phase_psd(h[pt], parts[pt][0], f_grid, parts[pt][1])
                  for pt in ("i", "q"))
        if in_group(d, CORRELATED):
            per_dev_unc[d] = unc
            per_dev[d] = phasenoise.correlated_phase_psd(
                [h["i"], h["q"]], [signs["i"], signs["q"]], [parts["i"][0], parts["q"][0]],
                f_grid, [parts["i"][1], parts["q"][1]])
        else:
            per_dev[d] = unc
    groups, grouped = {}, set()
    for label, paths in GROUPS:
        sel = [d for d in devices if in_group(d, paths)]
        grouped.update(sel)
        groups[label] = sum((per_dev[d] for d in sel), np.zeros_like(f_grid))
    groups["other"] = sum((per_dev[d] for d in devices if d not in grouped), np.zeros_like(f_grid))
    total = sum(per_dev.values())
    corr = sum((per_dev[d] for d in per_dev_unc), np.zeros_like(f_grid))
    unc = sum(per_dev_unc.values(), np.zeros_like(f_grid))
    return dict(per_dev=per_dev, groups=groups, total=total, correlated=corr, uncorrelated=unc)


def inj_slope(i1: list[float], codes: list[int]) -> float:
    """k = d ln I1 / d ln I_dac of the injection pair's first harmonic at the code in use, from
    its figures at codes 16 and 63 (the DAC's current is proportional to its code): the
    lock range's relative change for a relative change of the DAC's current."""
    c = dict(zip(codes, i1))
    if not (c.get(16, 0) > 0 and c.get(63, 0) > 0):
        raise measure.MeasureError("the injection pair's first harmonic at codes 16 and 63 is missing")
    return math.log(c[63] / c[16]) / math.log(63 / 16)


def lr_rel(nz: dict, f_grid) -> np.ndarray:
    """The injection DAC's current noise relative to its sink current (1/Hz) at f_grid."""
    tail = nz["tail"]
    return (np.exp(np.interp(np.log(f_grid), np.log(tail["f"]), np.log(tail["noise"] ** 2)))
            / tail["i_dc"] ** 2)


def lock_range_noise(nz: dict, f_grid, k_inj: float, ld: dict) -> np.ndarray:
    """(P4): the locked phase noise of the injection DAC's current noise (relative to its
    sink current) through the lock range, at the locked dynamics' detuning, through the
    two-state model's G (A7: a detuning)."""
    return phasenoise.lock_range_psd(f_grid, lr_rel(nz, f_grid), k_inj, 2 * math.pi * ld["detune_hz"],
                                     gain=phasenoise.two_state_gain(f_grid, ld["q"], ld["k"], ld["tau_s"]))


def shares(f_grid, parts: dict, f0: float) -> dict:
    """Each part's jitter alone (ps) and its share (%) of the total's variance: parts are
    locked phase-noise densities that add up to the total."""
    var = {k: phasenoise.integrate_log(f_grid, v, F1, F2) for k, v in parts.items() if np.all(v > 0)}
    tot = sum(var.values())
    if not tot > 0:
        raise phasenoise.PhaseNoiseError("no noise to share")
    return {k: dict(ps=math.sqrt(v) / (2 * math.pi * f0) * 1e12, share_pct=100 * v / tot)
            for k, v in var.items()}


# ---------------------------------------------------------------------------------------------

def build_params(c, free, law, code, amp_code, kick, lk) -> dict:
    f24 = free[24]
    amp_scale = kick["amp"] / f24["amp"]
    # the amplitude at the code in use (band-search code, injection on, the clock at its common
    # mode) and at the amplitude step's code (code 24's, scaled to the band-search code)
    amp_pts = sorted([(amp_code, kick["amp"]), (f24["amp_step_code"], f24["amp_step"] * amp_scale)])
    # the peak comparator's trip amplitude: the peak detector's hold node needs more than
    # these runs' 6 and 10 ns to settle (2 pF, 25 mV/ns), so the trip is the one that
    # benches/blocks/bias_tb.py measured at this corner (analog/bias_cgm.spice, header)
    trip = {"tt": 0.447, "slow": 0.461, "fast": 0.436}[c["name"]]
    corner_fig = {"tt": (0.37e-9, 0.66e-9, 2.16e-9), "slow": (0.5e-9, 0.91e-9, 2.85e-9),
                  "fast": (0.28e-9, 0.49e-9, 1.62e-9)}[c["name"]]
    # the monitor at the comparator's summing node, swap 0 (the characterisation of the
    # results page "Quadrature monitor: blocks, search and bench", section "Gain and offset
    # before and after the swap"): gain (mV a degree), offset (mV), DAC step (mV), each the
    # codes' figure times the DAC step
    mon = {"tt": (1.324 * 1.010, -1.72 * 1.010, 1.010),
           "slow": (1.374 * 0.999, 5.13 * 0.999, 0.999),
           "fast": (1.327 * 0.964, -3.43 * 0.964, 0.964)}[c["name"]]
    # the injection pair's first harmonic at codes 16, 32 and 63 (analog/inj_pair.spice,
    # header: benches/blocks/inj_tb.py); at code 0 the DAC sinks under 0.1 uA
    # (analog/inj_dac.spice, header): taken as none
    i1 = {"tt": [0.0, 0.592e-3, 1.068e-3, 1.869e-3], "slow": [0.0, 0.568e-3, 1.016e-3, 1.723e-3],
          "fast": [0.0, 0.654e-3, 1.181e-3, 2.074e-3]}[c["name"]]
    codes = sorted(free)
    # the quadrature error against sin(psi - psi0) from the two locked states
    sa, sb = math.sin(lk["before"] - lk["psi0"]), math.sin(lk["after"] - lk["psi0"])
    q1 = (lk["q_after_deg"] - lk["q_before_deg"]) / (sb - sa)
    q0 = lk["q_before_deg"] - q1 * sa
    return {
        "corner": c["name"],
        "source": "model bench (benches/model_bench.py), schematic block simulations",
        "bank": {"codes": codes, "f_hz": [free[k]["f"] for k in codes], "amp_code": amp_code,
                 "band_search_code": code, "f_injection_on_hz": kick["f_free"]},
        "amplitude": {"codes": [k for k, _ in amp_pts], "amp_v": [a for _, a in amp_pts],
                      "trip_v": trip, "tau_s": f24["tau_s"], "locked_amp_v": lk["amp"]},
        "injection": {"inj_code": INJ_CODE, "lock_range_hz": lk["lock_range_hz"],
                      "psi0_rad": lk["psi0"], "amp_v": kick["amp"],
                      "f_shift_hz": kick["f_free"] - float(bank.frequency(code, *law)),
                      "codes": [0, 16, 32, 63], "i1_a": i1},
        "pfd": {"offset_s": 0.0, "reset_s": corner_fig[0], "blind_s": corner_fig[1],
                "retime_s": corner_fig[2]},
        "monitor": {"gain_v_per_rad": mon[0] * 1e-3 * 180 / math.pi, "offset_v": mon[1] * 1e-3,
                    "lsb_v": mon[2] * 1e-3, "mid_code": 32, "tau_s": 10e-9},
        "quadrature": {"error_deg_at_zero": q0, "error_deg_per_sin": q1},
    }


def param_note(amp_code: int, step_code: int) -> list[str]:
    """The parameter file's comment on what was measured and what typed in."""
    return [
        "Measured here (schematic, oscillator deck of benches/model_decks.py), at the amplitude",
        f"code in use, {amp_code} (the amplitude loop's at this corner: benches/amp_loop.py's emulation",
        "on the peak detector's decisions, lean deck of benches/bank.py at bank code 16): [bank]",
        "free-running with injection gated at codes 8, 24, the band-search code and the next;",
        f"[amplitude] at codes {amp_code} and {step_code} (code {amp_code} at the band-search code, injection on,",
        f"code {step_code} scaled from code 24, read 10 ns after its step, still settling) and its time",
        "constant; [injection] lock range and psi0 of Adler's equation from the two locked phases",
        f"of a step of the incoming clock by {FIT_STEP:+g} bank step, f_shift_hz (injection on, less",
        "the gated law); [quadrature] the I-to-Q error at those two locked states, against",
        "sin(psi - psi0).",
        "Typed in from block headers, not simulated here: [amplitude] trip_v (analog/bias_cgm.spice,",
        "benches/blocks/bias_tb.py), [pfd] (analog/bbpfd.spice: reset, blind and retiming times of",
        "that corner, switch point 0), [injection] codes/i1_a (analog/inj_pair.spice, first",
        "harmonic at codes 16/32/63; code 0 none, analog/inj_dac.spice), [monitor] (gain, offset",
        "and DAC step at the summing node of that corner, swap 0, from the monitor's",
        "characterisation: results page 'Quadrature monitor: blocks, search and bench', section",
        "'Gain and offset before and after the swap'; a 10 ns average).",
    ]



def model_inputs(workdir: Path, with_kicks: bool) -> dict:
    """The block runs that the model and the compare bench both need: the amplitude code in
    use, the bank law and the local step at that code (model_codes), then the frequency with
    injection on and the lock-step run with its fit (model_lock)."""
    return model_lock(workdir, model_codes(workdir, with_kicks), with_kicks)


def model_codes(workdir: Path, amp_step: bool) -> dict:
    """The amplitude code in use (amp_in_use), the bank law from the free-running runs at
    codes 8 and 24 (with amp_step, the one at 24 goes on with the amplitude loop's plant's
    step, free_run), the code that band search picks (c) and the local step f(c) - f(c + 1)."""
    amp = amp_in_use(workdir)
    a_code = amp["code"]
    pool_args = [(8, False), (24, amp_step)]        # the amplitude step: the model bench's only
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda a: free_run(workdir, a[0], a_code, a[1], amp["amp_side_v"],
                                                t_free=T_FREE_FAR), pool_args))
    free = {r["code"]: r for r in runs}
    law = bank.fit([8, 24], [free[8]["f"], free[24]["f"]])
    f_law = lambda k: float(bank.frequency(k, *law))  # noqa: E731
    # band search's bracket: c, the highest code still above 7.0 GHz, and c + 1 (rtl/dlf_bank.sv
    # ends on the nearer of the two)
    code = max([k for k in range(31) if f_law(k) > 7.0e9] or [0])
    # the amplitude at a code, on a line through codes 8 and 24: the hold nodes' start
    amp_at = lambda k: float(np.interp(k, [8, 24], [free[8]["amp"], free[24]["amp"]]))  # noqa: E731
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda k: free_run(workdir, k, a_code, False, amp_at(k)),
                             [code, code + 1]))
    free.update({r["code"]: r for r in runs})
    for k in sorted(free):
        log(f"model: code {k}: {free[k]['f'] / 1e9:.5f} GHz gated, amplitude {free[k]['amp']:.4f} V "
            f"(amplitude code {a_code})")
    step = free[code]["f"] - free[code + 1]["f"]
    if not step > 0:
        raise measure.MeasureError(f"codes {code} and {code + 1}: the frequency does not fall")
    law = bank.fit(sorted(free), [free[k]["f"] for k in sorted(free)])
    return dict(amp=amp, free=free, law=law, code=code, step=step)


def fit_step_hz(f_gated: float, bank_step: float) -> float:
    """The fit's step of the clock's frequency (Hz, signed): FIT_STEP times the clock's
    distance from the oscillator's gated frequency f_gated at the band-search code, toward
    it, at least FIT_STEP_MIN bank steps (the constants' text)."""
    if not (bank_step > 0 and math.isfinite(f_gated)):
        raise measure.MeasureError("the fit's step needs a positive bank step and a finite frequency")
    d = f_gated - F_REF_CLOCK
    size = max(FIT_STEP * abs(d), FIT_STEP_MIN * bank_step)
    return math.copysign(size, d) if d != 0 else size


def model_lock(workdir: Path, out: dict, with_kicks: bool) -> dict:
    """On model_codes' out: the frequency with injection on (with with_kicks from the kick
    run, which also gives the ISF; else a free run with injection on) and the lock-step run
    (the fit's stimulus, FIT_STEP) with its Adler fit and quadrature part, the two runs side by side
    (one ngspice process each). out["lk"] is None, with the reason in out["lk_error"], when
    the block deck shows no lock."""
    code, a_code, free, step = out["code"], out["amp"]["code"], out["free"], out["step"]
    out["fit_step_hz"] = fit_step_hz(free[code]["f"], step)
    f0, f1 = F_REF_CLOCK, F_REF_CLOCK + out["fit_step_hz"]

    def on_run():
        if with_kicks:
            return main_run(workdir, code, a_code, free[code]["f"], free[code]["amp"])
        return free_on_run(workdir, code, a_code, free[code]["amp"])

    with ThreadPoolExecutor(2) as pool:
        lk_job = pool.submit(lock_step_run, workdir, code, a_code, f0, f1, free[code]["amp"])
        on_job = pool.submit(on_run)
        try:
            lk = lk_job.result()
        except measure.MeasureError as exc:
            on_job.cancel()
            out["lk"], out["lk_error"] = None, str(exc)
            log(f"model: code {code}: the lock-step run shows no lock: {exc}")
            return out
        on = on_job.result()
    if with_kicks:
        out["kick"] = kick = analyse_kicks(on)
        f_on = kick["f_free"]
    else:
        f_on = on
    out["f_on"] = f_on
    try:
        fit_lock(lk, f_on)
    except adler.AdlerError as exc:
        # the oscillator did not lock to the clock (or not as Adler's equation locks)
        out["lk"], out["lk_error"] = None, str(exc)
        log(f"model: code {code}: the lock-step run shows no lock: {exc}")
        return out
    out["lk"] = lk
    log(f"model: code {code}: step {step / 1e6:.2f} MHz; injection on {f_on / 1e9:.5f} GHz; "
        f"locked at {math.degrees(lk['before']):.2f} deg, {math.degrees(lk['shift_rad']):.2f} "
        f"deg after {out['fit_step_hz'] / 1e6:+.2f} MHz (the fit's stimulus), settled in "
        f"{lk['t_settle_s'] * 1e9:.2f} ns (Adler alone {lk['settle_adler_s'] * 1e9:.2f} ns, rms "
        f"{lk['adler_rms']:.4f}; the two-state model, w_i / w_L {lk['wi'] / lk['wl']:.3f}, lag "
        f"{lk['tau_s'] * 1e9:.3f} ns{' (on a bound of its grid)' if lk['two_state_on_bound'] else ''}, "
        f"rms {lk['two_state_rms']:.4f}: {lk['settle_model_s'] * 1e9:.2f} "
        f"ns, its slowest time constant {lk['t_slow_s'] * 1e9:.2f} ns; (A5)'s quadrature part, for "
        f"the record, {lk['quad_frac']:.3f} at {lk['quad_tau_s'] * 1e9:.2f} ns, rms "
        f"{lk['quad_rms']:.4f}); lock range {lk['lock_range_hz'] / 1e6:.2f} MHz; "
        f"the locked amplitude relaxes in "
        + ("(under 1 mV of change)" if lk["amp_relax_tau_s"] is None
           else f"{lk['amp_relax_tau_s'] * 1e9:.2f} ns")
        + f", the I-to-Q phase moves {lk['iq_change_deg']:+.2f} deg, in "
        + ("(too little to time)" if lk["iq_relax_tau_s"] is None
           else f"{lk['iq_relax_tau_s'] * 1e9:.2f} ns")
        + f"; Adler's pole after the step {1e9 / lk['q_fit']:.2f} ns")
    return out


def fit_lock(lk: dict, f_on: float) -> dict:
    """The model's locked dynamics fitted to a lock-step run (analyse_lock_step's lk, the
    clock from lk["f0"] to lk["f1"]) with the free-running frequency f_on (injection on):
    Adler's lock range and psi0 from the two locked phases (adler.fit_two_locks), then the
    two-state model's instantaneous lock range w_i and the lag tau_s of its lagging part
    (model/adler.py, A6; fit_two_state) to the normalised response after the step. For the
    record, (A5)'s quadrature part fitted to the same response (fit_quadrature_part; not
    used). Adds them to lk, with the fit's own settling by the model (predicted_step on the
    same stimulus), Adler's alone, Adler's pole after the step (q_fit, 1/s) and the model's
    slowest time constant there; AdlerError when the phases are not those of a lock or the
    fit is not identified, MeasureError when the run after the step is shorter than N_TAU
    of the model's slowest time constant."""
    f0, f1 = lk["f0"], lk["f1"]
    slip = lambda f: 2 * math.pi * (f_on - f) / f  # noqa: E731
    amp, psi0 = adler.fit_two_locks(lk["before"], lk["after"], slip(f0), slip(f1))
    lk.update(amp_pc=amp, psi0=psi0, wl=amp * f0, lock_range_hz=amp * f0 / math.pi)
    dw0, dw1 = 2 * math.pi * (f_on - f0), 2 * math.pi * (f_on - f1)
    sel = lk["t"] >= T_STEP
    ts = lk["t"][sel] - T_STEP
    y = (lk["psi"][sel] - lk["before"]) / lk["shift_rad"]
    y_fast = adler.normalized_response(ts, dw0, dw1, lk["wl"])
    frac, tau, rms = adler.fit_quadrature_part(ts, y, y_fast)
    lk.update(quad_frac=frac, quad_tau_s=tau, quad_rms=rms, q_fit=adler.locking_rate(dw1, lk["wl"]),
              adler_rms=float(np.sqrt(np.mean((y - y_fast) ** 2))))
    wi, tau_s, rms2, on_bound = adler.fit_two_state(ts, y, dw0, dw1, lk["wl"])
    rates = adler.two_state_rates(dw1, lk["wl"], wi, tau_s)
    lk.update(wi=wi, tau_s=tau_s, two_state_rms=rms2, two_state_on_bound=on_bound, k_fit=rates["k"],
              poles_fit=[complex(p) for p in rates["poles"]], t_slow_s=1.0 / rates["slowest"])
    t_run = float(lk["t"][-1]) - T_STEP
    lk["run_taus"] = t_run / lk["t_slow_s"]
    if t_run < N_TAU * lk["t_slow_s"]:
        raise measure.MeasureError(f"the lock-step run goes on {t_run * 1e9:.2f} ns after its step, "
                                   f"under {N_TAU} of the model's slowest time constant there "
                                   f"({lk['t_slow_s'] * 1e9:.2f} ns): too short to fit")
    lk["settle_adler_s"] = adler.step_response(dw0, dw1, lk["wl"])["t_settle_s"]
    lk["settle_model_s"] = predicted_step(f_on, f0, f1, lk)["t_settle_s"]
    return lk


def predicted_step(f_on: float, f0: float, f1: float, lk: dict) -> dict:
    """The model's locked phase against a step of the incoming clock from f0 to f1 at
    T_STEP, once a cycle of f1 up to T_STEP + T_AFTER_FIT: (A6) with the fitted lock ranges
    and lag (its settled shift is Adler's, A2), measured as the runs are (step_figures)."""
    dw0, dw1 = 2 * math.pi * (f_on - f0), 2 * math.pi * (f_on - f1)
    shift = adler.step_response(dw0, dw1, lk["wl"])["shift_rad"]
    t = np.arange(0.0, T_STEP + T_AFTER_FIT, 1.0 / f1)
    y = adler.two_state_step(t - T_STEP, dw0, dw1, lk["wl"], lk["wi"], lk["tau_s"])
    return step_figures(t, shift * y, T_STEP, WINDOW)


def judged_steps(t_first: float = T_STEP, sign: float = 1.0) -> list[tuple[float, float, float]]:
    """The judged phase steps in turn: (start, dphi in rad, end of its settling run) for each
    of JUDGE_PHASES_DEG, the first at t_first, each JUDGE_AFTER long; sign -1 retards the
    clock's phase instead of advancing it."""
    out, t = [], t_first
    for deg, after in zip(JUDGE_PHASES_DEG, JUDGE_AFTER):
        out.append((t, sign * math.radians(deg), t + after))
        t += after
    return out


def phase_step_sign(f_on: float, f_ref: float) -> float:
    """The direction of the judged phase steps: the clock's phase advanced (+1) when the
    oscillator runs above the clock (f_on >= f_ref), else retarded (-1). Locked at
    psi - psi0 = asin(dw / w_L), the step then moves psi away from the unstable point nearest
    the lock (180 degrees - 2 asin(dw / w_L) on the other side) and toward the one 180 + 2 asin
    away, so that a 150 degree step stays inside the lock's basin at any detuning inside it."""
    return 1.0 if f_on >= f_ref else -1.0


def predicted_phase_steps(f_on: float, f_ref: float, steps, t_ramp: float, lk: dict) -> list[dict]:
    """The model's answer to phase steps of the incoming clock in turn (steps: judged_steps'
    (start, dphi, end)): the oscillator's own phase against the clock's time base before the
    first step, once a cycle of f_ref, each step measured from its start to its end as the
    runs are (step_figures up to that end). The two-state model (A6) with the lock ranges
    and lag fitted to the block deck's frequency step carries each return through the
    clock's phase ramps; its small-signal form (A7) is the locked noise's transfer
    (osc_transfer): one model for the fit, the judged steps and the added jitter."""
    dw = 2 * math.pi * (f_on - f_ref)
    tt, osc, _ = adler.two_state_phase_steps(dw, lk["wl"], lk["wi"], lk["tau_s"], steps, t_ramp)
    t = np.arange(0.0, steps[-1][2] + 0.5 / f_ref, 1.0 / f_ref)
    y = np.interp(t, tt, osc)
    return [step_figures(t, y, ta, WINDOW, t_end=te) for (ta, _, te) in steps]


def predicted_phase_step(f_on: float, f_ref: float, dphi: float, t_ramp: float, lk: dict,
                         t_end: float = T_STEP + T_AFTER) -> dict:
    """The model's answer to one phase step of the incoming clock (dphi rad within t_ramp
    from T_STEP) up to t_end: predicted_phase_steps of that one step."""
    return predicted_phase_steps(f_on, f_ref, [(T_STEP, dphi, t_end)], t_ramp, lk)[0]


def osc_transfer(f, ld: dict) -> np.ndarray:
    """|s G(s)|^2 from the free-running to the locked noise of the oscillator's own devices
    (P2) with G of the two-state model linearised at the locked dynamics' detuning (A7): the
    transfer of the return that the compare bench judges (predicted_phase_steps) and of the
    fit's frequency step. The injection DAC's noise, a detuning, goes through the same G
    (lock_range_noise)."""
    return phasenoise.two_state_transfer(f, ld["q"], ld["k"], ld["tau_s"])


def plot(path: Path, f, pn: dict, xfer, f_corner: float, title: str, lr=None) -> None:
    """Phase noise by source, free-running and locked (the free-running noise times xfer,
    the locked dynamics' transfer (P2) on f, and lr, the injection DAC's noise through the
    lock range (P4), on the locked side)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 4.2), sharey=True)
    for a, (name, filt) in zip(ax, (("free-running", None), ("injection-locked", xfer))):
        items = sorted(pn["groups"].items(), key=lambda kv: -kv[1][0])
        for label, s in items:
            if not np.any(s > 0):
                continue
            s2 = s if filt is None else s * filt
            a.semilogx(f, 10 * np.log10(s2 / 2), lw=1, label=label)
        tot = pn["total"] if filt is None else pn["total"] * filt
        if filt is not None and lr is not None:
            a.semilogx(f, 10 * np.log10(lr / 2), lw=1, ls="--", label=LOCK_RANGE_GROUP)
            tot = tot + lr
        a.semilogx(f, 10 * np.log10(tot / 2), "k", lw=2, label="total")
        a.set_title(name + ("" if filt is None else f" (corner {f_corner / 1e6:.0f} MHz)"), fontsize=9)
        a.set_xlabel("offset (Hz)")
        a.grid(True, which="both", alpha=0.3)
    ax[0].set_ylabel("L(f), dBc/Hz (estimate from device noise)")
    ax[0].set_ylim(-220, -60)
    ax[1].legend(fontsize=6, loc="upper right", ncol=2)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=72)


def transfer_plot(folders, png: str, run_name: str | None = None) -> int:
    """The locked transfer (P2) of finished runs, with no simulation: from each folder's
    model_summary.json, the model's transfer (Adler's pole with the quadrature part, A5)
    against Adler's single corner, at one bank step of detuning."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(6, 10, 200)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    try:
        for k, folder in enumerate(folders):
            s = json.loads((Path(folder) / "model_summary.json").read_text())
            ld = s["lock_dyn"]
            col = f"C{k}"
            x1 = osc_transfer(f, ld)
            x2 = phasenoise.parts_transfer(f, ld["q"], 0.0, 1.0 / ld["q"])
            ax.semilogx(f, 10 * np.log10(x1), col, lw=2,
                        label=f"{s['corner']}: the two-state model, corner "
                              f"{ld['f_corner_hz'] / 1e6:.0f} MHz; added jitter {s['added_jitter_ps']:.4g} ps")
            ax.semilogx(f, 10 * np.log10(x2), col, ls="--", lw=1,
                        label=f"{s['corner']}: Adler's single corner {ld['f_p_adler_hz'] / 1e6:.0f} MHz, "
                              f"{s['added_jitter_adler_ps']:.4g} ps")
    except (OSError, KeyError, ValueError, phasenoise.PhaseNoiseError) as exc:
        log(f"model: can't draw the locked transfer: {exc}")
        return 1
    ax.axvline(F2, color="grey", lw=0.8)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("locked / free-running phase noise (dB)")
    ax.set_ylim(-45, 3)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, loc="lower right")
    ax.set_title("iresclk locked transfer at one bank step of detuning (model, from block runs)\n"
                 + (f"{run_name}; " if run_name else "") + "benches/model_bench.py --transfer-plot",
                 fontsize=8)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=72)
    return 0


def plot_title(corner: str, source: str, run: str) -> str:
    return (f"iresclk phase noise by source, corner {corner}: model estimate from .noise at "
            f"{N_BIAS} bias points and the ISF of {N_KICK} kicks\nmodel, from block runs on the "
            f"{source} (benches/model_bench.py); {run}")


def replot(folder: Path, png: str | None, run_name: str | None = None) -> int:
    """The phase-noise plot of a finished run, with no simulation: the kick run's and the noise
    run's outputs and the summary in its folder (the band-search code's free-running run gives
    the kicks' schedule, as in the run). Refused when they do not give the summary's figures."""
    if png is None:
        log("model: --replot needs --plot")
        return 2
    try:
        s = json.loads((folder / "model_summary.json").read_text())
        code, ld = s["band_search_code"], s["lock_dyn"]
        fw = read(folder / f"free_{code:02d}" / "wave.txt", ("v(i_p)", "v(i_n)"))
        f_est = window_frequency(fw["time"], fw["v(i_p)"] - fw["v(i_n)"], f"block deck, code {code}")
        period = 1.0 / f_est
        kicks, _ = kick_schedule(period)
        w = read(folder / "main" / "wave.txt", MAIN_SAVES)
        w.update(kicks=kicks, t_clock=T_WARM + N_KICK * SEG * period + 10 * period)
        kick = analyse_kicks(w)
        nz = read_noise_run(folder / "noise", N_BIAS)
    except (OSError, KeyError, ValueError, measure.MeasureError, isf.ISFError,
            spice.SimulationError) as exc:
        log(f"model: can't replot {folder}: {exc}")
        return 1
    f_grid = np.logspace(math.log10(F1), math.log10(F2), 41)
    pn = phase_noise(kick, nz, f_grid)
    jit_free = phasenoise.jitter_s(f_grid, pn["total"], 7.0e9) * 1e12
    xfer = osc_transfer(f_grid, ld)
    lr = lock_range_noise(nz, f_grid, s["inj_k"], ld)
    jit = phasenoise.jitter_s(f_grid, pn["total"] * xfer + lr, 7.0e9) * 1e12
    if (abs(jit_free - s["jitter_free_ps"]) > 1e-6 * s["jitter_free_ps"]
            or abs(jit - s["added_jitter_ps"]) > 1e-6 * s["added_jitter_ps"]):
        log(f"model: {folder}: the outputs give {jit_free:.6g} / {jit:.6g} ps, the summary "
            f"{s['jitter_free_ps']:.6g} / {s['added_jitter_ps']:.6g} ps: not replotted")
        return 1
    source = spice.run_source(folder, s.get("source"))
    run = f"{run_name + ', ' if run_name else ''}run folder {folder.parent.name}/{folder.name}"
    plot(Path(png), f_grid, pn, xfer, ld["f_corner_hz"], plot_title(s["corner"], source, run), lr)
    log(f"model: replotted {folder}: free-running jitter {jit_free:.4g} ps, added {jit:.4g} ps, "
        f"as its summary")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--plot", default=None, help="write the phase-noise plot (PNG) here")
    ap.add_argument("--replot", default=None,
                    help="no simulation: the phase-noise plot of this finished run folder (--plot)")
    ap.add_argument("--run-name", default=None,
                    help="the run named in the plot's title (e.g. \"sign-off run of 2eda9bd\")")
    ap.add_argument("--write-params", action="store_true",
                    help="also write model/params/CORNER.toml (the committed parameter file)")
    ap.add_argument("--transfer-plot", nargs="+", default=None, metavar="FOLDER",
                    help="no simulation: the locked transfer of these finished run folders (--plot)")
    args = ap.parse_args(argv)
    if args.transfer_plot is not None:
        if args.plot is None:
            log("model: --transfer-plot needs --plot")
            return 2
        return transfer_plot(args.transfer_plot, args.plot, args.run_name)
    if args.replot is not None:
        return replot(Path(args.replot), args.plot, args.run_name)
    c = spice.corner()
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"build/model_{c['name']}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run = limited_run
    try:
        mi = model_inputs(workdir, with_kicks=True)
        lk, code, step, a_code = mi["lk"], mi["code"], mi["step"], mi["amp"]["code"]
        if lk is None:
            # no lock to the incoming clock at all: no added jitter can be measured
            (workdir / "model_summary.json").write_text(json.dumps(dict(
                corner=c["name"], amp_code=a_code, band_search_code=code, step_hz=step,
                added_jitter_ps=None, no_lock=mi["lk_error"],
                source="model from schematic block simulations"), indent=1))
            log(f"model: FAILED: the oscillator does not lock to the incoming clock "
                f"({mi['lk_error']}): no added jitter to measure")
            return 1
        kick = mi["kick"]
        log(f"model: ISF rms {isf.rms(kick['coef']):.4g} rad/C, fit residual "
            f"{kick['rms_residual']:.3g}; I leads Q by {kick['iq_deg']:.2f} deg free-running")
        nz = noise_run(workdir, code, a_code, kick["bias_points"], 7.0e9)
    except (spice.SimulationError, measure.MeasureError, isf.ISFError, adler.AdlerError,
            bank.BankError, bank_bench.BenchError, amp_loop.AmpLoopError) as exc:
        log(f"model: FAILED: {exc}")
        return 1
    f_grid = np.logspace(math.log10(F1), math.log10(F2), 41)
    pn = phase_noise(kick, nz, f_grid)
    params = build_params(c, mi["free"], mi["law"], code, a_code, kick, lk)
    hdr = [f"model/params/{c['name']}.toml: parameters of the phase-domain model at corner {c['name']}.",
           "Generated by benches/model_bench.py at that corner (written to the run folder's",
           "params/ in every run, and here with --write-params), from the",
           f"{spice.netlist_source(spice.netlist_path(workdir))}; do not edit by hand."
           ] + param_note(a_code, mi["free"][24]["amp_step_code"])
    save_params(params, c["name"], hdr, folder=workdir / "params")
    if args.write_params:
        save_params(params, c["name"], hdr)
    jit_free = phasenoise.jitter_s(f_grid, pn["total"], 7.0e9)
    # the amplitude code the model's own amplitude plant would settle to (benches/amp_loop.py),
    # for the record against the code in use (the lean deck's)
    ap = params["amplitude"]
    settled = amp_loop.settled_amp_code(
        lambda k: amplitude.target(k, ap["codes"], ap["amp_v"]) > ap["trip_v"]).code
    summary = dict(corner=c["name"], amp_code=a_code, amp_walk=mi["amp"]["walk"],
                   amp_step_cost=dict(runs=mi["amp"]["runs"], sim_ns=mi["amp"]["sim_ns"],
                                      core_s=mi["amp"]["core_s"]),
                   band_search_code=code, step_hz=step, f_on_hz=mi["f_on"],
                   fit_step_hz=mi["fit_step_hz"], fit_run_taus=lk["run_taus"],
                   lock_range_hz=lk["lock_range_hz"],
                   psi0_rad=lk["psi0"], locked_shift_deg=math.degrees(lk["shift_rad"]),
                   locked_settle_ns=lk["t_settle_s"] * 1e9,
                   adler_settle_ns=lk["settle_adler_s"] * 1e9,
                   model_settle_ns=lk["settle_model_s"] * 1e9, quad_part_frac=lk["quad_frac"],
                   quad_part_tau_ns=lk["quad_tau_s"] * 1e9, quad_part_rms=lk["quad_rms"],
                   two_state=dict(wi_over_wl=lk["wi"] / lk["wl"], tau_s_ns=lk["tau_s"] * 1e9,
                                  rms=lk["two_state_rms"], slowest_ns=lk["t_slow_s"] * 1e9,
                                  on_bound=lk["two_state_on_bound"]),
                   adler_rms=lk["adler_rms"],
                   adler_pole_fit_ns=1e9 / lk["q_fit"],
                   locked_amp_relax_ns=(None if lk["amp_relax_tau_s"] is None
                                        else lk["amp_relax_tau_s"] * 1e9),
                   iq_relax_ns=(None if lk["iq_relax_tau_s"] is None
                                else lk["iq_relax_tau_s"] * 1e9),
                   iq_change_deg=lk["iq_change_deg"],
                   envelope_tau_ns=mi["free"][24]["tau_s"] * 1e9, locked_amp_v=lk["amp"],
                   quadrature_locked_deg=[lk["q_before_deg"], lk["q_after_deg"]],
                   isf_rms=isf.rms(kick["coef"]), isf_coef=list(kick["coef"]), amp_v=kick["amp"],
                   iq_deg_free=kick["iq_deg"], jitter_free_ps=jit_free * 1e12,
                   settled_amp_code_model=settled,
                   source="model from schematic block simulations")
    try:
        ld = locked_dynamics(lk, step)
    except adler.AdlerError as exc:
        summary["added_jitter_ps"] = None
        (workdir / "model_summary.json").write_text(json.dumps(summary, indent=1))
        log(f"model: FAILED: {exc}: no added jitter to measure")
        return 1
    xfer = osc_transfer(f_grid, ld)
    try:
        k_inj = inj_slope(params["injection"]["i1_a"], params["injection"]["codes"])
        lr = lock_range_noise(nz, f_grid, k_inj, ld)
    except (measure.MeasureError, phasenoise.PhaseNoiseError) as exc:
        summary["added_jitter_ps"] = None
        (workdir / "model_summary.json").write_text(json.dumps(summary, indent=1))
        log(f"model: FAILED: the injection DAC's noise: {exc}: no added jitter to measure")
        return 1
    locked_total = pn["total"] * xfer + lr
    jit = phasenoise.jitter_s(f_grid, locked_total, 7.0e9)
    # Adler's single pole at the same stiffness for every path, for the record
    g_adler = phasenoise.parts_gain(f_grid, ld["q"], 0.0, 1.0 / ld["q"])
    jit_adler = phasenoise.jitter_s(f_grid, phasenoise.locked(pn["total"], f_grid, ld["f_p_adler_hz"])
                                    + phasenoise.lock_range_psd(f_grid, lr_rel(nz, f_grid), k_inj,
                                                                2 * math.pi * ld["detune_hz"],
                                                                gain=g_adler), 7.0e9)
    parts = {k: v * xfer for k, v in pn["groups"].items()}
    parts[LOCK_RANGE_GROUP] = lr
    by_group = shares(f_grid, parts, 7.0e9)
    unc_ps = phasenoise.jitter_s(f_grid, (pn["total"] - pn["correlated"] + pn["uncorrelated"]) * xfer
                                 + lr, 7.0e9) * 1e12
    summary.update(lock_dyn=ld, f_p_hz=ld["f_corner_hz"], added_jitter_ps=jit * 1e12,
                   added_jitter_adler_ps=jit_adler * 1e12, jitter_by_group=by_group,
                   added_jitter_tail_uncorrelated_ps=unc_ps,
                   inj_tail_a=nz["tail"]["i_dc"], inj_k=k_inj,
                   l_free_1mhz_dbc=float(10 * np.log10(np.interp(1e6, f_grid, pn["total"]) / 2)))
    (workdir / "model_summary.json").write_text(json.dumps(summary, indent=1))
    log(json.dumps(summary))
    if args.plot:
        plot(Path(args.plot), f_grid, pn, xfer, ld["f_corner_hz"], plot_title(
            c["name"], spice.netlist_source(spice.netlist_path(workdir)),
            f"{args.run_name + ', ' if args.run_name else ''}run folder {workdir.name}"), lr)
    print(f"# corner {c['name']}: amplitude code {a_code} (the amplitude loop's, lean deck: "
          f"{mi['amp']['runs']} runs, {mi['amp']['core_s'] / 60:.2f} core-minutes), band "
          f"search's bracket code {code} (the upper; the search ends on it or the next, the "
          f"nearer), lock range {lk['lock_range_hz'] / 1e6:.1f} MHz (fitted to a step of "
          f"{mi['fit_step_hz'] / 1e6:+.2f} MHz, {lk['run_taus']:.1f} of its longest time constant "
          f"after it), step {step / 1e6:.2f} MHz")
    print(f"# locked dynamics at one step of detuning (the two-state model, A7, the one of the "
          f"compare bench's judged steps): static stiffness q / 2 pi {ld['q'] / 2e6 / math.pi:.1f} MHz, "
          f"instantaneous k / 2 pi {ld['k'] / 2e6 / math.pi:.1f} MHz, lag {ld['tau_s'] * 1e9:.3f} ns, "
          f"poles " + " / ".join(f"{p / 1e6:.1f}" for p in ld["poles_hz"]) + " MHz, corner "
          f"{ld['f_corner_hz'] / 1e6:.1f} MHz (Adler's single pole {ld['f_p_adler_hz'] / 1e6:.1f} MHz: "
          f"added jitter {jit_adler * 1e12:.4g} ps); free-running jitter (10 kHz-100 MHz) "
          f"{jit_free * 1e12:.3f} ps; estimate from device noise (model)")
    for name, g in sorted(by_group.items(), key=lambda kv: -kv[1]["share_pct"]):
        print(f"# share of the added jitter: {name}: {g['ps']:.4g} ps alone, {g['share_pct']:.3g} % "
              f"of its variance")
    print(f"# the tail DAC and bias with their I and Q parts added as uncorrelated (as before): "
          f"added jitter {unc_ps:.4g} ps")
    print(f"added_jitter_ps = {jit * 1e12:.4g}")
    return 0


def locked_dynamics(lk: dict, detune_hz: float) -> dict:
    """The locked dynamics at a residual detuning of detune_hz (one bank step: the lock rows'
    presets, twice the largest that band search leaves): the two-state model
    (A6) with the fitted lock range w_L, instantaneous lock range w_i and lag tau_s,
    linearised there (A7): its static and instantaneous stiffnesses q and k, its poles (Hz),
    its locking corner (where |s G|^2 reaches a half), and Adler's own f_p = q / (2 pi).
    AdlerError when the detuning reaches half the lock range (no lock)."""
    dw = 2 * math.pi * detune_hz
    if dw >= lk["wl"]:
        raise adler.AdlerError(f"one bank step ({detune_hz / 1e6:.2f} MHz) is outside half the lock "
                               f"range ({lk['lock_range_hz'] / 2e6:.2f} MHz): the oscillator would "
                               f"not lock after band search")
    r = adler.two_state_rates(dw, lk["wl"], lk["wi"], lk["tau_s"])
    q, k, tau_s = r["q"], r["k"], lk["tau_s"]
    fc = phasenoise.transfer_corner_hz(lambda f: phasenoise.two_state_transfer(f, q, k, tau_s),
                                       1e-3 * q / (2 * math.pi), 1e3 * max(k, 1 / tau_s) / (2 * math.pi))
    return dict(detune_hz=detune_hz, q=q, k=k, tau_s=tau_s, wl=lk["wl"], wi=lk["wi"],
                poles_hz=[abs(p) / (2 * math.pi) for p in r["poles"]],
                f_corner_hz=fc, f_p_adler_hz=q / (2 * math.pi))


if __name__ == "__main__":
    sys.exit(main())
