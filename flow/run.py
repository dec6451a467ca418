"""The logic's flow (signoff bench `flow`): iresclk_ctrl through the kit's stock OpenROAD flow
and judged on what it leaves.

  1. OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2, flow/config.mk with
     flow/iresclk_ctrl.sdc): synthesis (Yosys, read_slang), floorplan, placement, clock tree,
     routing, the final GDS.
  2. Timing (flow/sta.tcl in openroad, one session a corner): the routed database with the
     flow's OpenRCX parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     Liberty, the SDC with its 5 % derate; the worst setup and hold slack of the two.
  3. Power: the logic bench's case cold_start (reset to lock, and lock held) on the routed
     netlist in Icarus with the kit's cell models (benches/logic/bench.py --gate), its VCD read
     by OpenSTA at the typical Liberty (1.20 V, 25 C); the same session writes the routed
     netlist as CDL for LVS.
  4. The kit's KLayout DRC deck (run_drc.py, every rule table) on the final GDS, and its LVS
     deck (run_lvs.py --run_mode=deep) of that GDS against the CDL (the flow's own `make lvs`
     fails as installed).
Prints, as `name = number` (iresclk specification, section Checks, rows flow_setup,
flow_hold, flow_route, flow_drc, flow_lvs, logic_power):
  setup_slack_ns, hold_slack_ns   worst over both corners, every path group
  route_violations                the detailed router's last count
  drc_errors, lvs_errors          items of the DRC report (but the chip's global density
                                  minimums, printed as drc_global_density); unmatched items
                                  of the LVS
  power_mw                        typical, at 109.375 MHz
and unconstrained_endpoints, gate_failures, unannotated_pins and cells beside them (no
power_mw unless the gate-level case passed and every pin has its activity, no slack while an
endpoint is unconstrained). A step that
can't run, or a report that can't be read, ends the bench with a non-zero exit and no figure.
No corner of the transistor models bears on it (no_corners in signoff/iresclk.toml).

Run: python3 flow/run.py [--workdir DIR] [--cores N] [--plot PNG]
  (workdir defaults to $SIGNOFF_DIR, else build/flow; N threads for openroad and the DRC,
  default 2; --plot draws the routed logic from the final GDS).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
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
# a step that runs longer than this is a failure, not a figure (each takes 1 to 4 minutes)
STEP_LIMIT_S = 1800


class FlowFailed(RuntimeError):
    pass


def run(cmd: list, log: Path, env: dict | None = None, cwd: Path | None = None) -> None:
    """Runs one step with its output in log; a non-zero exit or a time-out is a failure."""
    with open(log, "w") as f:
        try:
            p = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT,
                               env={**os.environ, **(env or {})}, cwd=cwd,
                               timeout=STEP_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowFailed(f"{cmd[0]} did not finish in {STEP_LIMIT_S} s (log {log})")
        except OSError as exc:
            raise FlowFailed(f"{cmd[0]} could not start: {exc}")
    if p.returncode != 0:
        raise FlowFailed(f"{Path(str(cmd[0])).name} exited {p.returncode} (log {log})")


def flow(work: Path, cores: int) -> Path:
    """The stock flow from the RTL to 6_final.gds; returns its results folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowFailed("FLOW_HOME does not hold OpenROAD-flow-scripts")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    run(["make", "-f", Path(flow_home) / "Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}",
         f"WORK_HOME={orfs}", f"NUM_CORES={cores}"], work / "flow.log",
        env={"TMPDIR": "/tmp"}, cwd=orfs)
    res = orfs / "results/ihp-sg13g2" / DESIGN / "base"
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        if not (res / f).is_file():
            raise FlowFailed(f"the flow left no {f} in {res}")
    return res


def route_violations(text: str) -> int:
    """The detailed router's last violation count (its log's last DRT-0199 line)."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not counts:
        raise FlowFailed("the router's log has no violation count")
    return int(counts[-1])


def sta(work: Path, res: Path, corner: str, extra: dict | None = None) -> dict:
    """flow/sta.tcl at one corner; returns the numbers it wrote (seconds, watts)."""
    out = work / f"sta_{corner}.txt"
    if out.exists():
        out.unlink()
    run(["openroad", "-no_init", "-no_splash", "-exit", HERE / "sta.tcl"],
        work / f"sta_{corner}.log",
        env={"FLOW_RESULTS": str(res), "STA_CORNER": corner, "STA_LIB": str(LIBS[corner]),
             "IRESCLK_SDC": str(SDC), "STA_OUT": str(out), **(extra or {})})
    if not out.is_file():
        raise FlowFailed(f"the {corner} session wrote no {out}")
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


def unconstrained(text: str) -> int:
    """Endpoints that check_setup finds unconstrained (none when it reports nothing)."""
    m = re.search(r"There (?:are|is) (\d+) unconstrained endpoint", text)
    return int(m.group(1)) if m else 0


def drc(work: Path, gds: Path, cores: int) -> tuple[int, int]:
    """The kit's DRC deck, every table (density and the extra rules too), on the final GDS.
    Returns (errors, global density errors): the second are the items of the kit's rules of
    minimum global layer density (AFil.g, M1.j to M5.j, TM1.c, TM2.c: "Min. global ...
    density"), which judge a whole chip after its fill; the kit's filler fills only inside a
    seal ring, and this block has neither the chip's area nor its fill. Every other item,
    the local density windows included, counts as an error."""
    out = work / "drc"
    if out.exists():
        shutil.rmtree(out)
    log = work / "drc.log"
    try:
        run([sys.executable, KLAYOUT_TECH / "drc/run_drc.py", f"--path={gds}",
             f"--topcell={DESIGN}", f"--run_dir={out}", f"--mp={cores}"], log)
    except FlowFailed:
        # run_drc.py exits 1 when it finds violations: a finished run says so in its log
        if "Total DRC Run time" not in log.read_text():
            raise
    reports = sorted(out.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowFailed(f"the DRC left {len(reports)} merged reports in {out}, not one")
    return count_drc(reports[0])


def count_drc(report: Path) -> tuple[int, int]:
    """(errors, global density errors) of a KLayout report database (see drc)."""
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as exc:
        raise FlowFailed(f"{report}: unreadable DRC report ({exc})")
    if root.tag != "report-database":
        raise FlowFailed(f"{report}: not a KLayout report database")
    desc = {}
    cats = root.find("categories")
    for c in ([] if cats is None else cats.iter("category")):
        desc[(c.findtext("name") or "").strip("'")] = c.findtext("description") or ""
    items = root.find("items")
    errors = glob = 0
    for it in ([] if items is None else items.findall("item")):
        rule = (it.findtext("category") or "").strip("'")
        if re.search(r"Min\. global \w+ density", desc.get(rule, "")):
            glob += 1
        else:
            errors += 1
    return errors, glob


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
         "--run_mode=deep"], work / "lvs.log")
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
    for f in list(LIBS.values()) + [CELL_CDL]:
        if not f.is_file():
            print(f"flow: the kit's {f} is missing", file=sys.stderr)
            return 1
    try:
        res = flow(work, args.cores)
        log = work / "orfs/logs/ihp-sg13g2" / DESIGN / "base/5_2_route.log"
        if not log.is_file():
            raise FlowFailed(f"no router log {log}")
        figs = {"route_violations": route_violations(log.read_text())}
        slow = sta(work, res, "slow")
        fast = sta(work, res, "fast")
        for k in ("setup_slack_ns", "hold_slack_ns"):
            if k not in slow or k not in fast:
                raise FlowFailed(f"the timing session did not report {k}")
            figs[k] = min(slow[k], fast[k]) * 1e9
        unc = []
        for c in ("slow", "fast"):
            f = work / f"sta_{c}.txt.unconstrained"
            if not f.is_file():
                raise FlowFailed(f"no check_setup report {f}")
            unc.append(unconstrained(f.read_text()))
        figs["unconstrained_endpoints"] = max(unc)
        vcd = work / "gate" / "cold_start.vcd"
        (work / "gate").mkdir(exist_ok=True)
        run([sys.executable, ROOT / "benches/logic/bench.py", "--workdir", work / "gate",
             "--gate", res / "6_final.v", "--vcd", vcd], work / "gate.log")
        m = re.findall(r"^gate_failures = (\d+)$", (work / "gate.log").read_text(), re.M)
        if not m:
            raise FlowFailed(f"the gate-level case printed no result ({work / 'gate.log'})")
        figs["gate_failures"] = int(m[-1])
        typ = sta(work, res, "typ", {"STA_VCD": str(vcd), "STA_CDL": str(CELL_CDL)})
        if "power_w" not in typ:
            raise FlowFailed("the power session did not report power")
        act = (work / "sta_typ.txt.activity").read_text()
        m = re.search(r"unannotated\s+(\d+)", act)
        if not m:
            raise FlowFailed("the power session did not report its activity annotation")
        figs["unannotated_pins"] = int(m.group(1))
        figs["power_mw"] = typ["power_w"] * 1e3
        cdl = work / "sta_typ.txt.cdl"
        if not cdl.is_file():
            raise FlowFailed("the routed netlist was not written as CDL")
        figs["cells"] = len(re.findall(r"^X", cdl.read_text(), re.M))
        figs["drc_errors"], figs["drc_global_density"] = drc(work, res / "6_final.gds", args.cores)
        figs["lvs_errors"] = lvs(work, res / "6_final.gds", cdl)
    except (FlowFailed, OSError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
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
              f"case, {figs['unannotated_pins']} pins without activity", file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v}")
    if args.plot:
        plot(res / "6_final.gds", Path(args.plot), f"run folder {work.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
