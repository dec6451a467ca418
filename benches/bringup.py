"""Bring-up of the closed loop: stand-ins first, then the transistor leaves swapped in.

Each step runs benches/lock.py (typical corner, preset -1 unless --preset) with the blocks not
yet swapped taken from benches/behavioural/ in its closed loop (its lean-deck runs, the
amplitude code, the band-search code and the locked phase, are transistors in every step);
the steps add transistor blocks in the order below
(pairs whose nets carry a stand-in convention go together, see benches/behavioural/README.md).
Each step's outcome is kept in its run folder (WORKROOT/stepNN/bringup_step.json), and
docs/results/bringup.md is rebuilt from every step found under WORKROOT, so steps run on
different days add up; a step with no outcome there is listed as not run.
    python3 benches/bringup.py [--jobs N] [--steps 0,1,2] [--code 12] [--workroot DIR]
With --code the lock bench skips its code search and starts from that band-search code (the
results file says so). Each step runs one ngspice process at a time.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ACTIVE = ["bias_cgm", "peak_det", "qosc", "tail_dac", "inj_pair", "inj_dac", "cml_buf",
          "cml_div2", "cml2cmos", "tspc_div2", "sa_cmp", "bbpfd", "qmon_mixer", "qmon_avg",
          "qmon_dac"]
STEPS = [[], ["bias_cgm", "peak_det"], ["qosc", "tail_dac"], ["inj_pair", "inj_dac"],
         ["cml_buf"], ["cml_div2"], ["cml2cmos"], ["tspc_div2"], ["sa_cmp"], ["bbpfd"],
         ["qmon_mixer", "qmon_avg", "qmon_dac"]]
RESULT = "bringup_step.json"
# design-failure notes of the bring-up (docs/failures/), listed in the results file
NOTES = ["behavioural-xspice-flop-default-delay.md", "behavioural-qosc-frequency-off.md",
         "behavioural-stand-ins-without-tank-loads.md", "behavioural-peak-det-ideal-diode.md"]


def run_step(k: int, workroot: Path, preset: int, code: int | None) -> dict:
    swapped = [b for s in STEPS[: k + 1] for b in s]
    behavioural = [b for b in ACTIVE if b not in swapped]
    wd = workroot / f"step{k:02d}"
    cmd = [sys.executable, str(ROOT / "benches" / "lock.py"), "--preset", str(preset),
           "--workdir", str(wd), "--behavioural", ",".join(behavioural)]
    if code is not None:
        cmd += ["--code", str(code)]
    env = dict(os.environ, IRESCLK_CORNER="tt")
    t0 = time.time()
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "lock.stdout").write_text(proc.stdout)
    (wd / "lock.stderr").write_text(proc.stderr)
    res = dict(step=k, added=STEPS[k], behavioural=behavioural, exit=proc.returncode,
               command=" ".join(cmd[1:]), run_folder=str(wd), code_given=code,
               wall_minutes=round((time.time() - t0) / 60, 1),
               stdout=proc.stdout.strip(), tail=proc.stderr.strip().splitlines()[-1:] or [""])
    summ = wd / "lock_summary.json"
    if proc.returncode == 0 and summ.is_file():
        res.update(json.loads(summ.read_text()))
    (wd / RESULT).write_text(json.dumps(res, indent=1))
    return res


def stand_ins_current(r: dict) -> bool:
    """True when the run's closed-loop deck holds the present text of every stand-in it used
    (its cells_loop.spice against benches/behavioural/), i.e. the row is not stale."""
    used = Path(r["run_folder"]) / "loop_a" / "cells_loop.spice"
    if not used.is_file():
        return False
    def body(text: str) -> str:          # the netlist lines, comments left out
        return "\n".join(ln.strip() for ln in text.splitlines()
                         if ln.strip() and not ln.lstrip().startswith("*"))
    deck = body(used.read_text())
    return all(body((ROOT / "benches" / "behavioural" / f"{b}.spice").read_text()) in deck
               for b in r["behavioural"])


def row(r: dict) -> str:
    added = ", ".join(r["added"]) or "(all stand-ins)"
    if not stand_ins_current(r):
        added += " (run with earlier stand-ins)"
    # older summaries call the band-search code nearest_code
    searched = r.get("band_search_code", r.get("nearest_code", "-"))
    code = f"{searched} (given)" if r.get("code_given") is not None else searched
    if r["exit"] == 0 and "cycles_to_lock" in r:
        ok = (r.get("good", r["settled"] and r["flag_up"]) and r["cycles_to_lock"] is not None
              and r["cycles_to_lock"] <= 30 and r["cycles_to_flag"] <= 30)
        return (f"| {r['step']} | {added} | {code} | {r['preset_code']} | {r['start_error_deg']:.0f} | "
                f"{r['cycles_to_lock']} | {r['cycles_to_flag']} | {r['bank_code_end']} | "
                f"{'locked' if ok else 'MISSED'} | `{Path(r['run_folder']).name}` |")
    return (f"| {r['step']} | {added} | {code if r.get('code_given') is not None else '-'} | - | - | - | - | - | "
            f"FAILED: {r['tail'][0][:120]} | `{Path(r['run_folder']).name}` |")


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--steps", default=",".join(str(i) for i in range(len(STEPS))))
    ap.add_argument("--workroot", default="build/bringup")
    ap.add_argument("--preset", type=int, default=-1)
    ap.add_argument("--code", type=int, default=None,
                    help="band-search code given to lock.py (skips its code search)")
    args = ap.parse_args()
    steps = [int(x) for x in args.steps.split(",") if x]
    workroot = Path(args.workroot).resolve()
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda k: run_step(k, workroot, args.preset, args.code), steps))
    results = {}
    for k in range(len(STEPS)):
        p = workroot / f"step{k:02d}" / RESULT
        if p.is_file():
            results[k] = json.loads(p.read_text())
    codes = sorted({r["code_given"] for r in results.values() if r.get("code_given") is not None})
    lines = ["# Bring-up of the closed loop, stand-ins to transistors",
             "",
             "Generated by `python3 benches/bringup.py` (typical corner; schematic, with the blocks",
             "not yet swapped taken from benches/behavioural/, bench-only stand-ins). One row a step;",
             "each step adds its blocks as transistors to those of the steps before it. Each row is",
             "one run of benches/lock.py; its run folder holds the deck, the log and",
             "lock_summary.json. A row marked '(run with earlier stand-ins)' ran with stand-in netlists",
             "that have changed since (its deck's cells_loop.spice does not hold the present ones,",
             "comments aside).",
             ""]
    if codes:
        lines += [f"Rows marked '(given)' ran with `--code {', '.join(map(str, codes))}`: the lock bench's",
                  "code search was skipped and the band-search code was taken as given, so the preset",
                  "code is that code plus the preset, not one step from a searched band-search code.",
                  ""]
    lines += ["| step | blocks added as transistors | band-search code | preset code | start error (deg) | "
              "cycles to lock | cycles to flag | bank code at end | result | run folder |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for k in range(len(STEPS)):
        if k in results:
            lines.append(row(results[k]))
        else:
            added = ", ".join(STEPS[k]) or "(all stand-ins)"
            lines.append(f"| {k} | {added} | - | - | - | - | - | - | not run | - |")
    ran = [k for k in range(len(STEPS)) if k in results]
    lines += ["", f"Steps run: {', '.join(map(str, ran)) or 'none'}; steps not run: "
              f"{', '.join(str(k) for k in range(len(STEPS)) if k not in results) or 'none'}."]
    lines += ["", "Failures met on the way and their fixes (docs/failures/): "
              + ", ".join(n for n in NOTES if (ROOT / "docs" / "failures" / n).is_file()) + "."]
    out = ROOT / "docs" / "results" / "bringup.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
