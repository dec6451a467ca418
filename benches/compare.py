"""Compare bench of iresclk (signoff bench `compare`): the model against the whole transistor deck.

Prints (iresclk specification, section Checks, row model_agreement):
  step_error_pct = x   the largest relative difference, in percent, between the model and the
                       whole transistor deck of (a) the settled phase shift and (b) the time to
                       settle within 10 % of it, when the incoming clock steps by half a bank
                       step while locked, and (c) the frequency change of one bank step at
                       mid-band
The model is fitted to one stimulus and judged on another: its locked dynamics (Adler's lock
range and psi0, the slow part) come from the block deck's step of the incoming clock DOWN by
half a bank step (benches/model_bench.py, FIT_STEP), and the row judges its answer to a step UP
by half a bank step (JUDGE_STEP), which the model never saw.
What it runs, at the corner of $SIGNOFF_HEADER (after the amplitude code and the model's
free-running runs, the model's lock-step runs, the whole deck's two free-running runs and then
its step run go side by side, one ngspice process each, at most four at once):
  1. the model's inputs, from the model bench's own block runs on the oscillator deck of
     benches/model_decks.py (benches/model_bench.py, model_codes then model_lock; no ISF and no
     noise, which the step does not need): the amplitude code in use (the code the amplitude
     loop settles to, on the lean deck of benches/bank.py, as the lock bench finds it), the
     bank law and the step between the code that band search picks (c, the highest code
     still above 7.0 GHz) and c + 1, the frequency with injection on, and Adler's equation
     with its slow part
     fitted to the block deck's own step down by half a bank step;
  2. the whole deck of benches/loop.py (every analog block as transistors) at that amplitude
     code, free-running with injection gated at c and c + 1, the incoming clock held at its
     common mode (the gated pair's feed-through of a running clock pulls the oscillator by
     several MHz), with the blocks that act on neither the tanks nor the codes left out as
     the lock bench's own free-running runs do (loop.NOT_ON_TANKS), run and measured as the
     block deck's free-running runs are (4.5 ns, the hold nodes started near their level, the
     last 2 ns): its bank step at mid-band, f(c) - f(c + 1);
  3. the whole deck with every block at code c, injection enabled from the operating point
     (the codes held by kit tie cells: in the logic's INJ state nothing changes them), the
     incoming clock from time 0 at 7.0 GHz (its injection starts the oscillator in lock), then
     at T_STEP a phase-continuous step UP by half the deck's bank step (a PWL of 25 ps edges
     behind 50 ohm, benches/model_decks.py); the I tank's phase against the clock, once a
     cycle, gives the settled shift and the time to settle within 10 % of it
     (benches/model_bench.py, step_figures);
  4. the model's answer to the same step (benches/model_bench.py, predicted_step): Adler's
     equation (model/adler.py) with the fitted lock range and the model's own free-running
     frequency with injection on, and the fitted slow part, measured on the model's trajectory
     as the deck's run is measured.
(a) is Adler's prediction, from the two locked phases of the block deck's step down, of the
shift of a step up; (b) takes the slow part fitted to the step down. The row's figure is the
worst of (a), (b) and (c) (worst_error).
Exits non-zero when a simulation fails or a figure can't be measured (a phase that has not
settled by the end of the run fails, never a bound). Summary in compare_summary.json.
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
T_AFTER = mb.T_AFTER     # run after the step
START_KICK = mb.START_KICK
SAVES = ["v(i_p)", "v(i_n)", "v(ref_p)", "v(ref_n)"]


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
    (the same levels, edges and 50 ohm), or with segments None by its common mode (a clock
    held still: a free-running run with no feed-through of the gated injection pair)."""
    if segments is None:
        pp = pn = f"0 {md.V_CM} 1 {md.V_CM}"
    else:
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
    amp_guess (the block deck's amplitude at that code), as in the block deck's runs."""
    run_dir = workdir / f"deck_free_{code:02d}"
    saves = ["v(i_p)", "v(i_n)"]
    pk0 = mb.pk_start(amp_guess)
    extra = START_KICK + f"\n.ic v(xana.pk)={pk0:.6f} v(xana.pkq)={pk0:.6f}"
    loop.run_deck(lambda solver: with_clock(loop.deck(
        run_dir, vvp=None, cosim_lines="", t_stop=T_FREE, forced_codes=forced(code, amp_code, 0),
        saves=saves, solver=solver, omit=loop.NOT_ON_TANKS, extra=extra), None, 0.0, T_FREE),
        run_dir, "free")
    w = measure.read_wrdata(run_dir / "wave.txt", saves)
    t, v = w["time"], w["v(i_p)"] - w["v(i_n)"]
    if mb.amplitude_of(t, v, T_FREE - 1e-9, T_FREE) < 0.1:
        raise spice.SimulationError(f"whole deck, code {code}: the oscillator did not start")
    return mb.window_frequency(t, v, f"whole deck, code {code}")


def deck_step(workdir: Path, code: int, amp_code: int, f0: float, f1: float) -> dict:
    run_dir = workdir / "deck_step"
    t_stop = T_STEP + T_AFTER
    seg = [(0.0, f0), (T_STEP, f1)]
    loop.run_deck(lambda solver: with_clock(loop.deck(
        run_dir, vvp=None, cosim_lines="", t_stop=t_stop, forced_codes=forced(code, amp_code, 1),
        saves=SAVES, solver=solver), seg, 0.0, t_stop), run_dir, "step")
    w = measure.read_wrdata(run_dir / "wave.txt", SAVES)
    t, vi = w["time"], w["v(i_p)"] - w["v(i_n)"]
    if mb.amplitude_of(t, vi, T_STEP - 2e-9, T_STEP) < 0.1:
        raise measure.MeasureError("whole deck: the oscillator did not start from the injected clock")
    ti, psi = mb.locked_psi(t, vi, w["v(ref_p)"] - w["v(ref_n)"])
    return mb.step_figures(ti, psi, T_STEP, mb.WINDOW)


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


def main() -> int:
    c = spice.corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or f"build/compare_{c['name']}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        # 1. the model's codes (the amplitude code in use, the bank law, the band-search code)
        mi = mb.model_codes(workdir, amp_step=False)
        code, a_code, step_model = mi["code"], mi["amp"]["code"], mi["step"]
        with ThreadPoolExecutor(3) as pool:
            # 1. (cont.) the model's lock-step run and its fit, beside 2. and 3.
            lock_job = pool.submit(mb.model_lock, workdir, mi, False)
            # 2. the whole deck's bank step at mid-band
            free_jobs = {k: pool.submit(deck_free, workdir, k, a_code, mi["free"][k]["amp"])
                         for k in (code, code + 1)}
            fd = {k: job.result() for k, job in free_jobs.items()}
            for k, f in fd.items():
                log(f"compare: whole deck, code {k}: {f / 1e9:.5f} GHz gated")
            step_deck = fd[code] - fd[code + 1]
            # 3. the whole deck's answer to the clock's step (the judged stimulus, not the fit's)
            df = mb.JUDGE_STEP * step_deck
            step_job = pool.submit(deck_step, workdir, code, a_code, loop.F_REF, loop.F_REF + df)
            mi = lock_job.result()
            fig = step_job.result()
        if mi["lk"] is None:
            raise measure.MeasureError(f"the block deck does not lock: {mi['lk_error']}")
        lk, f_on = mi["lk"], mi["f_on"]
        # 4. the model's answer: Adler's equation, the lock range and slow part fitted to the
        # block deck's step of FIT_STEP, its own f_on, measured as the deck's run is
        m = mb.predicted_step(f_on, loop.F_REF, loop.F_REF + df, lk)
        errs = dict(shift=rel_pct(m["shift_rad"], fig["shift_rad"]),
                    settle=rel_pct(m["t_settle_s"], fig["t_settle_s"]),
                    bank_step=rel_pct(step_model, step_deck))
        worst_name, worst = worst_error(errs)
    except (spice.SimulationError, measure.MeasureError, adler.AdlerError, bank.BankError,
            mb.bank_bench.BenchError, mb.amp_loop.AmpLoopError) as exc:
        log(f"compare: FAILED: {exc}")
        return 1
    summary = dict(corner=c["name"], amp_code=a_code, amp_walk=mi["amp"]["walk"],
                   amp_step_cost=dict(runs=mi["amp"]["runs"], sim_ns=mi["amp"]["sim_ns"],
                                      core_s=mi["amp"]["core_s"]),
                   code=code, step_deck_hz=step_deck, step_model_hz=step_model,
                   f_deck_hz={str(k): v for k, v in fd.items()},
                   f_model_hz={str(k): mi["free"][k]["f"] for k in (code, code + 1)},
                   fit_step_hz=mb.FIT_STEP * step_model, clock_step_hz=df,
                   shift_fit_deg=math.degrees(lk["shift_rad"]),
                   shift_deck_deg=math.degrees(fig["shift_rad"]),
                   shift_model_deg=math.degrees(m["shift_rad"]),
                   settle_deck_ns=fig["t_settle_s"] * 1e9, settle_model_ns=m["t_settle_s"] * 1e9,
                   ripple_deck_deg=math.degrees(fig["ripple_rad"]),
                   lock_range_model_hz=lk["lock_range_hz"], f_on_model_hz=f_on,
                   slow_frac=lk["slow_frac"], slow_tau_ns=lk["slow_tau_s"] * 1e9,
                   errors_pct=errs, worst=worst_name,
                   source="model against the schematic's whole transistor deck")
    (workdir / "compare_summary.json").write_text(json.dumps(summary, indent=1))
    log(json.dumps(summary))
    print(f"# corner {c['name']}: amplitude code {a_code} (the amplitude loop's), band-search "
          f"code {code}; the model fitted to the block deck's step of {mb.FIT_STEP * step_model / 1e6:+.2f} "
          f"MHz, judged on a step of {df / 1e6:+.2f} MHz")
    print(f"# shift deck {summary['shift_deck_deg']:.2f} / model "
          f"{summary['shift_model_deg']:.2f} deg, settling deck {summary['settle_deck_ns']:.2f} / "
          f"model {summary['settle_model_ns']:.2f} ns, bank step deck {step_deck / 1e6:.2f} / "
          f"model {step_model / 1e6:.2f} MHz; errors (a) {errs['shift']:.2f} (b) "
          f"{errs['settle']:.2f} (c) {errs['bank_step']:.2f} %, worst {worst_name}")
    print(f"step_error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
