"""Sidebands of a finished lock run at +-109.375 MHz (half the comparison rate), a diagnostic.

    python3 benches/lock_sidebands.py RUN_FOLDER...

No simulation: each folder is one run of benches/lock.py (its lock_summary.json and its last
closed-loop run's wave.txt). The signal is the lock bench's spur tap, the far lane tap of the
I+ wire (v(xana.ip_l4)); the window is the longest even number of comparison cycles that the
locked tail holds (the tail as the bench found it: from the settling cycle to the run's end),
ending at the tail's end, so that it holds a whole number of periods of 109.375 MHz.
measure.sidebands gives, Hann-windowed, the sidebands at 7.0 GHz -+ 109.375 MHz and, over
the same window, at -+ 218.75 MHz (the spur; the bench's own spur_dbc takes the whole tail,
which may hold one cycle more). Also printed, from the same window: the logic's rail,
v(vddl) - v(vss), its lowest and highest value and its lines at 109.375 and 218.75 MHz (peak
amplitude, mV), and the die's ground v(vss) against the package's far side at 218.75 MHz.
Prints one `# ` line a folder and the figures as `name = value` lines after it; exits 1 when
a folder can't be read or measured.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lock  # noqa: E402
import measure  # noqa: E402

F_HALF = lock.F_CMP / 2            # 109.375 MHz: clk_ctl, the logic's clock


def even_window(t1: float, cycles: int) -> tuple[float, int]:
    """The start of the window of the longest even number of comparison cycles, at most
    `cycles`, that ends at t1, and that number; at least 2 (MeasureError otherwise)."""
    n = 2 * (int(cycles) // 2)
    if n < 2:
        raise measure.MeasureError(f"a locked tail of {cycles} cycles holds no two whole cycles")
    return t1 - n * lock.T_CMP, n


def line_mv(t, v, t0: float, t1: float, f: float) -> float:
    """The peak amplitude (mV) of v's line at f over [t0, t1] (a whole number of its periods),
    from the window's samples by the trapezoid rule, unwindowed."""
    sel = (t >= t0) & (t <= t1)
    tw, vw = t[sel], v[sel]
    return float(abs(np.trapezoid(vw * np.exp(-2j * np.pi * f * tw), tw)) * 2 / (tw[-1] - tw[0]) * 1e3)


def folder_figures(folder: Path) -> dict:
    s = json.loads((folder / "lock_summary.json").read_text())
    if not s.get("good") or not s.get("tail"):
        raise measure.MeasureError(f"{folder}: the run has no locked tail ({s.get('verdict')})")
    tag = s["runs"][-1]["tag"]
    w = measure.read_wrdata(folder / tag / "wave.txt", [lock.FAR_TAPS["i_p"], "v(vddl)", "v(vss)"])
    t = w["time"]
    t1 = s["tail"]["t1_ns"] * 1e-9
    t0, n = even_window(t1, s["tail"]["cycles"])
    far = w[lock.FAR_TAPS["i_p"]]
    half = measure.sidebands(t, far, t0, t1, lock.F_REF, F_HALF)
    full = measure.sidebands(t, far, t0, t1, lock.F_REF, lock.F_CMP)
    rail = w["v(vddl)"] - w["v(vss)"]
    sel = (t >= t0) & (t <= t1)
    return dict(corner=s["corner"], preset=s["preset"], tag=tag, window_cycles=n,
                t0_ns=t0 * 1e9, t1_ns=t1 * 1e9, spur_dbc_bench=s["tail"]["spur_dbc"],
                sb109_lower_dbc=half["lower_dbc"], sb109_upper_dbc=half["upper_dbc"],
                sb109_dbc=half["worst_dbc"], sb219_lower_dbc=full["lower_dbc"],
                sb219_upper_dbc=full["upper_dbc"], sb219_dbc=full["worst_dbc"],
                vddl_min_v=float(rail[sel].min()), vddl_max_v=float(rail[sel].max()),
                vddl_109_mv=line_mv(t, rail, t0, t1, F_HALF),
                vddl_219_mv=line_mv(t, rail, t0, t1, lock.F_CMP),
                vss_219_mv=line_mv(t, w["v(vss)"], t0, t1, lock.F_CMP),
                vddl_run_min_v=float(rail[t >= s["t_enable_ns"] * 1e-9].min()),
                vddl_run_max_v=float(rail.max()))


def main(argv=None) -> int:
    folders = [Path(a) for a in (sys.argv[1:] if argv is None else argv)]
    if not folders:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    bad = 0
    for folder in folders:
        try:
            f = folder_figures(folder)
        except (OSError, KeyError, IndexError, ValueError, measure.MeasureError) as exc:
            print(f"lock_sidebands: {folder}: {exc}", file=sys.stderr)
            bad += 1
            continue
        print(f"# {folder.name}: corner {f['corner']}, preset {f['preset']:+d}, run {f['tag']}, "
              f"window of {f['window_cycles']} comparison cycles, {f['t0_ns']:.3f} to "
              f"{f['t1_ns']:.3f} ns")
        for key, val in f.items():
            if key not in ("corner", "preset", "tag", "window_cycles", "t0_ns", "t1_ns"):
                print(f"{key} = {val:.4g}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
