"""Start-up sweep of the oscillator under mismatch (`make startup`; a longer sweep, not part of
`make test` or of signoff).

At one corner: the osc bench's deck (benches/blocks/qosc_tb.py: qosc, both tanks with coil,
cap_bank and two clk_wire each, tail_dac, bias_cgm, the injection path gated: inj_pair on I
with inj_dac, the dummy on Q, the incoming clock at its common mode; the tanks' other loads
left out, as the osc bench leaves them), at the reset amplitude code (28) and each bank code
of BANKS (the reset code 16 and the lowest and highest, 0 and 31), for each fixed seed of
the kit's mismatch models (`_mismatch` sections of every device library, `.option seed=N`
in the model header, as signoff writes a sample's header).

Each start is from rest: the DC operating point at those codes (bias running, tails at the
reset code, the tanks balanced; with mismatch the point is the sample's own), then one
differential step of KICK_V through 50 ohm and 5 fF into the I tank alone at 0.2 ns, which
leaves about 0.1 mV of differential swing on the tank, the order of the tank's thermal
noise (kT/C of 0.3 pF differential: 0.12 mV rms).  The bias's own start (28 to 41 ns after
its enable, bias_cgm's header) is not simulated: the tails start at their settled current.

A start runs STAGES[0] (or the median of the stages that the seeds before it at the same bank
code needed);
one that has not settled runs again, longer, through STAGES (the last is the specification's
200 ns).  Judged by judge_start: settled when the per-cycle amplitude
of v(i_p) - v(i_n) over the last SETTLE_CYCLES cycles moves by at most SETTLE_TOL against the
SETTLE_CYCLES before them and spreads by at most twice that, at least MIN_AMPLITUDE; then its
amplitude, the time from the kick to 90 % of it (t90) and to within 2 % of it for good
(t_settle), and its mode (I leading Q: wanted).  A start counts as good when it settles in
the wanted mode with t90 within 200 ns.  A simulation that fails is a failed start (its error
in the table), never a figure.

Writes docs/results/startup_CORNER.md (a table a start, then the counts) and a CSV beside it
in the run folder.  Exits non-zero when any start fails or did not settle.

Usage: python3 benches/startup.py --corner slow [--seeds 20] [--first-seed 1]
       [--banks 0,16,31] [--workdir build/startup] [--out docs/results]
"""
from __future__ import annotations

import argparse
import csv
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))

import qosc_tb  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError, cycle_amplitude, phase_lead_deg  # noqa: E402

BANKS = (0, 16, 31)
KICK_V = 0.01           # V, the step through 50 ohm and 5 fF onto each I tank node
KICK_T = 0.2e-9         # s, qosc_tb.kick_lines' t0
STAGES = (15e-9, 25e-9, 45e-9, 200e-9)
SETTLE_CYCLES = 10
SETTLE_TOL = 0.01
MIN_AMPLITUDE = 0.25    # V peak differential: below it the tank has not started
T_LIMIT = 200e-9        # the specification's start-up limit
GROWTH_LO, GROWTH_HI = 0.003, 0.1   # the small-signal part of a start, of its settled amplitude


def mismatch_header(c: dict, seed: int) -> str:
    """The corner's model lines with the kit's mismatch sections and a fixed seed (the form
    of signoff's sample header)."""
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed!r} is not a positive integer")
    lines = spice.header(c).splitlines()
    out = [f"* {c['name']} sample {seed}"]
    for ln in lines[1:]:
        if ln.startswith(".lib") and "cornerDIO" not in ln:
            ln = ln + "_mismatch"
        out.append(ln)
        if ln.startswith(".include") and "bondpad" in ln:
            out.append(f".option seed={seed}")
    if not any(x.startswith(".option seed=") for x in out):
        raise ValueError("the corner header has no bondpad include to place the seed after")
    return "\n".join(out) + "\n"


def judge_start(t, vi, vq, t_kick: float = KICK_T, settle_cycles: int = SETTLE_CYCLES,
                tol: float = SETTLE_TOL, min_amplitude: float = MIN_AMPLITUDE) -> dict:
    """One start-up's figures from its differential I and Q waveforms.

    Returns dict(settled, amplitude, t90, t_settle, phase, mode, reason): amplitude the mean
    per-cycle amplitude of vi over the last settle_cycles cycles; settled when that mean moves
    by at most tol (relative) against the settle_cycles cycles before, the last cycles spread
    by at most 2 tol, and the amplitude is at least min_amplitude; t90 and t_settle from
    t_kick to the first cycle from which the amplitude stays at or above 0.9 of it, and within
    2 % of it; phase how far I leads Q over the last cycles (mode +1 when I leads, -1 when it
    lags).  An unsettled start gives NaN times and its reason."""
    res = {"settled": False, "amplitude": float("nan"), "t90": float("nan"),
           "t_settle": float("nan"), "phase": float("nan"), "mode": 0, "reason": "",
           "growth": float("nan")}
    try:
        amp, tm = cycle_amplitude(t, vi)
    except MeasureError as exc:
        res["reason"] = f"no oscillation ({exc})"
        return res
    if amp.size < 2 * settle_cycles:
        res["reason"] = f"{amp.size} cycles: fewer than {2 * settle_cycles}"
        return res
    last = amp[-settle_cycles:]
    prev = amp[-2 * settle_cycles:-settle_cycles]
    a = float(last.mean())
    res["amplitude"] = a
    if not a >= min_amplitude:
        res["reason"] = f"amplitude {a:.4g} V below {min_amplitude} V"
        return res
    drift = abs(a - prev.mean()) / a
    spread = (last.max() - last.min()) / a
    if drift > tol or spread > 2 * tol:
        res["reason"] = f"amplitude still moving ({drift * 100:.2f} % over {settle_cycles} cycles, " \
                        f"spread {spread * 100:.2f} %)"
        return res
    try:
        ph = phase_lead_deg(t, vi, vq, t_from=float(tm[-settle_cycles]))
    except MeasureError as exc:
        res["reason"] = f"no I-Q phase ({exc})"
        return res
    res["phase"] = ph
    res["mode"] = 1 if ph > 0 else -1
    low90 = np.nonzero(amp < 0.9 * a)[0]
    off2 = np.nonzero(np.abs(amp - a) > 0.02 * a)[0]
    t90 = tm[0] if low90.size == 0 else tm[low90[-1] + 1]
    if off2.size and off2[-1] == amp.size - 1:
        res["reason"] = "the last cycle is more than 2 % off the settled amplitude"
        return res
    ts = tm[0] if off2.size == 0 else tm[off2[-1] + 1]
    res.update(settled=True, t90=float(t90 - t_kick), t_settle=float(ts - t_kick),
               growth=growth_rate(amp, tm, a))
    return res


def growth_rate(amp, tm, settled: float, lo: float = GROWTH_LO, hi: float = GROWTH_HI,
                min_cycles: int = 5) -> float:
    """The small-signal growth rate (1/s) of a start: the slope of ln(amplitude) against time,
    least squares over the cycles, before the amplitude first reaches hi x settled, whose
    amplitude lies between lo and hi x settled.  NaN with fewer than min_cycles such cycles."""
    amp = np.asarray(amp, dtype=float)
    tm = np.asarray(tm, dtype=float)
    if amp.shape != tm.shape or not settled > 0:
        raise MeasureError("amplitudes and times differ in shape, or no settled amplitude")
    top = np.nonzero(amp >= hi * settled)[0]
    end = top[0] if top.size else amp.size
    sel = np.arange(end)[(amp[:end] >= lo * settled) & (amp[:end] > 0)]
    if sel.size < min_cycles:
        return float("nan")
    return float(np.polyfit(tm[sel], np.log(amp[sel]), 1)[0])


def is_good(r: dict, t_limit: float = T_LIMIT) -> bool:
    """A good start: settled, in the wanted mode, at 90 % amplitude within t_limit."""
    return bool(r.get("settled")) and r.get("mode") == 1 and np.isfinite(r.get("t90", np.nan)) \
        and r["t90"] <= t_limit


def one_start(c: dict, workdir: Path, netlist: Path, seed: int, bank: int,
              loads: bool = False, first_stage: int = 0) -> dict:
    """One seed and bank code through the stages from first_stage on; the dict of
    judge_start plus run facts (stage: the index of the last stage run)."""
    header = workdir / f"header_s{seed}.spice"
    header.write_text(mismatch_header(c, seed))
    r = {}
    for k, tstop in enumerate(STAGES):
        if k < first_stage:
            continue
        name = f"s{seed}_b{bank}"
        try:
            sim = qosc_tb.simulate(c, workdir, code=qosc_tb.RESET_AMP_CODE, bank=bank,
                                   kick=(1, 0, 0.0), kick_v=KICK_V, tstop=tstop, netlist=netlist,
                                   name=name, loads=loads, injection=True, window_cycles=10,
                                   header=header)
        except (spice.SimulationError, MeasureError, qosc_tb.DeckError) as exc:
            return {"settled": False, "mode": 0, "amplitude": float("nan"), "t90": float("nan"),
                    "t_settle": float("nan"), "phase": float("nan"), "freq": float("nan"),
                    "growth": float("nan"), "run_ns": tstop * 1e9, "stage": k,
                    "reason": f"simulation failed: {exc}"}
        r = judge_start(sim["t"], sim["vi"], sim["vq"])
        r["freq"] = sim.get("freq", float("nan"))
        r["run_ns"] = tstop * 1e9
        r["stage"] = k
        (workdir / f"{name}.dat").unlink(missing_ok=True)     # waveforms are not kept
        if r["settled"]:
            break
    return r


def summary(rows: list[dict], banks) -> list[str]:
    out = ["| bank code | starts | good | settled in the wrong mode | not settled or failed | "
           "t90 min / median / max (ns) | t_settle max (ns) | amplitude min / max (V) | "
           "growth min / max (1/ns) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for b in banks:
        rs = [r for r in rows if r["bank"] == b]
        good = [r for r in rs if is_good(r)]
        wrong = [r for r in rs if r["settled"] and r["mode"] == -1]
        bad = [r for r in rs if not r["settled"]]
        t90 = np.array([r["t90"] for r in good]) * 1e9
        ts = np.array([r["t_settle"] for r in good]) * 1e9
        amp = np.array([r["amplitude"] for r in good])
        gr = np.array([r["growth"] for r in good if np.isfinite(r["growth"])]) / 1e9
        tf = (f"{t90.min():.2f} / {np.median(t90):.2f} / {t90.max():.2f}" if t90.size else "-")
        out.append(f"| {b} | {len(rs)} | {len(good)} | {len(wrong)} | {len(bad)} | {tf} | "
                   f"{(f'{ts.max():.2f}' if ts.size else '-')} | "
                   f"{(f'{amp.min():.3f} / {amp.max():.3f}' if amp.size else '-')} | "
                   f"{(f'{gr.min():.3f} / {gr.max():.3f}' if gr.size else '-')} |")
    return out


def commit() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return h + (" with uncommitted changes" if dirty else "")


CSV_KEYS = ["seed", "bank", "settled", "mode", "phase", "amplitude", "t90", "t_settle",
            "growth", "freq", "run_ns", "reason"]


def rows_from_csv(path: Path) -> list[dict]:
    """A sweep's rows from the CSV it wrote; ValueError on a missing file, a missing column
    or a value that does not parse."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sweep CSV {path}")
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        missing = [k for k in CSV_KEYS if k not in (rd.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for rec in rd:
            if rec["settled"] not in ("True", "False"):
                raise ValueError(f"{path}: settled = {rec['settled']!r}")
            rows.append({"seed": int(rec["seed"]), "bank": int(rec["bank"]),
                         "settled": rec["settled"] == "True", "mode": int(rec["mode"]),
                         **{k: float(rec[k]) for k in ("phase", "amplitude", "t90", "t_settle",
                                                       "growth", "freq", "run_ns")},
                         "reason": rec["reason"]})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def write_results(args, c, tag, workdir, source, rev, banks, rows, total, cpu) -> None:
    """The CSV in the run folder and the results page, rewritten after every start (a sweep
    stopped early leaves its page, marked as such)."""
    with open(workdir / f"startup_{tag}.csv", "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=CSV_KEYS, extrasaction="ignore")
        wr.writeheader()
        wr.writerows(rows)
    n_good = sum(is_good(r) for r in rows)
    deck = ("the osc bench's deck with the tanks' other loads (peak detectors, the chain's "
            "buffer and divider on I, the dummy buffer on Q, the monitor's buffers), as the IP "
            "has them" if args.loads else "the osc bench's deck (the tanks' other loads left out)")
    done = "" if len(rows) == total else \
        f"  **Incomplete: {len(rows)} of the {total} starts run so far (or the sweep was stopped).**"
    lines = [f"# Start-up sweep under mismatch, corner {c['name']}" + (", loaded tanks" if args.loads else ""),
             "",
             f"`python3 benches/startup.py --corner {c['name']} --seeds {args.seeds} "
             f"--first-seed {args.first_seed} --banks {args.banks}{' --loads' if args.loads else ''}` "
             f"(the script that `make startup` runs), commit {rev}; {deck}; "
             f"{source}; one ngspice process at a time.  "
             + ("Rebuilt from the run folder's CSV (`--rewrite`, no simulation) by "
                f"benches/startup.py of commit {commit()}; " if getattr(args, "rewrite", False)
                else "Written by the sweep itself; ")
             + "the deck, the start from rest and the judgement: benches/startup.py." + done,
             "",
             f"Amplitude code {qosc_tb.RESET_AMP_CODE} (reset), kick {KICK_V * 1e3:.0f} mV "
             "through 50 ohm and 5 fF into the I tank; runs of "
             + " / ".join(f"{x * 1e9:.0f}" for x in STAGES) + " ns as needed.  "
             f"**{n_good} of {len(rows)} starts good** (settled, I leading Q, 90 % amplitude "
             "within 200 ns).",
             "",
             *summary(rows, banks),
             "",
             "t90: from the kick to 90 % of the settled amplitude of v(i_p) - v(i_n); t_settle: "
             "to within 2 % of it for good.  Times are of a start from about 0.1 mV of tank "
             "swing (the kick), so they include the growth from the noise level.  growth: the "
             "slope of ln(amplitude) over the cycles at 0.3 to 10 % of the settled amplitude.",
             "",
             "| seed | bank | good | t90 (ns) | t_settle (ns) | amplitude (V) | I leads Q (deg) | growth (1/ns) | f (GHz) | run (ns) | note |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['seed']} | {r['bank']} | {'yes' if is_good(r) else 'no'} | "
                     f"{r['t90'] * 1e9:.2f} | {r['t_settle'] * 1e9:.2f} | {r['amplitude']:.3f} | "
                     f"{r['phase']:.1f} | {r['growth'] / 1e9:.3f} | {r['freq'] / 1e9:.4f} | {r['run_ns']:.0f} | "
                     f"{r['reason'] or '-'} |")
    lines += ["", f"Cost: the `# cost` line of the run's output gives the whole sweep's core-seconds "
                  f"(this process's own {cpu / 60:.1f} CPU-minutes so far are Python only)."]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"startup_{tag}.md").write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--first-seed", type=int, default=1)
    ap.add_argument("--banks", default=",".join(str(b) for b in BANKS))
    ap.add_argument("--workdir", default=str(ROOT / "build" / "startup"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "results"))
    ap.add_argument("--rewrite", action="store_true",
                    help="no simulation: rebuild the results page from the run folder's CSV")
    ap.add_argument("--commit", default=None,
                    help="with --rewrite: the commit that the sweep ran at (its page's)")
    ap.add_argument("--loads", action="store_true",
                    help="with the tanks' other loads (peak detectors, the chain's buffer and "
                         "divider, the dummy and monitor buffers), as the IP has them")
    args = ap.parse_args(argv)
    if args.seeds < 1 or args.first_seed < 1:
        ap.error("--seeds and --first-seed must be at least 1")
    try:
        banks = [int(x) for x in args.banks.split(",")]
    except ValueError:
        ap.error(f"--banks {args.banks!r} is not a list of codes")
    for b in banks:
        if not 0 <= b < 32:
            ap.error(f"bank code {b} is out of range 0 to 31")
    c = dict(spice.CORNERS[args.corner], name=args.corner)
    tag = c["name"] + ("_loads" if args.loads else "") + \
        ("" if banks == list(BANKS) else "_b" + "_".join(str(b) for b in banks)) + \
        ("" if args.first_seed == 1 else f"_s{args.first_seed}")
    workdir = Path(args.workdir).resolve() / tag
    workdir.mkdir(parents=True, exist_ok=True)
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    if args.rewrite:
        rows = rows_from_csv(workdir / f"startup_{tag}.csv")
        source = spice.run_source(workdir)
        rev = args.commit or "not recorded"
        write_results(args, c, tag, workdir, source, rev, banks, rows, len(banks) * len(seeds), 0.0)
        print("\n".join(summary(rows, banks)))
        return 0 if sum(is_good(r) for r in rows) == len(banks) * len(seeds) else 1
    netlist = spice.netlist_path(workdir)
    source = spice.netlist_source(netlist)
    rev = commit()
    print(f"# startup: corner {c['name']}{', with the tanks other loads' if args.loads else ''}, amp_code {qosc_tb.RESET_AMP_CODE}, banks {banks}, "
          f"seeds {seeds[0]} to {seeds[-1]}; {source}; commit {rev}", flush=True)
    rows = []
    t0 = time.process_time()
    total = len(banks) * len(seeds)
    for b in banks:
        needed = []
        for s in seeds:
            # the first stage: the median of the stages that the seeds before needed here
            stage = int(np.median(needed)) if needed else 0
            r = one_start(c, workdir, netlist, s, b, loads=args.loads, first_stage=stage)
            needed.append(min(r.get("stage", 0), len(STAGES) - 1))
            r.update(seed=s, bank=b)
            rows.append(r)
            print(f"# seed {s} bank {b}: {'good' if is_good(r) else 'NOT GOOD'}, "
                  f"t90 {r['t90'] * 1e9:.2f} ns, t_settle {r['t_settle'] * 1e9:.2f} ns, "
                  f"amplitude {r['amplitude']:.3f} V, I leads Q by {r['phase']:.1f} deg, "
                  f"growth {r['growth'] / 1e9:.3f} /ns, f {r['freq'] / 1e9:.4f} GHz, run {r['run_ns']:.0f} ns {r['reason']}",
                  flush=True)
            write_results(args, c, tag, workdir, source, rev, banks, rows, total,
                          time.process_time() - t0)
    n_good = sum(is_good(r) for r in rows)
    print("\n".join(summary(rows, banks)))
    print(f"good_starts = {n_good}")
    print(f"starts = {len(rows)}")
    return 0 if n_good == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
