"""The quadrature error against the incoming clock's detuning across the lock range, in both
modes, on the quadrature bench's deck (benches/quadrature.py: both tanks with coils, banks and
wires, qosc, tail_dac, bias_cgm, the injection path with ref_ppf and the ppf_buf pair, the
tanks' other loads; schematic, nominal devices, the drawn bank extracted when `make pex` has
made it).  A longer sweep (`make quadrature-sweep`), not a row.

Each deck is the quadrature bench's own at the corner's bank code and amplitude code in use:
its free-running run A gives f_free, and its two locked runs B and C are moved from f_free
+- half a bank step to f_free + d1 and f_free + d2, two detunings of the list a deck, with the
clock's start phase for each taken on a straight line through the bench's own locked phases at
+- half a step (PSI_LOCK, PSI_LOCK_QINJ; the start phase only shortens the settling).  Each
locked run is judged by the bench's judge_lock: a run that has not locked and settled by the
end of its T_LOCK is printed as such and carries no figure.  Printed and written (the results
page and the plot): per mode and detuning, the I-to-Q lead's error (the mean over the four
neighbouring pairs, signed: positive when I leads Q by more than 90 degrees) and the largest
deviation from 90 degrees of any neighbouring pair (the row's figure at half a step).

Usage: python3 benches/quadrature_sweep.py [--corner tt] [--detunings-mhz -75 -60 ...]
       [--jobs 8] [--workdir build/quadrature_sweep] [--out docs/results/quadrature_detuning_tt.md]
       [--plot docs/plots/quadrature_detuning_tt.png]
Exits non-zero when a simulation fails or a measurement cannot be made; an unsettled point is
no failure of the sweep (it is printed and left out of the plot's lines).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))
import measure  # noqa: E402
import qosc_tb  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402

DETUNINGS_MHZ = (-75.0, -60.0, -45.0, -30.0, -15.0, 0.0, 15.0, 30.0, 45.0, 60.0, 75.0, 90.0)
MODES = (("base", False), ("qinj", True))
PLUS_LINE = "let f_plus = f_a + f_step/2"
MINUS_LINE = "let f_minus = f_a - f_step/2"


class SweepError(RuntimeError):
    """Bad input, or a deck this sweep cannot change."""


def pairs(detunings: list[float]) -> list[tuple[float, float | None]]:
    """Two detunings a deck, in order; an odd last one runs alone (its second run a copy)."""
    if not detunings:
        raise SweepError("no detuning given")
    if len(set(detunings)) != len(detunings):
        raise SweepError(f"a detuning is given twice: {detunings}")
    out = []
    for k in range(0, len(detunings), 2):
        out.append((detunings[k], detunings[k + 1] if k + 1 < len(detunings) else None))
    return out


def start_phase(psi: tuple[float, float], step_hz: float, d_hz: float) -> float:
    """The clock's start phase (degrees) at detuning d_hz, on the straight line through
    psi[0] at +step/2 and psi[1] at -step/2, held within 0 to 180 degrees of the mean."""
    if step_hz <= 0:
        raise SweepError(f"bank step {step_hz} Hz: not positive")
    mid = 0.5 * (psi[0] + psi[1])
    slope = (psi[0] - psi[1]) / step_hz
    return float(np.clip(mid + slope * d_hz, mid - 90.0, mid + 90.0))


def sweep_deck(base_deck: str, d1_hz: float, d2_hz: float) -> str:
    """The quadrature bench's deck with its locked runs at f_free + d1 and f_free + d2."""
    if PLUS_LINE not in base_deck or MINUS_LINE not in base_deck:
        raise SweepError("the quadrature deck's detuning lines are not where this sweep expects them")
    return (base_deck.replace(PLUS_LINE, f"let f_plus = f_a + {d1_hz:.6e}")
            .replace(MINUS_LINE, f"let f_minus = f_a + {d2_hz:.6e}"))


def lead_error(dev) -> float:
    """The I-to-Q lead's error from the four neighbouring pairs' deviations (I+Q+, Q+I-,
    I-Q-, Q-I+), as the quadrature bench signs it."""
    return float(np.mean(np.asarray(dev, dtype=float) * np.array([1, -1, 1, -1])))


# the bank step assumed for the start phase's line (the deck measures the real one; the start
# phase only shortens the settling)
STEP_GUESS_HZ = 30e6


def run_pair(c: dict, root: Path, mode: str, qinj: bool, d1: float, d2: float | None) -> list[dict]:
    name = c["name"]
    wd = root / f"{mode}_{d1:+.0f}"
    wd.mkdir(parents=True, exist_ok=True)
    header = qosc_tb._header(c, wd)
    netlist = spice.netlist_path(wd)
    psi_tab = (quadrature.PSI_LOCK_QINJ if qinj else quadrature.PSI_LOCK)[name]
    d2v = d1 if d2 is None else d2
    psi = (start_phase(psi_tab, STEP_GUESS_HZ, d1 * 1e6), start_phase(psi_tab, STEP_GUESS_HZ, d2v * 1e6))
    deck = quadrature.deck(c, header, netlist, quadrature.CODE_IN_USE[name],
                           amp=quadrature.AMP_IN_USE[name], psi=psi, pk0=quadrature.PK0[name],
                           dpk=quadrature.DPK[name], qinj=qinj)
    deck = sweep_deck(deck, d1 * 1e6, d2v * 1e6)
    for f in ("lock_plus.txt", "lock_minus.txt"):
        (wd / f).unlink(missing_ok=True)
    out = spice.run(deck, wd, name="quadrature")
    f_free = quadrature.echoed(out, "qfree_hz")
    f_next = quadrature.echoed(out, "qnext_hz")
    res = []
    for tag, d in (("plus", d1), ("minus", d2)):
        if d is None:
            continue
        w = measure.read_wrdata(wd / f"lock_{tag}.txt", quadrature.SAVES)
        r = quadrature.judge_lock(w, quadrature.T_LOCK)
        res.append(dict(mode=mode, detuning_mhz=d, f_free_ghz=f_free / 1e9,
                        step_mhz=abs(f_free - f_next) / 1e6, settled=r["settled"],
                        lead_error_deg=lead_error(r["dev"]) if r["settled"] else None,
                        worst_deg=measure.worst_abs(r["dev"]) if r["settled"] else None,
                        phase_vs_ref_deg=float(r["phase_vs_ref"]), amp_i=float(r["amp_i"]),
                        amp_q=float(r["amp_q"])))
    return res


def commit() -> str:
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "analog", "benches"],
                               cwd=spice.ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return h + (" with uncommitted changes in analog/ or benches/" if dirty else "")


def page(rows: list[dict], corner: str, cmd: str) -> str:
    lines = ["# Quadrature error against detuning, both modes",
             "",
             f"Generated by `{cmd}` (benches/quadrature_sweep.py) at {commit()}; do not edit. "
             f"Corner {corner}, schematic with the drawn bank extracted, nominal devices (no "
             "mismatch): the quadrature bench's deck at its bank and amplitude codes in use, its two "
             "locked runs moved to the detunings below (incoming clock less the free-running "
             "frequency at that code). *Lead error*: how far I leads Q beyond 90 degrees, the mean "
             "over the four neighbouring pairs at the far lane taps; *worst*: the largest deviation "
             "of any neighbouring pair (the row's figure). A point that had not locked and settled "
             "by the end of the run carries no figure.",
             "",
             "| mode | detuning (MHz) | lead error (deg) | worst (deg) | I against the clock (deg) | amplitude I / Q (V peak diff.) | settled |",
             "|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (r["mode"], r["detuning_mhz"])):
        f = (lambda v: f"{v:+.3f}" if v is not None else "-")
        lines.append(f"| {r['mode']} | {r['detuning_mhz']:+.0f} | {f(r['lead_error_deg'])} | "
                     f"{f(r['worst_deg'])} | {r['phase_vs_ref_deg']:+.1f} | {r['amp_i']:.3f} / "
                     f"{r['amp_q']:.3f} | {'yes' if r['settled'] else 'no'} |")
    steps = sorted({round(r["step_mhz"], 2) for r in rows})
    lines += ["", f"The bank step at this code (the deck's run A): {', '.join(f'{s:.2f}' for s in steps)} MHz; "
              "half a step is where the row quadrature_error (or quadrature_error_qinj) judges it."]
    return "\n".join(lines) + "\n"


def plot(rows: list[dict], corner: str, path: Path, run_name: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for mode, style in (("base", "o-"), ("qinj", "s-")):
        rs = sorted((r for r in rows if r["mode"] == mode and r["settled"]), key=lambda r: r["detuning_mhz"])
        if rs:
            ax.plot([r["detuning_mhz"] for r in rs], [r["lead_error_deg"] for r in rs], style,
                    label={"base": "base mode (I tank injected)", "qinj": "quadrature injection"}[mode])
        bad = [r for r in rows if r["mode"] == mode and not r["settled"]]
        for r in bad:
            ax.axvline(r["detuning_mhz"], color="0.8", lw=0.8)
    step = np.mean([r["step_mhz"] for r in rows])
    for s in (-0.5 * step, 0.5 * step):
        ax.axvline(s, color="k", ls=":", lw=0.8)
    ax.axhspan(-4, 4, color="g", alpha=0.07)
    ax.set_xlabel("incoming clock less free-running frequency (MHz)")
    ax.set_ylabel("I-to-Q lead error (deg)")
    ax.set_title(f"Quadrature error vs detuning, {corner}, schematic ({run_name})", fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--detunings-mhz", type=float, nargs="+", default=list(DETUNINGS_MHZ))
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--workdir", default="build/quadrature_sweep")
    ap.add_argument("--out", default=None, help="the results page (Markdown)")
    ap.add_argument("--plot", default=None, help="the plot (PNG)")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        raise SweepError(f"--jobs {args.jobs}: at least 1")
    c = dict(spice.CORNERS[args.corner], name=args.corner)
    root = Path(args.workdir).resolve() / args.corner
    tasks = [(mode, q, d1, d2) for mode, q in MODES for d1, d2 in pairs(args.detunings_mhz)]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(lambda t: run_pair(c, root, *t), tasks))
    rows = [r for rs in done for r in rs]
    for r in sorted(rows, key=lambda r: (r["mode"], r["detuning_mhz"])):
        if r["settled"]:
            print(f"{r['mode']} {r['detuning_mhz']:+.0f} MHz: lead error {r['lead_error_deg']:+.3f} deg, "
                  f"worst {r['worst_deg']:.3f} deg")
        else:
            print(f"{r['mode']} {r['detuning_mhz']:+.0f} MHz: not locked and settled by the end of the run")
    cmd = "python3 benches/quadrature_sweep.py " + " ".join(argv if argv is not None else sys.argv[1:])
    if args.out:
        Path(args.out).write_text(page(rows, args.corner, cmd.strip()))
    if args.plot:
        plot(rows, args.corner, Path(args.plot), f"{commit()}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, qosc_tb.DeckError, SweepError) as exc:
        print(f"quadrature_sweep: {exc}", file=sys.stderr)
        sys.exit(1)
