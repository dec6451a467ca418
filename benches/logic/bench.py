"""The logic bench of iresclk (signoff bench `logic`): the logic's self-checking bench closed
around the model, and the Icarus reset test.

  1. The reset test: tests/cases/rtl/tb_reset.sv with rtl/*.sv in Icarus (four-state): output
     bits that are x or z on any cycle during reset (every input but clk unknown) and in the
     200 cycles after it.
  2. The closed-loop cases of benches/logic/cases.py in cocotb (PyPI cocotb, pinned in
     requirements.txt) with Icarus: iresclk_ctrl around the plant of model/plant.py at the
     typical corner's parameters, fixed seeds, limits by cycle count. The cases watch the
     logic through its pins and its register block alone (so that they run on the routed
     netlist too, --gate).
Prints, as `name = number` (iresclk specification, section Checks, rows logic_failures,
lor_flag, lor_gate, lor_codes_held, band_search_failure, reset_unknowns):
  failures               failed checks of all cases, plus one for each case that did not run to
                         its end (a crash, a missing result) and one when the start counts
                         could not run; a failed check that is a listed miss (the lock flag and
                         lol 5 % and 2 % beyond the lock edge) counts apart, in listed_misses,
                         with each start count above 0, and is printed as a MISS line
  lor_cycles             comparison cycles from the reference stopping to lor, the worst of
                         the loss-of-reference case's stops (a seeded one while locked, one
                         during band search, 32 while locked spread over a ref_tick period and
                         two aimed at ref_tick's level changes), fractional where the stop
                         fell inside a clk_ctl period
  lor_gate_cycles        the same to injection gated off
  lor_code_changes       bank or amplitude code changes after the reference stops: two seeded
                         stops, one while locked and one during band search, make the figure
  out_of_band_flagged    1 when band search reported failure at every reference outside the
                         bank (one step beyond codes 0 and 31, and far below and above it)
  reset_unknown_outputs  output bits that were x or z on any cycle of the reset test
  starts_*               the seeded-start counts (benches/logic/starts.py, START_N starts a set:
                         0.95 and 0.98 of the lock edge, the flag dropped; 1, 2 and 5 % beyond
                         it, the flag risen; above and below), diagnostics, not rows; a count
                         above 0 is a listed miss (a MISS line, counted in listed_misses)
A figure whose case did not run is not printed (its row then fails). Exits non-zero when a
simulation or a case could not run. The figures come from the RTL and the model (no circuit
is simulated), so no corner bears on them: the bench runs once (no_corners in
signoff/iresclk.toml).

Run: python3 benches/logic/bench.py [--workdir DIR] [--plot PNG]
  (workdir defaults to $SIGNOFF_DIR, else build/logic; --plot draws the cold-start plot).
  --gate NETLIST --vcd FILE  instead of the bench: every case on a routed netlist of
                             iresclk_ctrl (the kit's cell models, zero delay), cold_start first
                             with every net dumped to FILE (the flow's power reads the VCD);
                             prints gate_failures (failed checks of all cases). The seeded-start
                             counts are not run there (they deposit the sequencer's state).
Longer sweeps, not part of sign-off (their results are in docs/results/logic.md):
  --sweep-lor N [--sweep-state 1|2] [--sweep-mode spread|steps|window]
                                      the reference stopping at N points, or about each of the
                                      state's first N code steps, on clk edges or inside the
                                      periods of the synchroniser's window (sweep_lor.py);
  --sweep-nolock N [--sweep-corner C] the lock flag over N plant seeds (sweep_nolock.py).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import cost  # noqa: E402
sys.path.insert(0, str(HERE))
from logic_trace import TraceError, result_word  # noqa: E402
import starts  # noqa: E402

cost.report_at_exit()   # the bench's core-seconds as it exits (benches/cost.py)
CASES = ["cold_start", "band_search", "lock_and_lol", "loss_of_reference", "out_of_band",
         "no_lock", "lock_near_edge", "lock_drift", "lock_glitch", "lock_dither", "spi"]
COCOTB_VERSION = "2.1.0"
START_N = 300             # seeded starts a set of the start counts
START_SETS = ((0.95, +1), (0.95, -1), (0.98, +1), (0.98, -1), (1.01, +1), (1.01, -1),
              (1.02, +1), (1.02, -1), (1.05, +1), (1.05, -1))
START_SEED = 5001         # the first plant seed of the start counts


class BenchFailed(RuntimeError):
    pass


def logic_sources() -> list[Path]:
    """The logic's sources (benches/cosim.py: rtl/*.sv, with the bench-only qmon_ctrl stand-in
    while rtl/qmon_ctrl.sv is absent)."""
    return cosim.rtl_sources()


def reset_test(workdir: Path) -> dict:
    """Run tb_reset in Icarus; returns dict(unknown=N, failures=N, checks=N)."""
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "tb_reset.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_reset", "-o", str(vvp),
           f"-I{ROOT / 'tests' / 'cases' / 'rtl'}", str(ROOT / "tests" / "cases" / "rtl" / "tb_reset.sv")]
    cmd += [str(s) for s in logic_sources()]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchFailed(f"reset test: iverilog failed:\n{p.stderr}{p.stdout}")
    p = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    text = p.stdout + p.stderr
    (workdir / "tb_reset.log").write_text(text)
    return parse_reset(text, p.returncode)


def parse_reset(text: str, returncode: int = 0) -> dict:
    """Figures of the reset test's output; BenchFailed when it did not run to its end."""
    if returncode != 0:
        raise BenchFailed(f"reset test: vvp exit {returncode}")
    m = re.search(r"^RESULT tb_reset failures = (\d+) checks = (\d+)\s*$", text, re.M)
    u = re.search(r"^reset_unknown_outputs = (\d+)\s*$", text, re.M)
    if not m or not u:
        raise BenchFailed("reset test: no RESULT or reset_unknown_outputs line")
    return dict(unknown=int(u.group(1)), failures=int(m.group(1)), checks=int(m.group(2)))


def ensure_cocotb() -> None:
    try:
        import cocotb  # noqa: F401
    except ImportError:
        raise BenchFailed(f"cocotb is not installed (pip install cocotb=={COCOTB_VERSION}, "
                          f"as requirements.txt pins it)")
    import cocotb
    if cocotb.__version__ != COCOTB_VERSION:
        raise BenchFailed(f"cocotb {cocotb.__version__} installed, {COCOTB_VERSION} pinned")


def build_logic(workdir: Path, sources: list | None = None, runner=None,
                build_args: tuple = ()):
    """Build iresclk_ctrl for the cocotb cases; returns (runner, build folder). By default the
    RTL under cocotb's Icarus runner; gate_case passes a routed netlist, its cell models and a
    runner that dumps a VCD."""
    ensure_cocotb()
    from cocotb_tools.runner import get_runner
    runner = runner or get_runner("icarus")
    build = workdir / "sim_build"
    runner.build(sources=sources or logic_sources(), hdl_toplevel="iresclk_ctrl", build_dir=build,
                 timescale=("1ns", "1ps"), build_args=["-g2012", *build_args], always=True,
                 log_file=workdir / "build.log")
    return runner, build


def test_logic(workdir: Path, runner, build: Path, module: str = "cases",
               extra: dict | None = None, testcase=None, plusargs: tuple = (),
               name: str = "") -> Path:
    """Run the cocotb cases (or another test module of benches/logic) on a build of
    build_logic; returns the results folder, workdir/results{name} (its cocotb results file
    workdir/results{name}.xml, its log workdir/cases{name}.log)."""
    results = workdir / f"results{name}"
    if results.exists():
        shutil.rmtree(results)
    results.mkdir(parents=True)
    path = [str(HERE), str(ROOT)]
    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    for p in reversed(path):
        if p not in sys.path:
            sys.path.insert(0, p)
    env = {"LOGIC_RESULTS": str(results), "LOGIC_CORNER": "tt", "LOGIC_SEED": "1",
           "COCOTB_RESOLVE_X": "VALUE_ERROR", **(extra or {})}
    xml = workdir / f"results{name}.xml"
    runner.test(test_module=module, hdl_toplevel="iresclk_ctrl", build_dir=build,
                test_dir=workdir, results_xml=str(xml), extra_env=env, seed=1,
                testcase=testcase, plusargs=list(plusargs), log_file=workdir / f"cases{name}.log")
    return results


def run_cases(workdir: Path, module: str = "cases", extra: dict | None = None) -> Path:
    """Build the RTL and run the cocotb cases (or another test module of benches/logic);
    returns the results folder."""
    runner, build = build_logic(workdir)
    return test_logic(workdir, runner, build, module, extra)


CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
VCD_CASE = "cold_start"   # the case whose activity the VCD holds (the flow's power figure)


def gate_case(workdir: Path, netlist: Path, vcd: Path) -> int:
    """Every case of the bench on a routed netlist of iresclk_ctrl with the kit's cell models
    (zero delay, Icarus): first VCD_CASE with every net dumped to vcd (the activity the flow's
    power reads), then the others with no dump. Prints every check and gate_failures (failed
    checks of all cases, a case that did not finish counting one; listed misses apart) and
    returns it; a VCD_CASE that does not finish, an empty VCD, or another case that did not run
    to its end raises BenchFailed after the count is printed."""
    ensure_cocotb()
    if not netlist.is_file():
        raise BenchFailed(f"no netlist {netlist}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [kit / m for m in CELL_MODELS]
    for m in models:
        if not m.is_file():
            raise BenchFailed(f"the kit's cell model {m} is missing")
    if vcd.exists():
        vcd.unlink()
    from cocotb_tools.runner import Icarus

    class IcarusVcd(Icarus):
        """cocotb 2.1.0's Icarus runner ends vvp's command with -none (no dump) unless asked
        for FST, which OpenSTA can't read: this one leaves vvp's default, VCD (iresclk_vcd
        dumps only when given +vcd=FILE)."""

        def _test_command(self):
            return [[a for a in cmd if a != "-none"] for cmd in super()._test_command()]

    runner, build = build_logic(workdir, sources=[netlist, *models, HERE / "vcd_dump.v"],
                                runner=IcarusVcd(), build_args=("-s", "iresclk_vcd"))
    first = test_logic(workdir, runner, build, testcase=VCD_CASE, plusargs=(f"+vcd={vcd}",),
                       name="_vcd")
    f = first / f"{VCD_CASE}.json"
    if not f.is_file():
        raise BenchFailed(f"the case {VCD_CASE} did not run to its end on {netlist} "
                          f"({workdir / 'cases_vcd.log'})")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchFailed(f"no VCD written to {vcd}")
    others = [c for c in CASES if c != VCD_CASE]
    rest = test_logic(workdir, runner, build, testcase=others, name="_rest")
    res = [read_results(first, workdir / "results_vcd.xml", [VCD_CASE]),
           read_results(rest, workdir / "results_rest.xml", others)]
    for r in res:
        for line in r["lines"]:
            print(f"gate {line}", file=sys.stderr)
    failed = sum(r["failures"] for r in res)
    print(f"gate_failures = {failed}")
    print(f"gate_listed_misses = {sum(r['listed_misses'] for r in res)}")
    broken = [c for r in res for c in r["missing"] + r["crashed"]]
    if broken:
        raise BenchFailed(f"on {netlist}, case(s) {', '.join(broken)} did not run to their end "
                          f"({workdir / 'cases_rest.log'})")
    return failed


def read_results(results: Path, xml: Path | None = None, cases=None) -> dict:
    """Checks and figures of every case (of `cases`, default CASES); a case with no result
    file or a failed cocotb test counts as one failure. A failed check marked as a listed miss
    counts in listed_misses, not in failures."""
    out = dict(failures=0, checks=0, listed_misses=0, missing=[], crashed=[], figures={},
               lines=[])
    crashed = set()
    if xml is not None:
        if not xml.is_file():
            raise BenchFailed(f"no cocotb results file {xml}")
        for tc in ET.parse(xml).getroot().iter("testcase"):
            if tc.find("failure") is not None or tc.find("error") is not None:
                crashed.add(tc.get("name"))
    for case in (CASES if cases is None else cases):
        f = results / f"{case}.json"
        if not f.is_file():
            out["missing"].append(case)
            out["failures"] += 1
            continue
        try:
            data = json.loads(f.read_text())
            items = data["checks"]
            figs = data["figures"]
        except (ValueError, KeyError) as exc:
            raise BenchFailed(f"{f}: garbled result ({exc})")
        if not items:
            out["failures"] += 1
            out["lines"].append(f"FAIL: {case}: ran no check")
        for it in items:
            try:
                word = result_word(it)
                line = f"{word}: {case}: {it['what']}"
            except (KeyError, TypeError, AttributeError, TraceError) as exc:
                raise BenchFailed(f"{f}: garbled check ({exc!r})")
            out["checks"] += 1
            out["failures"] += word == "FAIL"
            out["listed_misses"] += word == "MISS"
            out["lines"].append(line)
        out["figures"].update(figs)
    for name in sorted(crashed):
        if name not in out["missing"]:
            out["failures"] += 1
        out["crashed"].append(name)
    return out


def sweep(workdir: Path, n: int, state: int = 2, mode: str = "spread") -> int:
    """The loss-of-reference sweep (benches/logic/sweep_lor.py): prints its summary."""
    if n < 1:
        raise SystemExit("--sweep-lor needs N >= 1")
    results = run_cases(workdir, "sweep_lor", {"LOGIC_SWEEP_N": str(n),
                                               "LOGIC_SWEEP_STATE": str(state),
                                               "LOGIC_SWEEP_MODE": mode})
    f = results / "sweep_lor.json"
    if not f.is_file():
        print(f"logic: the sweep did not run to its end (see {workdir / 'cases.log'})", file=sys.stderr)
        return 1
    rows = json.loads(f.read_text())
    try:
        summary = lor_summary(rows, n, mode)
    except BenchFailed as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    for r in rows:
        where = (f"cycle {r['offset']} of state {state}" if mode == "spread" else
                 f"{r['stop_from_step']:+d} edges from the step at row {r['step_edge']}"
                 + (f", {r['stop_fraction']:.2f} into the period" if mode == "window" else "")
                 + f" ({r['code_before_step']} to {r['code_without_stop']})")
        print(f"stop at {where}: lor after {r['lor']} comparison cycles, {r['changes']} code "
              f"changes, code {r['code_after']} at the end", file=sys.stderr)
    for k, v in summary.items():
        print(f"{k} = {v}", file=sys.stderr if isinstance(v, str) else sys.stdout)
    return 0


def lor_summary(rows: list, n: int, mode: str = "spread") -> dict:
    """Figures of the loss-of-reference sweep (rows of sweep_lor.json): spread, n stops; steps,
    7 stops about each of n steps, and of the stops that moved a code, those that moved it
    once to the value of the run without a stop, and their offsets from the step. BenchFailed
    when a stop is missing, has no lor, or a row is garbled."""
    nfrac = len(os.environ.get("LOGIC_SWEEP_FRACS", "0,0.25,0.5,0.75").split(","))
    want = {"spread": n, "steps": 7 * n, "window": 5 * nfrac * n}.get(mode)
    if want is None:
        raise BenchFailed(f"unknown sweep mode {mode!r}")
    try:
        if len(rows) != want or any(r["lor"] is None for r in rows):
            raise BenchFailed(f"the sweep has {len(rows)} stops ({want} expected) or a stop "
                              f"with no lor")
        out = {}
        if mode in ("steps", "window"):
            landed = [r for r in rows if r["changes"]]
            out["sweep_steps"] = n
            out["sweep_steps_landed_as_without_stop"] = sum(
                1 for r in landed if r["changes"] == 1 and r["code_after"] == r["code_without_stop"])
            out["sweep_step_offsets_with_changes"] = ",".join(
                f"{d:+d}" for d in sorted({r["stop_from_step"] for r in landed}))
        if mode == "window":
            out["sweep_steps_on_decisions_after_stop"] = sum(
                r["steps_on_decisions_after_stop"] for r in rows)
        out["sweep_stops"] = len(rows)
        out["sweep_lor_cycles_max"] = max(r["lor"] for r in rows)
        out["sweep_code_changes"] = sum(r["changes"] for r in rows)
        out["sweep_stops_with_changes"] = sum(1 for r in rows if r["changes"])
    except (KeyError, TypeError) as exc:
        raise BenchFailed(f"the sweep's rows are garbled ({exc!r})")
    return out


def sweep_nolock(workdir: Path, n: int, corner: str = "tt") -> int:
    """The lock flag over n plant seeds (benches/logic/sweep_nolock.py) with the model's
    parameters of `corner`: prints its summary."""
    if n < 1:
        raise SystemExit("--sweep-nolock needs N >= 1")
    results = run_cases(workdir, "sweep_nolock", {"LOGIC_SWEEP_N": str(n), "LOGIC_CORNER": corner})
    f = results / "sweep_nolock.json"
    if not f.is_file():
        print(f"logic: the sweep did not run to its end (see {workdir / 'cases.log'})", file=sys.stderr)
        return 1
    rows = json.loads(f.read_text())
    try:
        summary = nolock_summary(rows, n)
    except BenchFailed as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1
    for r in rows:
        print(f"seed {r['seed']} {r['kind']:7s} side {r['side']:+d}: lock at {r['lock_cmp']}, "
              f"high {r['lock_high_cmp']}, lol at {r['lol_cmp']}, plant locked "
              f"{r['plant_ever_locked']}", file=sys.stderr)
    print(f"sweep_corner = {corner}", file=sys.stderr)
    for k, v in summary.items():
        print(f"{k} = {v}")
    return 0


def nolock_summary(rows: list, n: int) -> dict:
    """Figures of the lock flag sweep: n no-lock runs and n runs one code off (rows of
    sweep_nolock.json); BenchFailed when a run is missing or a row is garbled."""
    try:
        nl = [r for r in rows if r["kind"] == "no_lock"]
        lk = [r for r in rows if r["kind"] == "lock"]
        out = dict(sweep_seeds=n,
                   sweep_nolock_plant_locked=sum(int(r["plant_ever_locked"]) for r in nl),
                   sweep_nolock_flag_rose=sum(1 for r in nl if r["lock_high_cmp"] > 0),
                   sweep_nolock_flag_high_cmp_max=max((r["lock_high_cmp"] for r in nl), default=0),
                   sweep_lock_plant_not_locked=sum(1 - int(r["plant_locked_end"]) for r in lk))
        flags = [r["lock_cmp"] for r in lk]
    except (KeyError, TypeError) as exc:
        raise BenchFailed(f"the sweep's rows are garbled ({exc!r})")
    if len(nl) != n or len(lk) != n:
        raise BenchFailed(f"the sweep has {len(nl)} no-lock and {len(lk)} lock runs, {n} each expected")
    out["sweep_lock_flag_missing"] = sum(1 for x in flags if x is None)
    got = [x for x in flags if x is not None]
    if got:
        out["sweep_lock_flag_cmp_min"] = min(got)
        out["sweep_lock_flag_cmp_max"] = max(got)
    return out


def start_counts(workdir: Path, figs: dict, n: int = START_N) -> dict:
    """The seeded-start counts (benches/logic/starts.py) at the codes and lock edges that the
    case no_lock measured (its figures); {figure name: count}. BenchFailed when those figures
    are missing or the replay fails."""
    try:
        code = int(figs["held_bank_code"])
        amp = int(figs["held_amp_code"])
        f_code = float(figs["held_code_f_hz"])
        edges = {+1: float(figs["lock_edge_above_hz"]), -1: float(figs["lock_edge_below_hz"])}
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchFailed(f"the start counts need the case no_lock's codes and edges ({exc!r})")
    sys.path.insert(0, str(ROOT))
    from model.plant import Plant, load_params
    fc = {code: f_code}
    try:
        res = starts.counts(workdir / "starts", Plant, load_params("tt"), fc, code, amp, edges,
                            START_SETS, n, START_SEED)
    except (starts.StartsError, OSError, subprocess.SubprocessError, cosim.CosimError) as exc:
        raise BenchFailed(f"the start counts could not run: {exc}")
    out = {}
    for (ratio, sign), d in res.items():
        if d["runs"] != n:
            raise BenchFailed(f"start counts: {d['runs']} runs at {ratio}, {sign:+d} ({n} asked)")
        if (ratio < 1.0) != (d["plant_locked"] == n) or (ratio > 1.0 and d["plant_locked"]):
            raise BenchFailed(f"start counts at {ratio} of the edge: the plant locked in "
                              f"{d['plant_locked']} of {n} (every one inside, none beyond)")
        out[starts.figure_name(ratio, sign)] = d["count"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    ap.add_argument("--plot", default=None)
    ap.add_argument("--sweep-lor", type=int, default=0, metavar="N",
                    help="instead of the bench: the reference stops at N points of the band search")
    ap.add_argument("--sweep-state", type=int, default=2, choices=(1, 2),
                    help="the sweep's sequencer state: 2 band search, 1 amplitude loop")
    ap.add_argument("--sweep-mode", default="spread", choices=("spread", "steps", "window"),
                    help="--sweep-lor: N stops spread over the state, 7 stops about each of "
                         "its first N code steps, or 20 inside the synchroniser's window about "
                         "each (5 periods, 4 points each)")
    ap.add_argument("--sweep-nolock", type=int, default=0, metavar="N",
                    help="instead of the bench: the lock flag just outside the lock range and one "
                         "step off, over N plant seeds")
    ap.add_argument("--sweep-corner", default="tt", choices=("tt", "slow", "fast"),
                    help="the model's parameter file for --sweep-nolock (the bench itself: tt)")
    ap.add_argument("--gate", default=None, metavar="NETLIST",
                    help="instead of the bench: every case on this routed netlist")
    ap.add_argument("--vcd", default=None, metavar="FILE", help="with --gate: the VCD to write")
    args = ap.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if args.gate:
        if not args.vcd:
            raise SystemExit("--gate needs --vcd FILE")
        try:
            gate_case(workdir, Path(args.gate).resolve(), Path(args.vcd).resolve())
        except (BenchFailed, OSError, subprocess.SubprocessError) as exc:
            print(f"logic: the gate-level case could not run: {exc}", file=sys.stderr)
            return 1
        return 0
    if args.sweep_nolock:
        return sweep_nolock(workdir, args.sweep_nolock, args.sweep_corner)
    if args.sweep_lor:
        return sweep(workdir, args.sweep_lor, args.sweep_state, args.sweep_mode)
    status = 0
    try:
        rst = reset_test(workdir / "reset")
    except (BenchFailed, subprocess.TimeoutExpired, OSError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        rst = None
        status = 1
    try:
        results = run_cases(workdir)
        res = read_results(results, workdir / "results.xml")
    except (BenchFailed, OSError, subprocess.SubprocessError) as exc:
        print(f"logic: the cases could not run: {exc}", file=sys.stderr)
        res = None
        status = 1
    failures = 0
    if rst is not None:
        failures += rst["failures"]
    else:
        failures += 1
    if res is not None:
        for line in res["lines"]:
            print(line, file=sys.stderr)
        for case in res["missing"]:
            print(f"logic: case {case} did not run to its end (no result)", file=sys.stderr)
        for case in res["crashed"]:
            print(f"logic: case {case} raised an error (see {workdir / 'cases.log'})", file=sys.stderr)
        if res["missing"] or res["crashed"]:
            status = 1
        failures += res["failures"]
        print(f"logic: {res['checks']} checks in {len(CASES)} cases, {res['listed_misses']} "
              f"of them listed misses (MISS lines, not counted in failures; the seeded-start "
              f"counts' misses follow)", file=sys.stderr)
    else:
        failures += len(CASES)
    # the seeded-start counts (not rows): a set whose count is above 0 is a listed miss; counts
    # that could not run are one failure, and no count is printed
    counts, start_misses = None, 0
    if res is not None:
        try:
            counts = start_counts(workdir, res["figures"])
        except BenchFailed as exc:
            print(f"logic: {exc}", file=sys.stderr)
            status = 1
            failures += 1
        else:
            for name, v in counts.items():
                if v > 0:
                    start_misses += 1
                    print(f"MISS: starts: {name} = {v} of {START_N} (a listed miss)",
                          file=sys.stderr)
    print(f"failures = {failures}")
    if res is not None:
        print(f"listed_misses = {res['listed_misses'] + start_misses}")
    if res is not None:
        f = res["figures"]
        for key in ("lor_cycles", "lor_gate_cycles", "lor_code_changes", "out_of_band_flagged"):
            if key in f:
                print(f"{key} = {f[key]}")
        for key in sorted(f):
            if key not in ("lor_cycles", "lor_gate_cycles", "lor_code_changes", "out_of_band_flagged"):
                print(f"{key} = {f[key]:.6g}" if isinstance(f[key], float) else f"{key} = {f[key]}")
    if rst is not None:
        print(f"reset_unknown_outputs = {rst['unknown']}")
    if counts is not None:
        print(f"starts_a_set = {START_N}")
        for name, v in counts.items():
            print(f"{name} = {v}")
    if args.plot and res is not None and "cold_start" not in res["missing"]:
        sys.path.insert(0, str(HERE))
        import plot_coldstart
        try:
            run = workdir.relative_to(ROOT).as_posix()
        except ValueError:
            run = str(workdir)
        plot_coldstart.draw(results / "cold_start.json", Path(args.plot), run=run)
    return status


if __name__ == "__main__":
    sys.exit(main())
