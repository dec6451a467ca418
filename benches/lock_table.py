"""Table of lock-bench runs, from the lock_summary.json files that benches/lock.py writes.

    python3 benches/lock_table.py RUN_FOLDER... > docs/results/lock.md-part
    python3 benches/lock_table.py --start RUN_FOLDER...

The second form gives each run's start and diagnostics instead: the release (the clk_ctl
edges waited past the first, the runs made again for the aim, the clock's phase at time 0),
the predicted and measured starting errors, the flag's hold, the preset check, the gated
pull at the codes the lean deck took it (at most, MHz), the +-109.375 MHz sidebands and the
load model's metered power.

Each folder is one run of benches/lock.py; the table gives its corner, preset, codes, starting
phase error, the four figures, the locked quadrature error (a diagnostic), the cycles run and
the run's core-minutes. A run without figures (not settled, the flag not held, a false lock)
gives its verdict in their place. A folder without a summary (a run that failed) is listed as
failed.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

HEAD = ("| run folder | corner | preset | band-search code | preset code | amp code | starting error (deg) "
        "| cycles_to_lock | cycles_to_flag | spur_dbc | total_mw | quadrature error (deg) "
        "| cycles run | core-minutes | source |")
NCOL = HEAD.count("|") - 1


def fmt(x, spec: str) -> str:
    return "-" if x is None else format(x, spec)


def row(folder: Path) -> str:
    summ = folder / "lock_summary.json"
    if not summ.is_file():
        return f"| {folder.name} | failed: no lock_summary.json |" + " |" * (NCOL - 2)
    s = json.loads(summ.read_text())
    if "good" in s and not s["good"]:
        lock = flag = f"no figure: {s['verdict']}"
    else:
        lock = f"{s['cycles_to_lock']}" + ("" if s["settled"] else " (not settled: fails)")
        flag = f"{s['cycles_to_flag']}" + ("" if s["flag_up"] else " (flag not up: fails)")
    tail = s.get("tail") or {}
    runs = s.get("runs", [])
    made = sum(1 for r in runs if r.get("made_again"))    # stopped at the release and made again
    reruns = len(runs) - made - 1                          # whole runs made again (start under 90)
    notes = ([f"{made} made again for its aim"] if made else []) + (
        [f"after {reruns} rerun"] if reruns > 0 else [])
    err = f"{s['start_error_deg']:.1f}" + (f" ({', '.join(notes)})" if notes else "")
    return (f"| {folder.name} | {s['corner']} | {s['preset']:+d} | {s['band_search_code']} | "
            f"{s['preset_code']} | {s['amp_code']} | {err} | {lock} | {flag} | "
            f"{fmt(tail.get('spur_dbc'), '.1f')} | {fmt(tail.get('total_mw'), '.2f')} | "
            f"{fmt(tail.get('quadrature_error_deg'), '.2f')} | {s['cycles_run']} | "
            f"{fmt(s.get('core_minutes'), '.1f')} | {source(folder, s)} |")


START_HEAD = ("| run folder | corner | preset | release | clock phase at 0 (deg) | predicted / "
              "measured starting error (deg) | flag held (cycles) | preset check (steps) | "
              "gated pull, at most (MHz) | +-109.375 MHz sideband (dBc) | load model (mW) |")
START_NCOL = START_HEAD.count("|") - 1


def start_row(folder: Path) -> str:
    summ = folder / "lock_summary.json"
    if not summ.is_file():
        return f"| {folder.name} | failed: no lock_summary.json |" + " |" * (START_NCOL - 2)
    s = json.loads(summ.read_text())
    runs = s.get("runs", [])
    last = runs[-1] if runs else {}
    made = sum(1 for r in runs if r.get("made_again"))
    rel = f"{last.get('release', '-')} edge" + (
        f", {last['edges_waited']} waited" if last.get("edges_waited") else "") + (
        f", {made} made again" if made else "")
    pull = "; ".join(f"{c}: {g['peak_mhz']:.2f}" for c, g in
                     sorted((s.get("gated_pull") or {}).items(), key=lambda kv: int(kv[0])))
    tail = s.get("tail") or {}
    chk = (s.get("preset_check") or {}).get("off_steps")
    return (f"| {folder.name} | {s['corner']} | {s['preset']:+d} | {rel} | "
            f"{fmt(last.get('clock_phase_deg'), '.1f')} | "
            f"{fmt(last.get('predicted_error_deg'), '.1f')} / {fmt(s.get('start_error_deg'), '.1f')} | "
            f"{fmt(s.get('flag_held'), '.1f')} | {fmt(chk, '+.2f')} | {pull or '-'} | "
            f"{fmt(tail.get('half_rate_dbc'), '.1f')} | {fmt(tail.get('logic_load_mw'), '.3f')} |")


def source(folder: Path, s: dict) -> str:
    """The netlist the run simulated, from its folder's cells.spice where it is still there
    (a summary written before the benches named the extracted bank says only schematic)."""
    if s.get("behavioural"):
        return s["source"]
    return spice.run_source(folder, s["source"])


def main(argv: list[str]) -> int:
    start = bool(argv) and argv[0] == "--start"
    if start:
        argv = argv[1:]
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    head, ncol, make = (START_HEAD, START_NCOL, start_row) if start else (HEAD, NCOL, row)
    rows = []
    for a in argv:
        folder = Path(a)
        if not folder.is_dir():
            print(f"lock_table: no folder {folder}", file=sys.stderr)
            return 1
        try:
            rows.append(make(folder))
        except (KeyError, ValueError, TypeError) as exc:
            print(f"lock_table: {folder}: garbled lock_summary.json ({exc!r})", file=sys.stderr)
            return 1
    print(head)
    print("|---" * ncol + "|")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
