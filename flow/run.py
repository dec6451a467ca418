"""The logic's flow (signoff bench `flow`): iresclk_ctrl through the kit's stock OpenROAD flow
and judged on what it leaves.

  1. OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk with
     flow/iresclk_ctrl.sdc): synthesis (Yosys, read_slang), floorplan, placement, clock tree
     (on PLACE_CORES threads at most), routing, the platform's metal fill of Metal1 to
     TopMetal2 over the whole die (OpenROAD's density_fill through the flow's hook,
     flow/density_fill.tcl, with the kit's filler limits, flow/fill.json), the final GDS.
  2. The front-end fill: the kit's own filler (its KLayout script filler.py, Activ and
     GatPoly only) on that GDS, which it fills inside a seal ring's hole: a frame on EdgeSeal
     along the die's edge is drawn into a scratch copy for it and taken out of its output
     again (frontend_fill), 6_final_fill.gds; steps 3 and 5 judge that GDS.
  3. Timing (flow/sta.tcl in openroad, one session a corner): the routed database with the
     flow's OpenRCX parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     Liberty, the SDC with its 5 % derate, and again with the parasitics extracted with the
     metal fill grounded (flow/fill_rc.tcl: the flow's extraction does not see the fill;
     grounded, it bounds what the floating fill adds); the worst setup and hold slack of the
     four. The slow session also writes the routed netlist as CDL for LVS.
  4. Power: the logic bench on the routed netlist in Icarus with the kit's cell models
     (benches/logic/bench.py --gate: every case, cold_start into its VCD), read by OpenSTA at
     the typical Liberty (1.20 V, 25 C) with the flow's parasitics.
  5. The kit's KLayout DRC deck on the filled GDS (run_drc.py: every rule table in one
     process, the antenna deck, the density deck; the extra rules, sg13g2_maximal.drc, in
     up to EXTRA_PARTS processes of flow/drc_split.py), and its LVS deck (run_lvs.py
     --run_mode=deep) of that GDS against the CDL (the flow's own `make lvs` fails as
     installed).
Steps 3 to 5 run side by side once the fill exists: the DRC's processes on all threads but
one, the others one after another on the last (see schedule()).
Prints, as `name = number` (iresclk specification, section Checks, rows flow_setup,
flow_hold, flow_route, flow_drc, flow_lvs, logic_power):
  setup_slack_ns, hold_slack_ns   worst over both corners, with and without the fill, every
                                  path group
  route_violations                the detailed router's last count
  drc_errors                      every item of every DRC report, whatever its rule (see
                                  count_drc); drc_antenna and drc_density are the antenna
                                  deck's and the density rules' shares of it
  lvs_errors                      unmatched items of the LVS
  power_mw                        typical, at 109.375 MHz
and unconstrained_endpoints, gate_failures, unannotated_pins and cells beside them (no
power_mw unless the gate-level run passed and every pin has its activity, no slack while an
endpoint is unconstrained or the count of unconstrained endpoints is missing). A step that
can't run, or a report that can't be read, ends the bench with a non-zero exit and no figure;
so does a DRC report that holds no rule, a rule that a deck's log says it ran and its report
lacks, or a density deck whose report and table of densities disagree (check_rules,
check_density).
Each step's wall time, core time and threads go to the standard error and to profile.csv
in the run folder (the flow's own stages from its logs), and so do each timing session's
slacks, each layer's global density from the density deck's table, and the items of each
rule that has any.
No corner of the transistor models bears on it (no_corners in signoff/iresclk.toml).

Run: python3 flow/run.py [--workdir DIR] [--cores N] [--plot PNG]
  (workdir defaults to $SIGNOFF_DIR, else build/flow; N threads at most at any time, for
  openroad, the DRC's processes and the rest, default 2; --plot draws the routed logic from
  the filled GDS).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402

cost.report_at_exit()

DESIGN = "iresclk_ctrl"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIB = PDK / "libs.ref/sg13g2_stdcell/lib"
LIBS = {"slow": LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "typ": LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"}
CELL_CDL = PDK / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KLAYOUT_TECH = PDK / "libs.tech/klayout/tech"
SDC = HERE / "iresclk_ctrl.sdc"
ORFS_LOGS = "orfs/logs/ihp-sg13g2/" + DESIGN + "/base"
# a step that runs longer than this is a failure, not a figure (the longest takes about 6
# minutes on 2 threads)
STEP_LIMIT_S = 1800
# The kit's front-end filler (its KLayout script filler.py, which runs the macro
# sg13g2_filler_ActGatP.lym): it fills Activ and GatPoly inside a seal ring's hole
# (EdgeSeal.holes), so it runs on a scratch copy of the final GDS that holds a frame on
# EdgeSeal (39/0) along the die's edge, FRAME_UM wide, and the frame is taken out of its
# output again (frontend_fill).
FILLER = KLAYOUT_TECH / "scripts/filler.py"
EDGESEAL = (39, 0)
FILLER_LAYERS = {(1, 22), (5, 22)}    # Activ:filler and GatPoly:filler
# half the filler's widest space to other filler (GFil.c, 0.80 um; AFil.b, 0.42 um), so that
# a neighbour's fill across the block's edge keeps the space too
FRAME_UM = 0.4
# The kit's extra-rule deck, run in parts of its own (flow/drc_split.py): in one process it
# took 6 minutes on one thread (361 s, and 391 s in the kit's own parallel run, run_drc.py
# --mp=4, whose other decks end well before it), and it can start only once the final GDS
# exists; in 4 parts side by side, 91 to 106 s each (docs/results/flow.md).
EXTRA_DECK = KLAYOUT_TECH / "drc/rule_decks/sg13g2_maximal.drc"
# Its parts at most: the latch-up rule LU.a alone (200 steps of growing the NWell ties by
# 0.1 um inside the NWell) takes 1.5 to 2 minutes, which no cut shortens; the rest in the
# other parts finishes beside it.
EXTRA_PARTS = 4
# Synthesis, placement and the clock tree run on 2 threads at most: on 8 the global placer's
# OpenMP threads spun, 36 s and 180 core-seconds for its two runs where 2 threads took 10 s
# and 15 (the bench under signoff at 2229f12, the machine shared), and routing is what
# gains from more (detailed routing 92 s on 8 threads, 178 s on 2).
PLACE_CORES = 2


class FlowFailed(RuntimeError):
    pass


class Profile:
    """Each step's wall time, core time (its process and every child it waited for) and
    threads, for the bench's profile."""

    def __init__(self):
        self.t0 = time.monotonic()
        self.rows: list[dict] = []
        self.lock = threading.Lock()

    def add(self, name: str, threads: int, start: float, end: float, cpu_s: float) -> None:
        with self.lock:
            self.rows.append(dict(step=name, threads=threads, start_s=start - self.t0,
                                  wall_s=end - start, core_s=cpu_s))

    def write(self, path: Path, stages: list[dict]) -> list[str]:
        rows = sorted(self.rows, key=lambda r: r["start_s"])
        lines = ["step,threads,start_s,wall_s,core_s"]
        lines += [f"{r['step']},{r['threads']},{r['start_s']:.1f},{r['wall_s']:.1f},{r['core_s']:.1f}"
                  for r in rows]
        lines += [f"orfs:{s['step']},{s['threads']},,{s['wall_s']:.1f},{s['core_s']:.1f}"
                  for s in stages]
        path.write_text("\n".join(lines) + "\n")
        return lines


PROFILE = Profile()


def run(cmd: list, log: Path, env: dict | None = None, cwd: Path | None = None,
        name: str | None = None, threads: int = 1, ok: tuple = (0,)) -> int:
    """Runs one step with its output in log and records it in the profile; an exit code
    outside ok, or a time-out, is a failure. Returns the exit code."""
    start = time.monotonic()
    killed = threading.Event()
    with open(log, "w") as f:
        try:
            p = subprocess.Popen([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT,
                                 env={**os.environ, **(env or {})}, cwd=cwd,
                                 start_new_session=True)
        except OSError as exc:
            raise FlowFailed(f"{cmd[0]} could not start: {exc}")

        def kill():
            killed.set()
            try:
                os.killpg(p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass

        timer = threading.Timer(STEP_LIMIT_S, kill)
        timer.start()
        try:
            # wait4 gives the step's own core time (its children's included)
            _, status, usage = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
    PROFILE.add(name or Path(str(cmd[0])).name, threads, start, time.monotonic(),
                usage.ru_utime + usage.ru_stime)
    if killed.is_set():
        raise FlowFailed(f"{Path(str(cmd[0])).name} did not finish in {STEP_LIMIT_S} s (log {log})")
    if p.returncode not in ok:
        raise FlowFailed(f"{Path(str(cmd[0])).name} exited {p.returncode} (log {log})")
    return p.returncode


def flow(work: Path, cores: int) -> Path:
    """The stock flow from the RTL to 6_final.gds; returns its results folder. Two calls of
    make: synthesis to the clock tree on PLACE_CORES threads at most, then routing to the GDS
    on `cores` (see PLACE_CORES)."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowFailed("FLOW_HOME does not hold OpenROAD-flow-scripts")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    for name, n, target in (("flow_place", min(cores, PLACE_CORES), ["cts"]),
                            ("flow_route", cores, [])):
        # OpenMP's threads too (signoff sets 1 for its benches), so that a run by hand and
        # one under signoff place with the same threads
        run(["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
             f"WORK_HOME={orfs}", f"NUM_CORES={n}", *target], work / f"{name}.log",
            env={"TMPDIR": "/tmp", "OMP_NUM_THREADS": str(n)}, cwd=orfs, name=name, threads=n)
    res = orfs / "results/ihp-sg13g2" / DESIGN / "base"
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        if not (res / f).is_file():
            raise FlowFailed(f"the flow left no {f} in {res}")
    return res


def layer_counts(gds: Path) -> dict:
    """(layer, datatype): the number of shapes of a GDS's one top cell, its hierarchy
    flattened; a GDS that can't be read or has no single top cell is an error."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as exc:
        raise FlowFailed(f"{gds.name} can't be read ({exc})")
    if len(ly.top_cells()) != 1:
        raise FlowFailed(f"{gds.name} has {len(ly.top_cells())} top cells, not one")
    top = ly.top_cell()
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        n = sum(1 for _ in top.begin_shapes_rec(li).each())
        if n:
            out[(info.layer, info.datatype)] = n
    return out


def frame(gds: Path, out: Path) -> None:
    """A copy of the final GDS with a frame on EdgeSeal along the die's edge (the die is
    the flow's outline, 189/4, and the layout's extent), FRAME_UM wide: its hole is what the
    kit's filler fills. A GDS that already holds EdgeSeal or filler shapes, or whose extent
    is not its outline, is an error."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    for lay in (EDGESEAL, *FILLER_LAYERS):
        li = ly.find_layer(*lay)
        if li is not None and not top.begin_shapes_rec(li).at_end():
            raise FlowFailed(f"{gds.name} already holds shapes on {lay[0]}/{lay[1]}")
    li = ly.find_layer(189, 4)
    die = kdb.Region(top.begin_shapes_rec(li)).bbox() if li is not None else kdb.Box()
    if die.empty() or die != top.bbox():
        raise FlowFailed(f"{gds.name}: its outline {die} is not its extent {top.bbox()}")
    m = int(round(FRAME_UM / ly.dbu))
    top.shapes(ly.layer(*EDGESEAL)).insert(kdb.Region(die) - kdb.Region(die.enlarged(-m, -m)))
    ly.write(str(out))


def unframe(gds: Path, out: Path) -> None:
    """The filler's output without the frame (every EdgeSeal shape of the top cell)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*EDGESEAL)).clear()
    ly.write(str(out))


def check_frontend_fill(before: dict, after: dict) -> None:
    """The front-end fill added shapes on Activ:filler and GatPoly:filler and changed no other
    layer (shape counts of layer_counts, before and after)."""
    changed = sorted(k for k in set(before) | set(after)
                     if k not in FILLER_LAYERS and before.get(k) != after.get(k))
    if changed:
        raise FlowFailed(f"the front-end fill changed layers {changed}")
    empty = sorted(k for k in FILLER_LAYERS if not after.get(k))
    if empty:
        raise FlowFailed(f"the front-end fill drew nothing on {empty}")


def frontend_fill(work: Path, res: Path) -> Path:
    """The kit's filler (filler.py, Activ and GatPoly only) on the flow's final GDS, which
    holds the platform's metal fill already: 6_final_fill.gds, the GDS that the DRC and the
    LVS judge."""
    out = work / "6_final_fill.gds"
    framed = work / "6_final_framed.gds"
    filled = work / "6_final_framed_filled.gds"
    for f in (out, framed, filled):
        if f.exists():
            f.unlink()
    before = layer_counts(res / "6_final.gds")
    frame(res / "6_final.gds", framed)
    # filler.py finds its macro under $PDK_ROOT/$PDK
    run(["klayout", "-n", "sg13g2", "-zz", "-r", FILLER, "-rd", f"output_file={filled}",
         "-rd", "no_metal", "-rd", "no_topmetal", framed], work / "frontend_fill.log",
        env={"PDK_ROOT": str(PDK.parent), "PDK": PDK.name}, name="frontend_fill")
    if not filled.is_file():
        raise FlowFailed("the kit's filler wrote no GDS")
    unframe(filled, out)
    check_frontend_fill(before, layer_counts(out))
    framed.unlink()
    filled.unlink()
    return out


def fill_rc(work: Path, res: Path) -> Path:
    """flow/fill_rc.tcl: the routed design's parasitics with the metal fill grounded."""
    rules = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/rcx_patterns.rules"
    spef = work / "6_final_fill.spef"
    if spef.exists():
        spef.unlink()
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", HERE / "fill_rc.tcl"],
        work / "fill_rc.log", name="fill_rc",
        env={"FLOW_RESULTS": str(res), "RCX_RULES": str(rules), "FILL_SPEF": str(spef)})
    if not spef.is_file():
        raise FlowFailed("the extraction with the fill grounded wrote no SPEF")
    return spef


def source() -> str:
    """The commit the run is made from, and whether the tree holds changes of rtl/ or flow/
    beyond it (written into the run folder, for flow/logic_current.py's file)."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "rtl", "flow"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit (not a checkout)"
    return f"commit {head}" + (" with uncommitted changes in rtl/ or flow/" if dirty else "")


def orfs_stages(logs: Path, cores: int) -> list[dict]:
    """The flow's stages from its logs' last lines ('Elapsed time: M:SS.ss ... CPU time: user
    U sys S'), in the order they ran, with the threads flow() gave them; a log without that
    line is left out of the profile."""
    out = []
    for log in sorted(logs.glob("[0-9]_*.log")):
        m = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user "
                       r"([\d.]+) sys ([\d.]+)", log.read_text(errors="replace"))
        if m:
            h, mi, s, u, sy = m[-1]
            threads = min(cores, PLACE_CORES) if log.stem[0] in "1234" else cores
            out.append(dict(step=log.stem, threads=threads,
                            wall_s=int(h or 0) * 3600 + int(mi) * 60 + float(s),
                            core_s=float(u) + float(sy)))
    return out


def route_violations(text: str) -> int:
    """The detailed router's last violation count (its log's last DRT-0199 line)."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise FlowFailed("the router's log has no violation count")
    return int(counts[-1])


def sta(work: Path, res: Path, corner: str, extra: dict | None = None,
        name: str | None = None) -> dict:
    """flow/sta.tcl at one corner (its files sta_NAME.*, NAME the corner unless given);
    returns the numbers it wrote (seconds, watts, counts)."""
    name = name or corner
    out = work / f"sta_{name}.txt"
    if out.exists():
        out.unlink()
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", HERE / "sta.tcl"],
        work / f"sta_{name}.log",
        env={"FLOW_RESULTS": str(res), "STA_CORNER": corner, "STA_LIB": str(LIBS[corner]),
             "IRESCLK_SDC": str(SDC), "STA_OUT": str(out), **(extra or {})},
        name=f"sta_{name}")
    if not out.is_file():
        raise FlowFailed(f"the {name} session wrote no {out}")
    return read_sta(out.read_text())


def read_sta(text: str) -> dict:
    """flow/sta.tcl's lines 'name number'; any other line, or a number that is not finite
    (OpenSTA's INF where no path is constrained), is an error."""
    vals = {}
    for line in text.splitlines():
        k, _, v = line.partition(" ")
        try:
            vals[k] = float(v)
        except ValueError:
            raise FlowFailed(f"unreadable line {line!r} from the timing session")
        if not math.isfinite(vals[k]):
            raise FlowFailed(f"{k} is {v} in the timing session (nothing constrained)")
    return vals


def timing(sessions: dict) -> dict:
    """Worst setup and hold slack (ns) over the timing sessions (name: its numbers; both
    corners, with the flow's parasitics and with the fill grounded) and the largest count of
    unconstrained endpoints; no session, or a session that did not write one of them, is an
    error (a count that is missing is not 0)."""
    if not sessions:
        raise FlowFailed("no timing session")
    out = {}
    for k in ("setup_slack_ns", "hold_slack_ns", "unconstrained_endpoints"):
        missing = [c for c, v in sessions.items() if k not in v]
        if missing:
            raise FlowFailed(f"the {' and '.join(missing)} timing session did not report {k}")
    for k in ("setup_slack_ns", "hold_slack_ns"):
        out[k] = min(v[k] for v in sessions.values()) * 1e9
    n = [v["unconstrained_endpoints"] for v in sessions.values()]
    if any(x < 0 or x != int(x) for x in n):
        raise FlowFailed(f"unconstrained endpoints {n} are not counts")
    out["unconstrained_endpoints"] = int(max(n))
    return out


def gate_and_power(work: Path, res: Path) -> dict:
    """The logic bench on the routed netlist (its VCD), then the power at typical from it."""
    vcd = work / "gate" / "cold_start.vcd"
    (work / "gate").mkdir(exist_ok=True)
    run([sys.executable, ROOT / "benches/logic/bench.py", "--workdir", work / "gate",
         "--gate", res / "6_final.v", "--vcd", vcd], work / "gate.log", name="gate")
    m = re.findall(r"^gate_failures = (\d+)$", (work / "gate.log").read_text(), re.M)
    if not m:
        raise FlowFailed(f"the gate-level run printed no result ({work / 'gate.log'})")
    figs = {"gate_failures": int(m[-1])}
    typ = sta(work, res, "typ", {"STA_VCD": str(vcd)})
    if "power_w" not in typ:
        raise FlowFailed("the power session did not report power")
    act = (work / "sta_typ.txt.activity").read_text()
    m = re.search(r"unannotated\s+(\d+)", act)
    if not m:
        raise FlowFailed("the power session did not report its activity annotation")
    figs["unannotated_pins"] = int(m.group(1))
    figs["power_mw"] = typ["power_w"] * 1e3
    return figs


# The kit's DRC runs but the extra rules, each a run_drc.py of its own with its own folder
# (name, switches, the deck logs it leaves): every rule table in one KLayout process (run_drc.py
# with one worker runs them as 'main', deriving the layers once: about 2 minutes, where one
# process a table took 8 minutes of cores), the antenna deck and the density deck.
DRC_RUNS = [("main", ["--disable_extra_rules", "--no_density"], ["main"]),
            ("antenna", ["--antenna_only"], ["antenna"]),
            ("density", ["--density_only"], ["density"])]


def drc_shares(cores: int) -> tuple[int, int]:
    """(KLayout processes at once, parts of the extra-rule deck) for the DRC's share of
    `cores` threads: the rule tables' run beside the extra-rule deck in up to EXTRA_PARTS
    parts, one thread each, the antenna and density decks (37 and 17 s) after them where
    there are not threads for all; on one thread, one after another."""
    return max(1, cores), min(EXTRA_PARTS, max(1, cores - 1))


# Rules that the kit's decks run but write into their report only when they find something
# (so a clean run leaves no category for them): in the rule tables MIM.gR (a chip's total MIM
# area over its maximum) and Seal.l (shapes outside a seal ring, judged only where there is
# one); in the density deck every density rule, global and local, which check_density judges
# against the deck's own table of densities in its log instead.
DENSITY_GLOBAL = {"AFil.g": ("Activ", "min"), "AFil.g1": ("Activ", "max"),
                  "GFil.g": ("GatPoly", "min"),
                  **{f"M{n}.{r}": (f"Metal{n}", lim) for n in range(1, 6)
                     for r, lim in (("j", "min"), ("k", "max"))},
                  **{f"TM{n}.{r}": (f"TopMetal{n}", lim) for n in (1, 2)
                     for r, lim in (("c", "min"), ("d", "max"))},
                  "LBE.i": ("LBE", "max")}
# over any window of 800 x 800 um inside the chip
DENSITY_LOCAL = ("AFil.g2", "AFil.g3", *(f"M{n}Fil.{r}" for n in range(1, 6) for r in "hk"))
FINDINGS_ONLY = {"main": {"MIM.gR", "Seal.l"},
                 "antenna": set(),
                 "density": set(DENSITY_GLOBAL) | set(DENSITY_LOCAL)}


def drc(work: Path, gds: Path, cores: int) -> dict:
    """The kit's DRC deck on the filled GDS in KLayout processes of one thread each, side by
    side (drc_shares): every rule table, the antenna deck and the density deck (DRC_RUNS,
    each a run_drc.py) and the extra-rule deck in parts (extra_part). A run that does not
    finish, a deck that failed or left no log, a report that can't be read or holds no rule,
    a rule that a deck's log says it ran and its report lacks (check_rules), or a density
    deck whose report and table disagree (check_density) is an error. Returns count_drc's
    figures over every report, with the density deck's table."""
    out = work / "drc"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir()
    slots, parts = drc_shares(cores)
    import drc_split
    try:
        decks = drc_split.write_parts(EXTRA_DECK, out / "extra_decks", parts)
    except drc_split.SplitFailed as exc:
        raise FlowFailed(f"the extra-rule deck could not be cut into parts: {exc}")
    table = {}

    def kit_run(name: str, switches: list, logs: list) -> Path:
        folder = out / name
        log = work / f"drc_{name}.log"
        # run_drc.py exits 1 when it finds violations: a finished run says so in its log
        run([sys.executable, KLAYOUT_TECH / "drc/run_drc.py", f"--path={gds}",
             f"--topcell={DESIGN}", f"--run_dir={folder}", "--mp=1", "--density_thr=1",
             *switches], log, name=f"drc_{name}", ok=(0, 1))
        check_drc_run(log.read_text(errors="replace"), folder, gds.stem, logs)
        report = folder / f"{gds.stem}_{DESIGN}_{logs[0]}.lyrdb"
        if not report.is_file():
            raise FlowFailed(f"the DRC run {name} left no report {report.name}")
        text = (folder / f"{gds.stem}_{DESIGN}_{logs[0]}.log").read_text(errors="replace")
        check_rules(name, text, report)
        if name == "density":
            table.update(check_density(text, report))
        return report

    jobs = [lambda r=r: kit_run(*r) for r in DRC_RUNS[:1]]
    jobs += [lambda k=k, d=d: extra_part(out, gds, k, d) for k, d in enumerate(decks)]
    jobs += [lambda r=r: kit_run(*r) for r in DRC_RUNS[1:]]
    with ThreadPoolExecutor(slots) as pool:
        futures = [pool.submit(j) for j in jobs]
        errors = [f.exception() for f in futures if f.exception() is not None]
    if errors:
        raise errors[0]
    figs = count_drc([f.result() for f in futures])
    figs["density_table"] = table
    return figs


def extra_part(out: Path, gds: Path, k: int, deck: Path) -> Path:
    """Part k of the kit's extra-rule deck (flow/drc_split.py) in one KLayout process, with
    the switches that run_drc.py gives the deck (deep mode, one thread, the recommended
    rules on). The part must end with the deck's own closing line, and its report must hold
    every rule of the part. Returns the report."""
    import drc_split
    name = f"{gds.stem}_{DESIGN}_sg13g2_maximal_{k + 1}"
    # absolute paths: the deck writes its report where KLayout resolves it, not here
    out, gds, deck = out.resolve(), gds.resolve(), deck.resolve()
    report, log = out / f"{name}.lyrdb", out / f"{name}.log"
    run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"topcell={DESIGN}",
         "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "run_mode=deep",
         "-rd", "threads=1", "-rd", "no_recommended=false"],
        out / f"{name}.out", name=f"drc_extra_{k + 1}")
    if not log.is_file() or "DRC run for maximum ruleSet completed" not in log.read_text(errors="replace"):
        raise FlowFailed(f"part {k + 1} of the extra-rule deck did not finish ({log.name})")
    rules = set(drc_split.rules_of(deck.read_text()))
    if not rules:
        raise FlowFailed(f"part {k + 1} of the extra-rule deck holds no rule")
    missing = rules - report_rules(report)
    if missing:
        raise FlowFailed(f"part {k + 1} of the extra-rule deck reports no "
                         f"{', '.join(sorted(missing))}")
    return report


def check_drc_run(text: str, out: Path, stem: str, logs: list) -> None:
    """run_drc.py logs a deck that failed as an error and goes on (and a report it could not
    merge): any such line, no end line, or a deck without its log (logs: the decks' names)
    fails the run."""
    if "Total DRC Run time" not in text:
        raise FlowFailed("the DRC did not finish (no 'Total DRC Run time' in its log)")
    bad = [ln for ln in text.splitlines()
           if re.search(r"generated an exception|Error parsing|Traceback|did not generate", ln)]
    if bad:
        raise FlowFailed(f"the DRC had a failed deck: {bad[0].strip()}")
    for deck in logs:
        f = out / f"{stem}_{DESIGN}_{deck}.log"
        if not f.is_file():
            raise FlowFailed(f"the DRC deck {deck} left no log ({f.name})")


def ran_rules(text: str) -> list[str]:
    """The rules that a deck's log says it ran: its lines 'Executing rule NAME' and
    'Executing rules NAME and NAME'."""
    out = []
    for m in re.finditer(r"Executing rules? (\S+)(?: and (\S+))?\s*$", text, re.M):
        out += [r for r in m.groups() if r]
    return out


def check_rules(name: str, text: str, report: Path) -> None:
    """The DRC run `name` ran rules and its report holds them: a log that names no rule, a
    report with no rule in it, or a rule the log ran that the report lacks (but those of
    FINDINGS_ONLY[name]) is an error. A rule is held by a category of its name, or of its
    name and a suffix (the antenna deck's Ant.b_Metal1 for Ant.b), in any case (the kit's
    tables log seal.b for Seal.b)."""
    ran = ran_rules(text)
    if not ran:
        raise FlowFailed(f"the DRC deck {name} names no rule that it ran in its log")
    held = {r.lower() for r in report_rules(report)}
    held.discard("")
    if not held:
        raise FlowFailed(f"{report.name}: the DRC deck {name}'s report holds no rule")
    skip = {r.lower() for r in FINDINGS_ONLY[name]}
    missing = sorted({r for r in ran if r.lower() not in skip and r.lower() not in held
                      and not any(h.startswith(r.lower() + "_") for h in held)})
    if missing:
        raise FlowFailed(f"{report.name}: the DRC deck {name} ran {', '.join(missing[:8])}"
                         f"{' and more' if len(missing) > 8 else ''} but its report lacks them")


DENSITY_ROW = re.compile(r"^.*?: (\w+)\s+Density % =\s*([\d.]+)%\s*\[(.*)\]\s*$", re.M)
# the table's figures carry two decimals: a density this close to its limit may fall on
# either side of it
DENSITY_TOL = 0.005


def check_density(text: str, report: Path) -> dict:
    """The density deck's table of densities in its log, held against its report. Every
    rule of DENSITY_GLOBAL and DENSITY_LOCAL must be among the rules it ran; every layer of
    DENSITY_GLOBAL must have its density and limits in the table; and each global rule must
    have an item in the report exactly where the table puts its layer beyond its limit (a
    deck that computed nothing, or a report that lost a finding, fails). Returns the table:
    layer: (density %, min % or None, max % or None)."""
    ran = set(ran_rules(text))
    lost = [r for r in (*DENSITY_GLOBAL, *DENSITY_LOCAL) if r not in ran]
    if lost:
        raise FlowFailed(f"the density deck did not run {', '.join(lost)}")
    table = {}
    for m in DENSITY_ROW.finditer(text):
        lims = dict(re.findall(r"(Min|Max) = ([\d.]+)%", m.group(3)))
        table[m.group(1)] = (float(m.group(2)), float(lims["Min"]) if "Min" in lims else None,
                             float(lims["Max"]) if "Max" in lims else None)
    missing = sorted({lay for lay, _ in DENSITY_GLOBAL.values()} - set(table))
    if missing:
        raise FlowFailed(f"the density deck's log has no density of {', '.join(missing)}")
    fired = {}
    items = read_report(report).find("items")
    for it in ([] if items is None else items.findall("item")):
        rule = (it.findtext("category") or "").strip("'")
        fired[rule] = fired.get(rule, 0) + 1
    for rule, (lay, side) in DENSITY_GLOBAL.items():
        d, lo, hi = table[lay]
        lim = lo if side == "min" else hi
        if lim is None:
            raise FlowFailed(f"the density deck's table gives {lay} no {side}imum ({rule})")
        beyond = d - lim if side == "max" else lim - d
        if abs(beyond) <= DENSITY_TOL:
            continue
        if (beyond > 0) != (rule in fired):
            raise FlowFailed(f"the density deck's report and its table disagree on {rule}: "
                             f"{lay} {d:.2f} % against its {side}imum {lim:.2f} %, "
                             f"{fired.get(rule, 0)} items")
    return table


def read_report(report: Path) -> ET.Element:
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as exc:
        raise FlowFailed(f"{report}: unreadable DRC report ({exc})")
    if root.tag != "report-database":
        raise FlowFailed(f"{report}: not a KLayout report database")
    return root


def report_rules(report: Path) -> set:
    """The rule names (categories) of a KLayout report database, whether they fired or not."""
    cats = read_report(report).find("categories")
    return {(c.findtext("name") or "").strip("'") for c in ([] if cats is None else cats.iter("category"))}


def count_drc(reports: list[Path]) -> dict:
    """Figures of KLayout report databases together: errors (every item of every report,
    whatever its rule), antenna (the antenna deck's items, rules Ant.*) and density (the
    density rules' items, DENSITY_GLOBAL and DENSITY_LOCAL), both inside errors, and
    by_rule (rule: items, for every rule with an item). A report with no rule in it is an
    error, and the antenna deck's rules must be in a report (it ran), whether or not they
    fired."""
    figs = dict(errors=0, antenna=0, density=0, by_rule={})
    names = set()
    density = set(DENSITY_GLOBAL) | set(DENSITY_LOCAL)
    for report in reports:
        root = read_report(report)
        rules = report_rules(report) - {""}
        if not rules:
            raise FlowFailed(f"{report}: the report holds no rule")
        names |= rules
        items = root.find("items")
        for it in ([] if items is None else items.findall("item")):
            rule = (it.findtext("category") or "").strip("'")
            figs["errors"] += 1
            figs["by_rule"][rule] = figs["by_rule"].get(rule, 0) + 1
            if rule.startswith("Ant."):
                figs["antenna"] += 1
            if rule in density:
                figs["density"] += 1
    if not {"Ant.a", "Ant.i"} <= names:
        raise FlowFailed(f"{', '.join(str(r) for r in reports)}: the antenna deck's rules are "
                         f"not in the report")
    return figs


def lvs(work: Path, gds: Path, cdl: Path) -> int:
    """The kit's LVS deck, the GDS against the routed netlist; unmatched items of its
    cross-reference, read with KLayout's own database (count_lvs)."""
    out = work / "lvs"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir()
    netlist = out / f"{DESIGN}.cdl"
    # the kit's cell subcircuits, then the flow's top level
    netlist.write_text(CELL_CDL.read_text() + "\n" + cdl.read_text())
    run([sys.executable, KLAYOUT_TECH / "lvs/run_lvs.py", f"--layout={gds}",
         f"--netlist={netlist}", f"--topcell={DESIGN}", f"--run_dir={out}",
         "--run_mode=deep"], work / "lvs.log", name="lvs")
    dbs = sorted(out.glob("*.lvsdb"))
    if len(dbs) != 1:
        raise FlowFailed(f"the LVS left {len(dbs)} databases in {out}, not one")
    return count_lvs(dbs[0])


def count_lvs(lvsdb: Path) -> int:
    """Unmatched items of an LVS database's cross-reference (circuits, nets, devices, pins,
    subcircuits); no cross-reference or no circuit compared is an error."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    try:
        l2n.read(str(lvsdb))
    except RuntimeError as exc:
        raise FlowFailed(f"{lvsdb}: unreadable LVS database ({exc})")
    xref = l2n.xref()
    if xref is None:
        raise FlowFailed(f"{lvsdb}: no cross-reference (the comparison did not run)")
    good = {kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning}
    bad = 0
    pairs = 0
    for c in xref.each_circuit_pair():
        pairs += 1
        bad += 0 if c.status() in good else 1
        for group in (xref.each_net_pair(c), xref.each_device_pair(c), xref.each_pin_pair(c),
                      xref.each_subcircuit_pair(c)):
            for p in group:
                bad += 0 if p.status() in good else 1
    if pairs == 0:
        raise FlowFailed(f"{lvsdb}: no circuit compared")
    return bad


def schedule(work: Path, res: Path, cores: int) -> dict:
    """Everything after the flow. The front-end fill first (the kit's filler, one thread),
    then side by side: the DRC of the filled GDS on all threads but one (drc_shares), and on
    that one the timing sessions (the flow's parasitics, then the metal fill's grounded ones
    from fill_rc), the LVS of the filled GDS and the gate-level run with its power session,
    one after another. With one core, all of it one step at a time. Returns the figures; the
    first step that failed raises once every step has ended."""
    filled = frontend_fill(work, res)
    figs = {}

    def timing_chain() -> dict:
        slow = sta(work, res, "slow", {"STA_CDL": str(CELL_CDL)})
        cdl = work / "sta_slow.txt.cdl"
        if not cdl.is_file():
            raise FlowFailed("the routed netlist was not written as CDL")
        out = {"cells": len(re.findall(r"^X", cdl.read_text(), re.M))}
        sessions = {"slow": slow, "fast": sta(work, res, "fast")}
        spef = fill_rc(work, res)
        for corner in ("slow", "fast"):
            sessions[f"{corner}_fill"] = sta(work, res, corner, {"STA_SPEF": str(spef)},
                                             name=f"{corner}_fill")
        out.update(timing(sessions))
        out["slack_by_session"] = {k: (v["setup_slack_ns"] * 1e9, v["hold_slack_ns"] * 1e9)
                                   for k, v in sessions.items()}
        return out

    def lvs_step() -> dict:
        return {"lvs_errors": lvs(work, filled, work / "sta_slow.txt.cdl")}

    if cores == 1:
        figs.update(timing_chain())
        figs.update(lvs_step())
        figs.update(gate_and_power(work, res))
        figs.update({f"drc_{k}": v for k, v in drc(work, filled, 1).items()})
        return figs
    with ThreadPoolExecutor(2) as pool:
        f_drc = pool.submit(drc, work, filled, cores - 1)
        f_rest = pool.submit(lambda: {**timing_chain(), **lvs_step(), **gate_and_power(work, res)})
        errors = [f.exception() for f in (f_rest, f_drc) if f.exception() is not None]
    if errors:
        raise errors[0]
    figs.update(f_rest.result())
    figs.update({f"drc_{k}": v for k, v in f_drc.result().items()})
    return figs


def plot(gds: Path, png: Path, run_name: str) -> None:
    """The routed logic from the final GDS (KLayout, every level shown, the platform's layer
    colours), titled with its generator and run."""
    import klayout.db as kdb
    import klayout.lay as lay
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    raw = png.with_suffix(".klayout.png")
    view.save_image(str(raw), 560, 560)
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.top_cell().dbbox()
    fig, ax = plt.subplots(figsize=(6.0, 6.4), dpi=100)
    ax.imshow(plt.imread(str(raw)))
    ax.set_axis_off()
    ax.set_title(f"iresclk_ctrl routed: {box.width():.2f} x {box.height():.2f} um, ihp-sg13g2\n"
                 f"flow/run.py (OpenROAD flow), final GDS, {run_name}", fontsize=9)
    fig.tight_layout()
    fig.savefig(raw)
    plt.close(fig)
    from PIL import Image
    # 64 colours keep the plot small (a layout's fine hatching compresses badly)
    Image.open(raw).convert("RGB").quantize(colors=64).save(png, optimize=True)
    raw.unlink()
    print(f"flow: plot {png} (final GDS, {run_name})", file=sys.stderr)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    ap.add_argument("--cores", type=int, default=2)
    ap.add_argument("--plot", default=None)
    args = ap.parse_args(argv)
    if args.cores < 1:
        raise SystemExit("--cores needs N >= 1")
    work = Path(args.workdir).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / "source.txt").write_text(source() + "\n")
    for f in list(LIBS.values()) + [CELL_CDL]:
        if not f.is_file():
            print(f"flow: the kit's {f} is missing", file=sys.stderr)
            return 1
    try:
        try:
            res = flow(work, args.cores)
            log = work / ORFS_LOGS / "5_2_route.log"
            if not log.is_file():
                raise FlowFailed(f"no router log {log}")
            figs = {"route_violations": route_violations(log.read_text())}
            figs.update(schedule(work, res, args.cores))
        finally:
            for line in PROFILE.write(work / "profile.csv", orfs_stages(work / ORFS_LOGS, args.cores)):
                print(f"flow: profile: {line}", file=sys.stderr)
    except (FlowFailed, OSError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    for k, (setup, hold) in figs.pop("slack_by_session").items():
        print(f"flow: timing {k}: setup {setup:+.4f} ns, hold {hold:+.4f} ns", file=sys.stderr)
    for lay, (d, lo, hi) in figs.pop("drc_density_table").items():
        lims = ", ".join(f"{k} {v:.2f} %" for k, v in (("min", lo), ("max", hi)) if v is not None)
        print(f"flow: density: {lay} {d:.2f} % ({lims})", file=sys.stderr)
    for rule, n in sorted(figs.pop("drc_by_rule").items()):
        print(f"flow: drc: {rule} {n}", file=sys.stderr)
    # the power is a figure only when its activity is whole: the case passed on the routed
    # netlist and every pin was annotated from its VCD
    power = figs.pop("power_mw")
    # and the slack only when no endpoint is left untimed
    slack = {k: figs.pop(k) for k in ("setup_slack_ns", "hold_slack_ns")}
    if figs["unconstrained_endpoints"] == 0:
        for k, v in slack.items():
            print(f"{k} = {v:.4f}")
    else:
        print(f"flow: no slack figure: {figs['unconstrained_endpoints']} unconstrained "
              f"endpoints (sta_*.txt.unconstrained)", file=sys.stderr)
    if figs["gate_failures"] == 0 and figs["unannotated_pins"] == 0:
        print(f"power_mw = {power:.4f}")
    else:
        print(f"flow: no power figure: {figs['gate_failures']} failed checks of the gate-level "
              f"run, {figs['unannotated_pins']} pins without activity", file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v}")
    if args.plot:
        plot(work / "6_final_fill.gds", Path(args.plot), f"run folder {work.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
