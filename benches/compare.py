"""Compare bench of iresclk (signoff bench `compare`): the model against the whole transistor deck.

Prints (iresclk specification, section Checks, row model_agreement):
  step_error_pct = x   the largest relative difference, in percent, between the model and the
                       whole transistor deck of (a) each step's settled phase shift, (b) each
                       step's time to settle within 10 % of it, (c) the ratio of the two steps'
                       settling times, on the loop's response to two phase steps of the
                       incoming clock that differ in size (30 then 150 degrees) while locked,
                       and (d) the frequency change of one bank step at mid-band
The model is fitted to one stimulus and judged on others. Its locked dynamics (Adler's lock
range and psi0, the two-state model's instantaneous lock range and lag) come from the block deck's step of the incoming clock's
frequency toward the oscillator (benches/model_bench.py, FIT_STEP, fit_step_hz). The row judges
its answer to two PHASE steps of the incoming clock, JUDGE_PHASES_DEG (30 then 150 degrees,
each within one period of 7.0 GHz: the clock's source, through its 50 ohm, runs at 1 + deg / 360
times 7.0 GHz for that period), in one run of the whole deck, the first at 20 ns
(JUDGE_T_FIRST, once the lock from time 0 has settled), the second 20 ns after the first, the
run's end 22 ns after the second (JUDGE_AFTER); each must settle by its extrapolated residual
before the next starts, and the lock before each must have settled.
Why this stimulus tests the model: a phase step is not the fit's input (no sign change or
scaling of the fit's frequency step gives it), and two of different size test more than one
pole. Adler's equation returns from a phase error x as the sine, not x: from 30 degrees it is
nearly linear; from 150 degrees the sine's restoring force at the start, sin(150 deg) = 0.5,
is a fifth of the linear one's 2.62 (150 degrees in radians). At zero detuning the time to 10 % is ln(tan(x / 2) / tan(x / 20)) / w_L: 2.33 / w_L
from 30 degrees and 3.34 / w_L from 150, a ratio of 1.44 where any single pole (a linear
return) gives 1.00 (figure (c)); a lock off the centre moves both. So (c) tests the curvature
of the model's sine against the deck's, which the fitted lock range does not set, and (b)
tests the lock range itself far from the fit's small shift. The steps run at the nearer to
the clock of band search's code c and c + 1 (judged_code), where the lock sits near the centre
of its range at every corner; they advance the clock's phase when the oscillator runs above
the clock there, and retard it when below, away from
the unstable point nearest the lock (model_bench.phase_step_sign), so that the 150 degree step
stays inside the lock's basin at any detuning inside the lock range (the weaker lock of the
planted fault fault_circuit_model_row included, which must print a failing figure). (a), the
oscillator's own settled phase change against the clock's time base before the first step,
is the step itself plus any change of the locked phase: it checks that the deck settles
back to its lock after each step.
What it runs, at the corner of $SIGNOFF_HEADER (after the amplitude code and the model's
free-running runs, the model's lock-step runs and the whole deck's runs go side by side, at
most MAX_RUNS ngspice processes at once, one thread each):
  1. the model's inputs, from the model bench's own block runs on the oscillator deck of
     benches/model_decks.py (benches/model_bench.py, model_codes then model_lock; no ISF and no
     noise, which the steps do not need): the amplitude code in use (the code the amplitude
     loop settles to, on the lean deck of benches/bank.py, as the lock bench finds it), the
     bank law and the step between the codes of band search's bracket (c, the highest code
     still above 7.0 GHz, and c + 1; the search ends on the nearer) (free-running, injection gated, the clock running); then
     at the judged code (the nearer of the two to the clock) the frequency with injection on,
     and the model fitted to the block deck's own frequency step there;
  2. the whole deck of benches/loop.py (every analog block as transistors) at that amplitude
     code, free-running with injection gated at c and c + 1 and the incoming clock running at
     7.0 GHz from time 0, as the chip runs band search (upstream's clock runs before and
     through calibration: the gated pair's feed-through is part of what is measured; the
     clock to its 5th harmonic, as the bank bench's free-running runs feed it), with
     the blocks that act on neither the tanks nor the codes left out as the lock bench's own
     free-running runs do (loop.NOT_ON_TANKS), run and measured as the block deck's
     free-running runs at c and c + 1 are (4.5 ns, the hold nodes started near their level,
     the last 2 ns): its bank step at mid-band, f(c) - f(c + 1);
  3. the whole deck with every block at the judged code, injection enabled from the operating point
     (the codes held by kit tie cells: in the logic's INJ state nothing changes them), the
     hold nodes started near their level, the incoming clock from time 0 at 7.0 GHz (its
     injection starts the oscillator in lock), then at 20 ns the first phase step and 20 ns
     later the second (a PWL of 25 ps edges behind 50 ohm, benches/model_decks.py), 62 ns in
     all; the I tank's phase, once a cycle, against the clock's time base before the first
     step gives each step's settled shift and its time to settle within 10 % of it, each
     measured up to the next step's start (benches/model_bench.py, osc_phase_unstepped,
     step_figures);
  4. the model's answer to the same steps (benches/model_bench.py, predicted_phase_steps):
     the two-state model (model/adler.py, A6, through the clock's phase ramps) with the lock
     range, instantaneous lock range and lag fitted to the block deck's frequency step and
     the model's own free-running frequency with injection on, measured on the model's
     trajectory as the deck's run is measured. The model bench's added jitter takes the same
     model's G(s) (A7), linearised at one bank step of detuning: one transfer for both rows
     (model_bench.osc_transfer).
The row's figure is the worst of (a), (b), (c) and (d) (step_errors, worst_error).
Exits non-zero when a simulation fails or a figure can't be measured (a phase that has not
settled by the end of its step's run fails, never a bound). Summary in compare_summary.json.
"""
from __future__ import annotations

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import loop  # noqa: E402
import measure  # noqa: E402
import model_decks as md  # noqa: E402
import spice  # noqa: E402
import model_bench as mb  # noqa: E402
from model import adler, bank  # noqa: E402

T_FREE = mb.T_FREE       # whole-deck free-running runs, measured as the block deck's are
T_STEP = mb.T_STEP       # the clock's step, after the injection has locked the oscillator
START_KICK = mb.START_KICK
SAVES = ["v(i_p)", "v(i_n)", "v(ref_p)", "v(ref_n)"]
MAX_RUNS = mb.MAX_RUNS   # ngspice processes at once (one thread each; model_bench.max_runs)
_spice_run = mb._spice_run
limited_run = mb.limited_run


def judged_clock(steps, f_ref: float = loop.F_REF) -> list[tuple[float, float]]:
    """The judged stimulus as the clock's frequency segments: f_ref from 0, then at each
    step's start (steps: model_bench.judged_steps' (start, dphi, end)) for JUDGE_RAMP the
    frequency that moves its phase by dphi, then f_ref again (model_decks.clock_edges keeps
    the phase continuous through each change)."""
    seg = [(0.0, f_ref)]
    for ta, dphi, _ in steps:
        seg += [(ta, f_ref + dphi / (2 * math.pi) / mb.JUDGE_RAMP), (ta + mb.JUDGE_RAMP, f_ref)]
    return seg


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def forced(code: int, amp_code: int, inj_en: int) -> dict:
    vals = {"bias_en": 1, "inj_en": inj_en, "qmon_en": 0, "qmon_swap": 0}
    for prefix, value, width in (("b", code, 5), ("a", amp_code, 6), ("g", mb.INJ_CODE, 6),
                                 ("m", 0, 6)):
        vals.update({f"{prefix}{i}": (value >> i) & 1 for i in range(width)})
    return vals


def with_clock(deck: str, segments, t_on: float, t_stop: float) -> str:
    """The loop deck with its incoming clock sources replaced by the PWL of model_decks
    (the same levels, edges and 50 ohm) of the frequency segments."""
    pp, pn, _ = md.clock_pwl(segments, t_on, t_stop)
    out, n = [], 0
    for ln in deck.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() in ("vref_p", "vref_n"):
            side = tok[0][-1].lower()
            if tok[1].lower() != f"src_{side}":
                raise spice.SimulationError(f"loop deck: {tok[0]} is not on src_{side}")
            out.append(f"{tok[0]} src_{side} 0 pwl({pp if side == 'p' else pn})")
            n += 1
        else:
            out.append(ln)
    if n != 2:
        raise spice.SimulationError(f"loop deck: {n} incoming clock sources found, not 2")
    return "\n".join(out) + "\n"


def deck_free(workdir: Path, code: int, amp_code: int, amp_guess: float) -> float:
    """The whole deck's free-running frequency at a bank code, injection gated, the clock at
    its common mode; both peak detectors' hold nodes start where peak_det's law puts them at
    amp_guess (the block deck's amplitude at that code), as in the block deck's runs; the
    incoming clock runs at 7.0 GHz from time 0, as in band search (model_decks.sine_clock_lines,
    as the block deck's free-running runs)."""
    run_dir = workdir / f"deck_free_{code:02d}"
    saves = ["v(i_p)", "v(i_n)"]
    pk0 = mb.pk_start(amp_guess)
    extra = START_KICK + f"\n.ic v(xana.pk)={pk0:.6f} v(xana.pkq)={pk0:.6f}"
    loop.run_deck(lambda solver: loop.deck(
        run_dir, vvp=None, cosim_lines="", t_stop=T_FREE, forced_codes=forced(code, amp_code, 0),
        saves=saves, solver=solver, omit=loop.NOT_ON_TANKS, extra=extra,
        clock="\n".join(md.sine_clock_lines())), run_dir, "free")
    w = measure.read_wrdata(run_dir / "wave.txt", saves)
    t, v = w["time"], w["v(i_p)"] - w["v(i_n)"]
    if mb.amplitude_of(t, v, T_FREE - 1e-9, T_FREE) < 0.1:
        raise spice.SimulationError(f"whole deck, code {code}: the oscillator did not start")
    return mb.window_frequency(t, v, f"whole deck, code {code}")


def deck_step(workdir: Path, code: int, amp_code: int, steps, amp_guess: float) -> list[dict]:
    """The whole deck's answer to the judged phase steps in turn (judged_clock of steps), the
    peak detectors' hold nodes started where peak_det's law puts them at amp_guess (as in
    deck_free): the I tank's phase against the clock's time base before the first step, each
    step's settled shift and settling time, measured from its start to its end (the next
    step's start)."""
    run_dir = workdir / "deck_step"
    t_stop = steps[-1][2]
    seg = judged_clock(steps)
    pk0 = mb.pk_start(amp_guess)
    extra = f".ic v(xana.pk)={pk0:.6f} v(xana.pkq)={pk0:.6f}"
    loop.run_deck(lambda solver: with_clock(loop.deck(
        run_dir, vvp=None, cosim_lines="", t_stop=t_stop, forced_codes=forced(code, amp_code, 1),
        saves=SAVES, solver=solver, extra=extra), seg, 0.0, t_stop), run_dir, "step")
    w = measure.read_wrdata(run_dir / "wave.txt", SAVES)
    t, vi = w["time"], w["v(i_p)"] - w["v(i_n)"]
    if mb.amplitude_of(t, vi, steps[0][0] - 2e-9, steps[0][0]) < 0.1:
        raise measure.MeasureError("whole deck: the oscillator did not start from the injected clock")
    ti, phase = mb.osc_phase_unstepped(t, vi, loop.F_REF)
    out = []
    for k, (ta, _, te) in enumerate(steps):
        try:
            out.append(mb.step_figures(ti, phase, ta, mb.WINDOW, t_end=te, pre_check=True))
        except measure.MeasureError as exc:
            raise measure.MeasureError(f"whole deck, phase step {k + 1}: {exc}") from exc
    return out


def step_errors(model: list[dict], deck: list[dict], step_model: float, step_deck: float) -> dict:
    """The row's relative errors (percent, by name): (a) each step's settled shift, (b) each
    step's settling time, (c) the ratio of the last step's settling time to the first's, (d)
    the bank step at mid-band. model and deck: one step_figures dict a step, in turn."""
    if len(model) != len(deck) or len(deck) < 2:
        raise measure.MeasureError("two or more steps, as many for the model as for the deck")
    errs = {}
    for k, (m, d) in enumerate(zip(model, deck), start=1):
        errs[f"shift_{k}"] = rel_pct(m["shift_rad"], d["shift_rad"])
        errs[f"settle_{k}"] = rel_pct(m["t_settle_s"], d["t_settle_s"])
    if not (model[0]["t_settle_s"] > 0 and deck[0]["t_settle_s"] > 0):
        raise measure.MeasureError("a first step that settles at once has no ratio")
    errs["settle_ratio"] = rel_pct(model[-1]["t_settle_s"] / model[0]["t_settle_s"],
                                   deck[-1]["t_settle_s"] / deck[0]["t_settle_s"])
    errs["bank_step"] = rel_pct(step_model, step_deck)
    return errs


def rel_pct(model: float, deck: float) -> float:
    if deck == 0 or not (math.isfinite(model) and math.isfinite(deck)):
        raise measure.MeasureError("a figure of the deck is zero or not finite")
    return 100.0 * abs(model - deck) / abs(deck)


def worst_error(errs: dict) -> tuple[str, float]:
    """The largest of the relative errors (percent, by name) and its name."""
    if not errs or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in errs.values()):
        raise measure.MeasureError(f"errors {errs!r}: need one or more finite figures")
    name = max(errs, key=lambda k: errs[k])
    return name, float(errs[name])


def judged_code(code: int, f_code: float, f_next: float, f_ref: float = loop.F_REF) -> int:
    """The code the judged steps run at: of band search's code c and c + 1 (free-running at
    f_code and f_next, injection gated), the one nearer to the clock (c on a tie). Near the
    clock the locked loop sits near the centre of its lock range at every corner, so that both
    steps' returns settle within their runs for the whole deck and for a deck with a weaker
    injection alike (the planted fault fault_circuit_model_row leaves about half of it, and at
    slow, from code c a whole step above the clock, its return had not settled in 20 ns)."""
    if not (math.isfinite(f_code) and math.isfinite(f_next) and f_code > f_next > 0):
        raise measure.MeasureError(f"codes {code} and {code + 1} at {f_code!r} and {f_next!r} Hz: "
                                   "not two falling frequencies")
    return code if abs(f_code - f_ref) <= abs(f_next - f_ref) else code + 1


def main() -> int:
    c = spice.corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or f"build/compare_{c['name']}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run = limited_run
    try:
        # 1. the model's codes (the amplitude code in use, the bank law, the band-search code)
        mi = mb.model_codes(workdir, amp_step=False)
        code, a_code, step_model = mi["code"], mi["amp"]["code"], mi["step"]
        # the code the judged steps run at: the nearer to the clock of c and c + 1 (judged_code)
        jc = judged_code(code, mi["free"][code]["f"], mi["free"][code + 1]["f"])
        log(f"compare: the judged steps at code {jc} (c = {code}: {mi['free'][code]['f'] / 1e9:.5f} "
            f"GHz, c + 1: {mi['free'][code + 1]['f'] / 1e9:.5f} GHz, the nearer to the clock)")
        # the judged steps' direction: away from the unstable point nearest the lock, by the
        # side of the clock that the oscillator runs on at that code
        sign = mb.phase_step_sign(mi["free"][jc]["f"], loop.F_REF)
        steps = mb.judged_steps(mb.JUDGE_T_FIRST, sign)
        with ThreadPoolExecutor(4) as pool:
            # 3. the whole deck's answer to the judged stimulus (not the fit's), the longest run
            step_job = pool.submit(deck_step, workdir, jc, a_code, steps, mi["free"][jc]["amp"])
            # 1. (cont.) the model's lock-step run and its fit at the same code, beside 2. and 3.
            lock_job = pool.submit(mb.model_lock, workdir, dict(mi, code=jc), False)
            # 2. the whole deck's bank step at mid-band
            free_jobs = {k: pool.submit(deck_free, workdir, k, a_code, mi["free"][k]["amp"])
                         for k in (code, code + 1)}
            fd = {k: job.result() for k, job in free_jobs.items()}
            for k, f in fd.items():
                log(f"compare: whole deck, code {k}: {f / 1e9:.5f} GHz gated, the clock running")
            step_deck = fd[code] - fd[code + 1]
            mi = lock_job.result()
            figs = step_job.result()
        if mi["lk"] is None:
            raise measure.MeasureError(f"the block deck does not lock: {mi['lk_error']}")
        lk, f_on = mi["lk"], mi["f_on"]
        # 4. the model's answer: Adler's equation with the lock range fitted to the block
        # deck's frequency step, its own f_on, measured as the deck's run is
        ms = mb.predicted_phase_steps(f_on, loop.F_REF, steps, mb.JUDGE_RAMP, lk)
        errs = step_errors(ms, figs, step_model, step_deck)
        worst_name, worst = worst_error(errs)
    except (spice.SimulationError, measure.MeasureError, adler.AdlerError, bank.BankError,
            mb.bank_bench.BenchError, mb.amp_loop.AmpLoopError) as exc:
        log(f"compare: FAILED: {exc}")
        return 1
    finally:
        spice.run = _spice_run
    half = lk["lock_range_hz"] / 2
    degs = [math.degrees(d) for _, d, _ in steps]
    summary = dict(corner=c["name"], amp_code=a_code, amp_walk=mi["amp"]["walk"],
                   amp_step_cost=dict(runs=mi["amp"]["runs"], sim_ns=mi["amp"]["sim_ns"],
                                      core_s=mi["amp"]["core_s"]),
                   code=code, judged_code=jc, step_deck_hz=step_deck, step_model_hz=step_model,
                   f_deck_hz={str(k): v for k, v in fd.items()},
                   f_model_hz={str(k): mi["free"][k]["f"] for k in (code, code + 1)},
                   fit_step_hz=mi["fit_step_hz"], fit_run_taus=lk["run_taus"],
                   judged_phase_steps_deg=degs,
                   judged_steps_ns=[[ta * 1e9, te * 1e9] for ta, _, te in steps],
                   judged_detuning_of_half_lock=(f_on - loop.F_REF) / half,
                   fit_detuning_of_half_lock=[(f_on - loop.F_REF) / half,
                                              (f_on - loop.F_REF - mi["fit_step_hz"]) / half],
                   shift_fit_deg=math.degrees(lk["shift_rad"]),
                   shift_deck_deg=[math.degrees(f["shift_rad"]) for f in figs],
                   shift_model_deg=[math.degrees(m["shift_rad"]) for m in ms],
                   settle_deck_ns=[f["t_settle_s"] * 1e9 for f in figs],
                   settle_model_ns=[m["t_settle_s"] * 1e9 for m in ms],
                   settle_ratio_deck=figs[-1]["t_settle_s"] / figs[0]["t_settle_s"],
                   settle_ratio_model=ms[-1]["t_settle_s"] / ms[0]["t_settle_s"],
                   ripple_deck_deg=[math.degrees(f["ripple_rad"]) for f in figs],
                   residual_deck_deg=[math.degrees(f["residual_rad"]) for f in figs],
                   lock_range_model_hz=lk["lock_range_hz"], f_on_model_hz=f_on,
                   two_state=dict(wi_over_wl=lk["wi"] / lk["wl"], tau_s_ns=lk["tau_s"] * 1e9,
                                  rms=lk["two_state_rms"], slowest_ns=lk["t_slow_s"] * 1e9,
                                  on_bound=lk["two_state_on_bound"]),
                   errors_pct=errs, worst=worst_name,
                   source="model against the schematic's whole transistor deck")
    (workdir / "compare_summary.json").write_text(json.dumps(summary, indent=1))
    log(json.dumps(summary))
    print(f"# corner {c['name']}: amplitude code {a_code} (the amplitude loop's), band-search "
          f"code {code}; the model fitted to the block deck's step of {mi['fit_step_hz'] / 1e6:+.2f} "
          f"MHz, judged on phase steps of the clock at 7.0 GHz of "
          + " then ".join(f"{d:+g}" for d in degs)
          + f" degrees (the model's residual detuning {summary['judged_detuning_of_half_lock']:+.3f} "
          f"of half its lock range, {lk['lock_range_hz'] / 2e6:.2f} MHz)")
    for k, (d, f, m) in enumerate(zip(degs, figs, ms), start=1):
        print(f"# step {k} ({d:+g} deg): shift deck {math.degrees(f['shift_rad']):.2f} / model "
              f"{math.degrees(m['shift_rad']):.2f} deg, settling deck {f['t_settle_s'] * 1e9:.3f} / "
              f"model {m['t_settle_s'] * 1e9:.3f} ns; errors (a) {errs[f'shift_{k}']:.2f} (b) "
              f"{errs[f'settle_{k}']:.2f} %")
    print(f"# (c) settling ratio deck {summary['settle_ratio_deck']:.4f} / model "
          f"{summary['settle_ratio_model']:.4f}: {errs['settle_ratio']:.2f} %; (d) bank step deck "
          f"{step_deck / 1e6:.2f} / model {step_model / 1e6:.2f} MHz: {errs['bank_step']:.2f} %; "
          f"worst {worst_name}")
    print(f"step_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
