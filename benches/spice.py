"""Running ngspice on the IHP SG13G2 kit, for the project's benches.

Inside `signoff run` or `signoff sim` a command bench gets its corner's model header in
$SIGNOFF_HEADER and the leaf blocks in $SIGNOFF_NETLIST.  Outside signoff (block design,
`make`), `header(corner)` writes the same model lines for one of the three corners that the
iresclk specification names, and `netlist()` concatenates analog/*.spice.

One ngspice run uses one thread (set in the .spiceinit written beside each deck); a worker
owns its run folder.
"""
from __future__ import annotations

import os
import sys
import re
import subprocess
from pathlib import Path

import cost

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The injection code in use: inj_code's reset value (rtl/regs.sv, register INJ), which every
# bench that injects runs at. 48 of the 6-bit DAC's 63: the half lock range at slow is 91.3 MHz
# there against 72.6 at 32 (the bank bench), so that a preset one step off the code band
# search ends on sits within 0.65 of it over the whole band (benches/preset_margin.py; the
# datasheet's section Preset margin), and 15 codes stay above it for the register.
INJ_CODE = 48

def monitor_buffer_params() -> str:
    """The quadrature monitor's buffers' instance parameters as the top level gives them
    (analog/iresclk_top.spice, xmbi and xmbq: cml_buf's load size), with a leading space, so that
    every bench that holds those buffers instances them as the IP does. Raises SimulationError
    when the two lines are missing or differ."""
    lines = {}
    for ln in (ROOT / "analog" / "iresclk_top.spice").read_text().splitlines():
        t = ln.split()
        if t and t[0].lower() in ("xmbi", "xmbq"):
            lines[t[0].lower()] = [x for x in t[1:] if "=" in x]
    if set(lines) != {"xmbi", "xmbq"} or lines["xmbi"] != lines["xmbq"]:
        raise SimulationError(f"analog/iresclk_top.spice: the monitor's buffers xmbi and xmbq "
                              f"are not both there with the same parameters ({lines})")
    return "".join(" " + x for x in lines["xmbi"])


# The specification's corners (iresclk specification, section Checks).
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ", wire_r=1.0, wire_c=1.0),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", wire_r=1.1, wire_c=1.1),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", wire_r=0.9, wire_c=0.9),
}


# every bench that runs ngspice reports its own core-seconds as it exits (benches/cost.py)
cost.report_at_exit()


class SimulationError(RuntimeError):
    """ngspice failed, or a figure that a bench needs was not printed."""



def subckt_ports(netlist_text: str, name: str) -> list[str]:
    """The port names (lower case) of `.subckt name ...` in a netlist, its '+' continuation
    lines joined and parameters (name=value) left out; SimulationError when it has none."""
    text = re.sub(r"\n[ \t]*\+", " ", netlist_text)
    m = re.search(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(name)}(?:[ \t]+([^\n]*))?$", text)
    if not m:
        raise SimulationError(f"no .subckt {name} in the netlist")
    return [tok.lower() for tok in (m.group(1) or "").split() if "=" not in tok]


def qinj() -> bool:
    """The mode that signoff asks for: $SIGNOFF_QINJ = 1 is the quadrature-injection mode, unset
    or 0 the base mode.  Any other value is an error."""
    text = os.environ.get("SIGNOFF_QINJ", "").strip()
    if not text:
        return False
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_QINJ = {text!r} is neither 0 nor 1") from None
    if value not in (0.0, 1.0):
        raise SimulationError(f"SIGNOFF_QINJ = {text!r} is neither 0 nor 1")
    return value == 1.0


def corner() -> dict:
    """The corner this process runs at: signoff's environment, else tt (or $IRESCLK_CORNER)."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("IRESCLK_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; the specification names {sorted(CORNERS)}")
    c = dict(CORNERS[name], name=name)
    for key in ("vdd", "temp", "wire_r", "wire_c"):
        env = os.environ.get(f"SIGNOFF_{key.upper()}")
        if env:
            c[key] = float(env)
    return c


def header(c: dict) -> str:
    """Model lines for corner c, as signoff writes them (used only outside signoff)."""
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}[c["process"]]
    return "\n".join([
        f"* {c['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param wire_r={c['wire_r']}",
        f".param wire_c={c['wire_c']}",
        "",
    ])


def header_path(workdir: Path) -> Path:
    """$SIGNOFF_HEADER when signoff runs the bench, else a header written into workdir."""
    env = os.environ.get("SIGNOFF_HEADER")
    if env:
        return Path(env)
    path = Path(workdir) / "header.spice"
    path.write_text(header(corner()))
    return path


# The drawn leaves' extracted netlists (`make pex`), as signoff/iresclk.toml names them.
EXTRACTED = {"cap_bank": ROOT / "build" / "layout" / "cap_bank_pex.spice"}


def netlist_path(workdir: Path) -> Path:
    """$SIGNOFF_NETLIST when signoff runs the bench, else every leaf block of analog/, a drawn
    leaf as its extracted netlist when `make pex` has made it (said on standard error either
    way, so that a run outside signoff says which bank it simulated)."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return Path(env)
    path = Path(workdir) / "cells.spice"
    leaves = sorted(p for p in (ROOT / "analog").glob("*.spice") if not p.stem.endswith("_top"))
    parts = []
    for p in leaves:
        ext = EXTRACTED.get(p.stem)
        if ext is not None and ext.is_file():
            print(f"spice: {p.stem} from its extracted layout, {ext}", file=sys.stderr)
            parts.append(ext.read_text())
        else:
            if ext is not None:
                print(f"spice: {p.stem} from its schematic (no {ext}: run `make pex`)", file=sys.stderr)
            parts.append(p.read_text())
    path.write_text("".join(t + "\n" for t in parts))
    return path


def netlist_source(netlist: Path) -> str:
    """What a bench's leaf netlist is made of: "schematic", or "schematic, CELL extracted" for
    the cells whose extracted layout it holds (signoff marks each such cell's section with
    "* CELL, extracted by ..."; the netlist that netlist_path() writes takes the same mark
    from layout/pex_merge.py's output). Raises FileNotFoundError for a missing netlist."""
    cells = []
    for ln in Path(netlist).read_text().splitlines():
        m = re.match(r"\*\s*(\w+), extracted by\b", ln)
        if m and m.group(1) not in cells:
            cells.append(m.group(1))
    return "schematic" + (f", {', '.join(cells)} extracted" if cells else "")



def run_source(folder: Path, recorded: str | None = None) -> str:
    """What a finished run simulated: netlist_source of the leaf netlist (cells.spice) in its
    folder, else the source its summary recorded, else "source not recorded"."""
    netlist = Path(folder) / "cells.spice"
    if netlist.is_file():
        return netlist_source(netlist)
    return recorded or "source not recorded"

SPICEINIT = """\
* written by benches/spice.py: the kit's model paths and compiled devices, one thread a run
set num_threads=1
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath {models} {stdcell} )
osdi '{osdi}/psp103.osdi'
osdi '{osdi}/psp103_nqs.osdi'
osdi '{osdi}/r3_cmc.osdi'
osdi '{osdi}/mosvar.osdi'
"""


def write_spiceinit(workdir: Path, extra: str = "") -> None:
    Path(workdir, ".spiceinit").write_text(SPICEINIT.format(
        models=MODELS, stdcell=STDCELL_SPICE.parent, osdi=OSDI) + extra)


def run(deck: str, workdir: Path, name: str = "deck", timeout_s: float | None = None,
        seed: int | None = None) -> str:
    """Write deck into workdir, run ngspice in batch mode there, return its output.

    seed: the random draw of a mismatch sample (set rndseed in the run's .spiceinit), for the
    block benches that run the kit's _mismatch sections outside signoff (inside it, signoff
    sets the seed).  Raises SimulationError on a non-zero exit, on an ngspice error line, or
    on a transient that aborted.  timeout_s is only a guard against a hung process.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir, "" if seed is None else f"set rndseed={int(seed)}\n")
    sp = workdir / f"{name}.sp"
    sp.write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{sp}: ngspice still running after {timeout_s} s") from exc
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"(?i)\berror\b|aborted|timestep too small", ln)
           and "no error" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"{sp}: ngspice exit {proc.returncode}; " + "; ".join(bad[:5]))
    return out


def tran_control(step: float, t_stop: float, saves: list[str], wrfile: str,
                 options: str = "method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5") -> list[str]:
    """Deck lines: a transient at a fixed maximum step, then the saved vectors to wrfile
    (wrdata, one time column, vector names in the header, 9 digits)."""
    return [
        f".options {options}",
        f".tran {step:.6e} {t_stop:.6e} 0 {step:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(saves),
        "run",
        f"wrdata {wrfile} " + " ".join(saves),
        ".endc",
        ".end",
    ]


def figures(out: str) -> dict[str, float]:
    """Every `name = number` line of an ngspice output (measure results and echo lines)."""
    found = {}
    for ln in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)", ln)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return found
