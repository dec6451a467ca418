"""Table of lock-bench runs, from the lock_summary.json files that benches/lock.py writes.

    python3 benches/lock_table.py RUN_FOLDER... > docs/results/lock.md-part

Each folder is one run of benches/lock.py; the table gives its corner, preset, codes, starting
phase error, the two figures and whether they are lower bounds. A folder without a summary
(a run that failed) is listed as failed with the last line of its log if there is one.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path


def row(folder: Path) -> str:
    summ = folder / "lock_summary.json"
    if not summ.is_file():
        return f"| {folder.name} | | | | | | failed: no lock_summary.json | | |"
    s = json.loads(summ.read_text())
    lock = f"{s['cycles_to_lock']}" + ("" if s["settled"] else " (lower bound: not settled)")
    flag = f"{s['cycles_to_flag']}" + ("" if s["flag_up"] else " (lower bound: flag not up)")
    return (f"| {folder.name} | {s['corner']} | {s['preset']:+d} | {s['nearest_code']} | "
            f"{s['preset_code']} | {s['start_error_deg']:.1f} | {lock} | {flag} | {s['source']} |")


def main(argv: list[str]) -> int:
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    print("| run folder | corner | preset | nearest code | preset code | starting error (deg) "
          "| cycles_to_lock | cycles_to_flag | source |")
    print("|---|---|---|---|---|---|---|---|---|")
    for a in argv:
        folder = Path(a)
        if not folder.is_dir():
            print(f"lock_table: no folder {folder}", file=sys.stderr)
            return 1
        print(row(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
