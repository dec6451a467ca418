"""Core-minutes of each bench and fault of a `signoff run`, from its run logs.

Usage: python3 benches/ci_cost.py BUILD_DIR

BUILD_DIR is signoff's folder of one configuration's run (build/signoff/iresclk).  Every
command.log under it holds the cost line that benches/cost.py prints as a bench exits;
this script adds them up by bench (spec/BENCH/...) and by fault (faults/FAULT/...) and prints
a markdown table for docs/results/ci-cost.md.  A run folder whose log has no cost line is
listed as such and counted in none of the sums (its cost is unknown, not zero).

With --schedule it prints, instead, when each bench's and fault's runs ran: signoff writes a
run's command.log.cmd as the run starts and its command.log until it ends, so their
modification times give each run's start and end, in minutes from the first start; then
how many runs were running in each minute (what the cores were given to do). A run folder
with neither file is an error.
"""
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cost  # noqa: E402


def run_logs(build: Path):
    """(group, name), command.log of every run folder under build (a configuration's run)."""
    if not build.is_dir():
        raise SystemExit(f"ci_cost: no such run folder {build}")
    logs = sorted(build.rglob("command.log"))
    if not logs:
        raise SystemExit(f"ci_cost: no command.log under {build}")
    for log in logs:
        parts = log.relative_to(build).parts
        if len(parts) >= 3:
            yield (parts[0], parts[1]), log


def collect(build: Path) -> tuple[dict, dict]:
    """{(group, name): [core-seconds of each run]} and {(group, name): [logs without a line]}."""
    found, missing = defaultdict(list), defaultdict(list)
    for key, log in run_logs(build):
        sec = cost.parse(log.read_text(errors="replace"))
        if sec is None:
            missing[key].append(str(log.relative_to(build).parent))
        else:
            found[key].append(sec)
    return found, missing


def table(found: dict, missing: dict) -> str:
    rows = ["| group | bench or fault | runs with a cost line | core-minutes | largest run (core-minutes) | runs without a cost line |",
            "|---|---|---|---|---|---|"]
    total = 0.0
    for key in sorted(set(found) | set(missing)):
        secs = found.get(key, [])
        total += sum(secs)
        big = f"{max(secs) / 60:.1f}" if secs else "-"
        rows.append(f"| {key[0]} | {key[1]} | {len(secs)} | {sum(secs) / 60:.1f} | {big} | "
                    f"{len(missing.get(key, [])) or ''} |")
    rows.append(f"| | all benches and faults | | **{total / 60:.1f}** | | |")
    return "\n".join(rows)


def spans(build: Path) -> dict:
    """{(group, name): [(start s, end s) of each run]}, from the run folders' files."""
    out = defaultdict(list)
    for key, log in run_logs(build):
        cmd = log.with_name("command.log.cmd")
        if not cmd.is_file():
            raise SystemExit(f"ci_cost: {log.parent} has no command.log.cmd: no start time")
        out[key].append((cmd.stat().st_mtime, log.stat().st_mtime))
    return out


def schedule(runs: dict) -> str:
    t0 = min(a for v in runs.values() for a, _ in v)
    rows = ["| group | bench or fault | runs | first start (min) | last start (min) | last end (min) | longest run (min) |",
            "|---|---|---|---|---|---|---|"]
    for key in sorted(runs, key=lambda k: min(a for a, _ in runs[k])):
        v = runs[key]
        rows.append(f"| {key[0]} | {key[1]} | {len(v)} | {(min(a for a, _ in v) - t0) / 60:.1f} | "
                    f"{(max(a for a, _ in v) - t0) / 60:.1f} | {(max(b for _, b in v) - t0) / 60:.1f} | "
                    f"{max(b - a for a, b in v) / 60:.1f} |")
    end = max(b for v in runs.values() for _, b in v)
    n = int((end - t0) // 60) + 1
    busy = []
    for m in range(n):
        lo, hi = t0 + 60 * m, t0 + 60 * (m + 1)
        busy.append(sum(max(0.0, min(b, hi) - max(a, lo)) for v in runs.values() for a, b in v) / 60)
    rows += ["", "Runs running, minute by minute from the first start (the mean over each minute):", "",
             " ".join(f"{b:.1f}" for b in busy)]
    return "\n".join(rows)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("build", type=Path)
    ap.add_argument("--schedule", action="store_true", help="when each run ran, not its cost")
    a = ap.parse_args(argv)
    if a.schedule:
        print(schedule(spans(a.build)))
        return 0
    found, missing = collect(a.build)
    print(table(found, missing))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
