"""Table of lock-bench runs, from the lock_summary.json files that benches/lock.py writes.

    python3 benches/lock_table.py RUN_FOLDER... > docs/results/lock.md-part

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


def source(folder: Path, s: dict) -> str:
    """The netlist the run simulated, from its folder's cells.spice where it is still there
    (a summary written before the benches named the extracted bank says only schematic)."""
    if s.get("behavioural"):
        return s["source"]
    return spice.run_source(folder, s["source"])


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    rows = []
    for a in argv:
        folder = Path(a)
        if not folder.is_dir():
            print(f"lock_table: no folder {folder}", file=sys.stderr)
            return 1
        try:
            rows.append(row(folder))
        except (KeyError, ValueError, TypeError) as exc:
            print(f"lock_table: {folder}: garbled lock_summary.json ({exc!r})", file=sys.stderr)
            return 1
    print(HEAD)
    print("|---" * NCOL + "|")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
