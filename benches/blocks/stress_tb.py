"""Device stress of every device on a tank node, in every state of the IP, against the kit's
ratings (schematic, ngspice on the IHP SG13G2 kit; the drawn bank as its extraction when
`make pex` has made it, as every bench).

Rating: the kit's lv MOS models carry VGS_MAX = VGD_MAX = VGB_MAX = VDS_MAX = VDB_MAX =
VSB_MAX = 1.6 V (the kit's low-voltage MOS model parameters for ngspice, checked with
SWSOA): RATING, on every terminal pair, in every state, at every corner.

The deck is the quadrature bench's (benches/quadrature.py deck, on benches/blocks/qosc_tb.py
oscillator_lines: both tanks with coils, banks and wires, qosc, tail_dac, bias_cgm, the
injection pair with inj_dac and its dummy on Q, the peak detectors, the chain's input buffer
driving the chain's cml_div2, the Q dummy buffer driving its own cml_div2, the monitor's two
buffers), one ngspice process a state family:
  reset        amplitude code 28 and bank code 16 (the logic's reset codes), injection gated
               (en low), the incoming clock running from 0.1 ns (upstream's clock runs through
               calibration); the quadrature deck's free-running run, its first window (bit
               0's change at 5.5 ns is no step of the IP at the reset amplitude)
  band_search  the same at the amplitude code in use (qosc_tb.AMP_IN_USE) and the bank code
               in use (quadrature.CODE_IN_USE) and its neighbour (bit 0 flipped), and the code
               step itself: the window across bit 0's change (T_SWITCH - 0.1 ns to T_WIN_B),
               no settling asked, bit 0's devices as the group bank_step
  lor          loss of reference: the codes in use held, injection gated, the incoming clock
               stopped (held at its 0.8 V common mode); the quadrature deck's run A
  locked       the base mode, locked: the quadrature deck's runs B and C (injection enabled at
               code 32, the clock at the free-running frequency +- half a bank step)
  locked_qinj  the quadrature-injection mode, locked (both tanks injected through ref_ppf and
               the ppf_buf pair, the mode bit high): the quadrature deck in that mode
               (quadrature.deck qinj=True), its runs B and C
Devices: every MOS device of every block instance on a tank node (TANK_BLOCKS: the core and
its coupling pairs and tails, both banks' switches, the injection pair and its dummy with
their switches, both peak detectors, the chain's input buffer, the Q dummy buffer, the
monitor's two buffers), read from the netlist (flattened through its subcircuits), so that a
device added to a block is covered without a change here.  Windows: in the free-running runs
the last ten cycles at each bank code ([T_WIN_A, T_SWITCH], [T_WIN_B, T_FREE]; reset the first
alone), in the locked runs the last WIN of each.  Over each window, for each device, the largest |V| between each
terminal pair (Vgs, Vgd, Vds, Vgb, Vdb, Vsb) from the simulated node voltages.
The bank's devices are grouped by their cell's bit: bank_on (bit set in that window),
bank_off (bit clear, and the always-off dummies), bank_step (the cell whose bit changes within
a code-step window).

Settling: a state's figures count only when each window's tank peak (the largest of the four
tank nodes) moved by at most SETTLE_V between its two halves and, in the locked runs, the
quadrature bench's judge_lock finds the run locked and settled; else the bench prints no
figure for that state and exits 1.

Printed, per state: `stress_<state>_<group>_<pair> = V` (the worst device of the group;
a comment names it, and `# over` marks a figure above RATING), `tank_peak_<state>_v = V`,
`devices_over_<state> = N` (devices with any pair above RATING).  The kit's own check
(`.param SWSOA=1` after the model lines) runs in the same simulations: its lines
(`PSP103VA: Vds=... has exceeded Vds_max=...`, several a time point) are counted per device
and pair and printed as comments with the largest value (kit_soa_...).  It cannot serve as the
figure: it checks every Newton iterate of the whole run, start-up and rejected steps
included, not the settled windows, and prints a value only past the limit.
Locked runs also print the injection pair's operating figures (inj_...): the tail's minimum,
each device's fraction of the cycle in triode (Vds below the model's own vdss while it
conducts more than TRIODE_MIN_FRACTION of its peak current) and the share of its charge
carried in triode, and the I tank's load by the injection: the fundamental of
ids(MA) - ids(MB) against that of v(i_p) - v(i_n) (as conductance and capacitance).

Usage: python3 benches/blocks/stress_tb.py [--corner tt slow fast] [--states reset ...]
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import qosc_tb  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402

RATING = 1.6
PAIRS = ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STATES = ("reset", "band_search", "locked", "lor", "locked_qinj")
NOT_RUN: dict[str, str] = {}
RESET_AMP = qosc_tb.RESET_AMP_CODE
RESET_BANK = qosc_tb.BANK_MID
SETTLE_V = 0.010
TRIODE_MIN_FRACTION = 0.05
# instance of the deck -> group of its devices (a callable picks by device for qosc and banks)
TANK_BLOCKS = {"xosc": "qosc", "xbank_i": "bank", "xbank_q": "bank", "xinj": "injection",
               "xinjq": "inj_dummy", "xpki": "peak_det", "xpkq": "peak_det",
               "xochb": "buf_chain", "xqdum": "buf_qdummy", "xmbi": "buf_monitor",
               "xmbq": "buf_monitor"}
INJ_DEVICES = ("xinj.xma", "xinj.xmb")


class StressError(RuntimeError):
    """A netlist or deck the bench cannot read, or a state that did not settle."""


@dataclass(frozen=True)
class Device:
    name: str      # hierarchical instance path, lower case (xosc.xmi1)
    model: str
    d: str
    g: str
    s: str
    b: str


# ---------------------------------------------------------------- netlist reading
def _joined_lines(text: str) -> list[str]:
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def parse_subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """Every .subckt of a netlist: name (lower case) -> (ports, instance lines)."""
    subs, cur = {}, None
    for ln in _joined_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            words = low.split()
            if len(words) < 2:
                raise StressError(f"a .subckt line without a name: {ln!r}")
            cur = words[1]
            subs[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low[0] == "x":
            subs[cur][1].append(low)
    return subs


def instance_of(line: str) -> tuple[str, list[str], str]:
    """(name, nets, model) of an X line (parameters name=value left out)."""
    words = [w for w in line.lower().split() if "=" not in w]
    if len(words) < 2 or not words[0].startswith("x"):
        raise StressError(f"not an instance line: {line!r}")
    return words[0], words[1:-1], words[-1]


def _net(local: str, portmap: dict, prefix: str) -> str:
    if local in portmap:
        return portmap[local]
    if local in ("0", "gnd"):
        return "0"
    return f"{prefix}.{local}"


def flatten(subs: dict, name: str, nets: list[str], model: str, prefix: str = "",
            depth: int = 0) -> list[Device]:
    """The MOS devices inside an instance, their terminals as the deck's node names."""
    path = f"{prefix}.{name}" if prefix else name
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise StressError(f"{path}: a MOS device with {len(nets)} terminals")
        return [Device(path, model, *nets)]
    if model not in subs:
        return []        # a kit subcircuit that is no MOS (cap_cmim, rhigh, rppd ...)
    if depth > 8:
        raise StressError(f"{path}: subcircuits nested too deep")
    ports, body = subs[model]
    if len(ports) != len(nets):
        raise StressError(f"{path}: {model} has {len(ports)} ports, the instance {len(nets)}")
    portmap = dict(zip(ports, nets))
    devs = []
    for ln in body:
        n2, nets2, m2 = instance_of(ln)
        devs += flatten(subs, n2, [_net(x, portmap, path) for x in nets2], m2, path, depth + 1)
    return devs


def tank_devices(deck_text: str, netlist_text: str) -> dict[str, list[Device]]:
    """TANK_BLOCKS instance -> its MOS devices; every listed instance must be in the deck and
    hold at least one device."""
    subs = parse_subckts(netlist_text)
    found = {}
    for ln in _joined_lines(deck_text):
        if ln.lower().startswith("x"):
            name, nets, model = instance_of(ln)
            if name in TANK_BLOCKS:
                found[name] = flatten(subs, name, [n if n not in ("gnd",) else "0" for n in nets], model)
    missing = [n for n in TANK_BLOCKS if not found.get(n)]
    if missing:
        raise StressError(f"the deck has no devices for {', '.join(missing)}")
    return found


BANK_CELL = re.compile(r"\.s[ab](\d)$")


def bank_bit(dev: Device, code_nets=("b0", "b1", "b2", "b3", "b4")) -> int | None:
    """The bank cell (bit) that a bank device belongs to, from its gate's code net or its
    switch nodes (sa<k>/sb<k>); None for a device of no cell."""
    if dev.g in code_nets:
        return code_nets.index(dev.g)
    for n in (dev.d, dev.s):
        m = BANK_CELL.search(n)
        if m:
            return int(m.group(1))
    return None


def group_of(inst: str, dev: Device, code: int | None = None) -> str:
    """The report group of a device; banks by the cell's bit in `code` (on / off)."""
    kind = TANK_BLOCKS[inst]
    if kind == "qosc":
        leaf = dev.name.split(".")[-1]
        if leaf.startswith("xmtc"):
            return "coupling_tail"
        if leaf.startswith("xmc"):
            return "coupling"
        if leaf.startswith("xmt"):
            return "core_tail"
        return "core"
    if kind == "bank":
        k = bank_bit(dev)
        if code is None:
            raise StressError("a bank device's group needs the window's bank code")
        return "bank_on" if (k is not None and dev.g.startswith("b") and (code >> k) & 1) else "bank_off"
    if kind == "injection":
        return "inj_pair" if dev.name in INJ_DEVICES else "inj_switches"
    return kind


def nodes_of(devs) -> list[str]:
    return sorted({n for d in devs for n in (d.d, d.g, d.s, d.b) if n != "0"})


# ---------------------------------------------------------------- measurements
def pair_stress(w: dict, sel, dev: Device) -> dict[str, float]:
    """Largest |V| of each terminal pair of one device over the samples in sel."""
    n = int(np.count_nonzero(sel))
    if n == 0:
        raise StressError(f"{dev.name}: no samples in the window")

    def v(node):
        if node == "0":
            return np.zeros(n)
        key = f"v({node})"
        if key not in w:
            raise StressError(f"{dev.name}: node {node} was not saved")
        return np.asarray(w[key])[sel]
    vd, vg, vs, vb = v(dev.d), v(dev.g), v(dev.s), v(dev.b)
    pk = lambda x: float(np.max(np.abs(x)))  # noqa: E731
    return {"vgs": pk(vg - vs), "vgd": pk(vg - vd), "vds": pk(vd - vs),
            "vgb": pk(vg - vb), "vdb": pk(vd - vb), "vsb": pk(vs - vb)}


def worst_by_group(per_device: dict[str, dict], groups: dict[str, str]) -> dict:
    """group -> pair -> (worst value, device), from device -> pair -> value and device ->
    group; ties keep the first device in name order."""
    out: dict = {}
    for name in sorted(per_device):
        g = groups[name]
        for p, v in per_device[name].items():
            cur = out.setdefault(g, {}).get(p)
            if cur is None or v > cur[0]:
                out[g][p] = (v, name)
    return out


def merge_max(a: dict, b: dict) -> dict:
    """device -> pair -> value: the larger of two windows' figures, pair by pair."""
    out = {k: dict(v) for k, v in a.items()}
    for k, v in b.items():
        d = out.setdefault(k, {})
        for p, x in v.items():
            d[p] = max(d.get(p, x), x)
    return out


def window_settled(t, peak_wave, t0: float, t1: float, tol: float = SETTLE_V) -> tuple[bool, float]:
    """The peak of a wave over the two halves of [t0, t1]: (moved by at most tol, change)."""
    t = np.asarray(t)
    mid = 0.5 * (t0 + t1)
    a = (t >= t0) & (t < mid)
    b = (t >= mid) & (t <= t1)
    if not a.any() or not b.any():
        raise StressError(f"no samples in a half of the window {t0:.3e} to {t1:.3e}")
    d = float(np.max(peak_wave[b]) - np.max(peak_wave[a]))
    return abs(d) <= tol, d


SOA_LINE = re.compile(r"n\.(\S+?)\.n(sg13_\w+):\s*PSP103VA:\s*(V[a-z]{2})=\s*([-+0-9.eE]+)\s+"
                      r"has exceeded", re.I)


def soa_tally(lines) -> dict[tuple[str, str], tuple[float, int]]:
    """The kit's SOA lines: (device path, pair) -> (largest |value|, lines)."""
    out = {}
    for ln in lines:
        m = SOA_LINE.search(ln)
        if not m:
            continue
        key = (m.group(1).lower(), m.group(3).lower())
        v = abs(float(m.group(4)))
        old = out.get(key, (0.0, 0))
        out[key] = (max(old[0], v), old[1] + 1)
    return out


def triode_share(t, vds, vdss, ids, min_fraction: float = TRIODE_MIN_FRACTION) -> tuple[float, float]:
    """(fraction of the time in triode while conducting, share of the charge carried in
    triode): triode where vds < vdss, conducting where ids > min_fraction of its peak."""
    t, vds, vdss, ids = (np.asarray(x, dtype=float) for x in (t, vds, vdss, ids))
    if t.size < 3 or not (t.size == vds.size == vdss.size == ids.size):
        raise measure.MeasureError("triode_share needs equal records of three samples or more")
    peak = float(np.max(ids))
    if peak <= 0:
        raise measure.MeasureError("the device carries no current")
    on = ids > min_fraction * peak
    tri = on & (vds < vdss)
    dt = np.gradient(t)
    frac = float(np.sum(dt[tri]) / np.sum(dt))
    share = float(np.sum((ids * dt)[tri]) / np.sum(ids * dt))
    return frac, share


def fundamental(t, x, f: float, t0: float, t1: float) -> complex:
    """Complex peak amplitude of x at f over the whole periods of [t0, t1]."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    n = math.floor((t1 - t0) * f + 1e-9)
    if n < 1:
        raise measure.MeasureError("the window holds no whole period")
    t1 = t0 + n / f
    sel = (t >= t0) & (t <= t1 + 1e-15)
    if np.count_nonzero(sel) < 20 * n:
        raise measure.MeasureError("fewer than 20 samples a period")
    ts, xs = t[sel], x[sel]
    e = np.exp(-2j * math.pi * f * ts)
    return complex(2 * np.trapezoid(xs * e, ts) / (ts[-1] - ts[0]))


# ---------------------------------------------------------------- decks and runs
def _deck(c, header, netlist, code, amp, free_only, clock_on, saves, patches=(), pk0=None,
          qinj=False):
    text = quadrature.deck(c, header, netlist, code, amp=amp, free_only=free_only,
                           psi=(quadrature.PSI_LOCK_QINJ if qinj else quadrature.PSI_LOCK)[c["name"]],
                           qinj=qinj,
                           pk0=quadrature.PK0[c["name"]] if pk0 is None else pk0,
                           dpk=quadrature.DPK[c["name"]])
    for old, new in patches:
        if old not in text:
            raise StressError(f"the quadrature deck has no {old!r} for this bench to change")
        text = text.replace(old, new)
    old = " ".join(quadrature.SAVES)
    if text.count(old) < 2:
        raise StressError("the quadrature deck's save lines are not where this bench expects them")
    text = text.replace(old, " ".join(saves))
    inc = f".include {header}\n"
    if inc not in text:
        raise StressError("the quadrature deck does not include the model header")
    text = text.replace(inc, inc + ".param SWSOA=1\n", 1)
    if clock_on:
        before = text
        text = text.replace("tdclk=1e-6 clk_on=0", "tdclk=0.1e-9 clk_on=1")
        if text == before:
            raise StressError("the quadrature deck's clock parameters are not where expected")
    return text


def _add_tally(into: dict, lines) -> None:
    for k, v in soa_tally(lines).items():
        o = into.get(k, (0.0, 0))
        into[k] = (max(o[0], v[0]), o[1] + v[1])


def run_soa(deck: str, wd: Path, name: str) -> tuple[str, dict]:
    """spice.run, but the kit's SOA lines are tallied as they stream (they run to millions)
    and left out of the log: {"op": tally of the operating points' iterations (each analysis
    starts with one: ngspice's "Doing analysis" line), "tran": of the transients after them
    ("Initial Transient Solution")}."""
    wd.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(wd)
    (wd / f"{name}.sp").write_text(deck)
    keep, soa, phase = [], {"op": {}, "tran": {}}, "op"
    proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=wd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    batch = []
    for ln in proc.stdout:
        if "has exceeded" in ln:
            batch.append(ln)
            if len(batch) >= 20000:
                _add_tally(soa[phase], batch)
                batch = []
            continue
        keep.append(ln)
        new = ("tran" if "Initial Transient Solution" in ln else
               "op" if "Doing analysis at TEMP" in ln else phase)
        if new != phase:
            _add_tally(soa[phase], batch)
            batch, phase = [], new
    _add_tally(soa[phase], batch)
    rc = proc.wait()
    out = "".join(keep)
    (wd / f"{name}.log").write_text(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"(?i)\berror\b|aborted|timestep too small", ln) and "no error" not in ln.lower()]
    if rc != 0 or bad:
        raise spice.SimulationError(f"{wd / name}.sp: ngspice exit {rc}; " + "; ".join(bad[:5]))
    return out, soa


def soa_summary(tally: dict, devices=None) -> str:
    """pair -> the largest value, its device and its line count, over the devices given (all
    when None), and how many devices printed."""
    worst, devs = {}, set()
    for (dev, pair), (v, n) in tally.items():
        if devices is not None and dev not in devices:
            continue
        devs.add(dev)
        cur = worst.get(pair)
        if cur is None or v > cur[0]:
            worst[pair] = (v, dev, n)
    body = "; ".join(f"{p} {v:.3f} V at {d} ({n} lines)" for p, (v, d, n) in sorted(worst.items()))
    return f"{len(devs)} devices; " + (body or "none")


INJ_PROBES = [f"@n.{d}.nsg13_lv_nmos[{p}]" for d in INJ_DEVICES for p in ("ids", "vdss")]


def family_runs(c: dict, wd: Path, header: Path, netlist: Path, family: str) -> dict:
    """One ngspice process: 'reset', 'band_search', 'quad' (lor and locked) or 'quad_qinj'
    (locked_qinj: the quad deck in the quadrature-injection mode). Returns
    state -> list of (window dict(t, w, t0, t1, code)), the devices, the SOA tally."""
    name = c["name"]
    code_use = quadrature.CODE_IN_USE[name]
    amp_use = qosc_tb.AMP_IN_USE[name]
    code, amp, free_only, clock_on = {
        "reset": (RESET_BANK, RESET_AMP, True, True),
        "band_search": (code_use, amp_use, True, True),
        "quad": (code_use, amp_use, False, False),
        "quad_qinj": (code_use, amp_use, False, False)}[family]
    qinj = family == "quad_qinj"
    probe = quadrature.deck(c, header, netlist, code, amp=amp, free_only=True)
    devs_by_inst = tank_devices(probe, Path(netlist).read_text())
    devs = [d for ds in devs_by_inst.values() for d in ds]
    saves = sorted(set(quadrature.SAVES) | {f"v({n})" for n in nodes_of(devs)} | {"v(inj_tail)"})
    saves += INJ_PROBES if family == "quad" else []
    deck = _deck(c, header, netlist, code, amp, free_only, clock_on, saves, qinj=qinj)
    out, soa = run_soa(deck, wd, f"stress_{family}")
    free = measure.read_wrdata(wd / "free.txt", saves)
    wins_free = [dict(w=free, t0=quadrature.T_WIN_A, t1=quadrature.T_SWITCH - 50e-12, code=code),
                 dict(w=free, t0=quadrature.T_WIN_B, t1=quadrature.T_FREE, code=code ^ 1)]
    res = {"devices": devs_by_inst, "soa": soa, "amp": amp, "code": code, "out": out, "free": free}
    if family == "reset":
        # the reset codes alone (the deck's bit 0 change at T_SWITCH is no step of the IP at the
        # reset amplitude: the amplitude loop runs before band search)
        res[family] = wins_free[:1]
        return res
    if family not in ("quad", "quad_qinj"):
        # a band-search step: bank bit 0 changes at T_SWITCH (its cell's devices as bank_step)
        step_win = dict(w=free, t0=quadrature.T_SWITCH - 0.1e-9, t1=quadrature.T_WIN_B,
                        code=code ^ 1, step_bit=0, transition=True)
        res[family] = wins_free + [step_win]
        return res
    locked = "locked_qinj" if qinj else "locked"
    if not qinj:
        res["lor"] = wins_free
    res[locked] = []
    for tag in ("plus", "minus"):
        w = measure.read_wrdata(wd / f"lock_{tag}.txt", saves)
        res[locked].append(dict(w=w, t0=quadrature.T_LOCK - quadrature.WIN, t1=quadrature.T_LOCK,
                                  code=code, judge=quadrature.judge_lock(w, quadrature.T_LOCK),
                                  f_inj=quadrature.echoed(out, f"q{tag}_hz"), tag=tag))
    return res


def centre_run(c: dict, wd: Path, header: Path, netlist: Path, quad: dict) -> dict:
    """A fourth process: locked at the centre of the lock range (the incoming clock at the
    free-running frequency of run A of the quad family), the clock started where it puts the
    oscillator near its locked phase, the hold nodes where run A left them plus the
    injection's rise.  Its transient is the process's first, so the pair's device outputs
    (ids, vdss) are saved (after ngspice's reset they stay at their first value)."""
    name = c["name"]
    code, amp = quad["code"], quad["amp"]
    out = quad["out"]
    f_free = quadrature.echoed(out, "qfree_hz")
    pk_i = float(re.findall(r"^\s*qpk_i\s*=\s*(\S+)", out, re.M)[-1]) + quadrature.DPK[name][0]
    pk_q = float(re.findall(r"^\s*qpk_q\s*=\s*(\S+)", out, re.M)[-1]) + quadrature.DPK[name][1]
    fw = quad["free"]
    vi = fw["v(i_p)"] - fw["v(i_n)"]
    tc = measure.crossings(fw["time"], vi, 0.0, rising=True)
    tc = tc[tc > quadrature.T_CLK]
    if tc.size == 0:
        raise StressError("run A has no rising crossing after the clock's start time")
    psi = float(np.mean(quadrature.PSI_LOCK[name]))
    td = float(tc[0]) + psi / 360 / f_free - quadrature.T_HALF_EDGE
    b0 = code & 1
    step = 1.0 / qosc_tb.F_NOM / qosc_tb.STEPS_PER_CYCLE
    probe = quadrature.deck(c, header, netlist, code, amp=amp, free_only=True)
    devs_by_inst = tank_devices(probe, Path(netlist).read_text())
    devs = [d for ds in devs_by_inst.values() for d in ds]
    saves = sorted(set(quadrature.SAVES) | {f"v({n})" for n in nodes_of(devs)} | {"v(inj_tail)"})
    saves += INJ_PROBES
    patches = [
        (f"tdclk=1e-6 clk_on=0 inj_on=0 kick=1 b0a={b0} b0b={1 - b0}",
         f"tdclk={td:.6e} clk_on=1 inj_on=1 kick=1 b0a={b0} b0b={b0}"),
        (".param finj=7e9 ", f".param finj={f_free:.6e} "),
        (f"tran {step:.6e} {quadrature.T_FREE:.6e} 0 {step:.6e}",
         f"tran {step:.6e} {quadrature.T_LOCK:.6e} 0 {step:.6e}")]
    deck = _deck(c, header, netlist, code, amp, True, False, saves, patches, pk0=0.0)
    deck = deck.replace(".param pk_i0=0.0000 pk_q0=0.0000", f".param pk_i0={pk_i:.4f} pk_q0={pk_q:.4f}")
    if f"pk_i0={pk_i:.4f}" not in deck:
        raise StressError("the quadrature deck's hold-node parameters are not where expected")
    out2, soa = run_soa(deck, wd, "stress_centre")
    w = measure.read_wrdata(wd / "free.txt", saves)
    win = dict(w=w, t0=quadrature.T_LOCK - quadrature.WIN, t1=quadrature.T_LOCK, code=code,
               judge=quadrature.judge_lock(w, quadrature.T_LOCK), f_inj=f_free, tag="centre")
    return {"devices": devs_by_inst, "soa": soa, "amp": amp, "code": code, "window": win}


def state_figures(windows: list[dict], devs_by_inst: dict) -> dict:
    """Per device, the largest of each pair over the state's windows, the groups, the tank
    peak and settling."""
    per_dev, groups, settled, peak, notes = {}, {}, True, 0.0, []
    for win in windows:
        w = win["w"]
        t = w["time"]
        sel = (t >= win["t0"]) & (t <= win["t1"])
        tank = np.max(np.vstack([w[f"v({n})"] for n in ("i_p", "i_n", "q_p", "q_n")]), axis=0)
        if win.get("transition"):
            ok = True
            notes.append(f"a code step: bank bit {win['step_bit']} changes within the window "
                         f"{win['t0'] * 1e9:.2f}-{win['t1'] * 1e9:.2f} ns (no settling asked)")
        else:
            ok, d = window_settled(t, tank, win["t0"], win["t1"])
            notes.append(f"peak moved {d * 1e3:+.1f} mV in the window {win['t0'] * 1e9:.2f}-{win['t1'] * 1e9:.2f} ns")
        if "judge" in win and not win["judge"]["settled"]:
            ok = False
            notes.append(f"locked run {win['tag']} not locked or not settled")
        settled &= ok
        peak = max(peak, float(np.max(tank[sel])))
        cur = {}
        for inst, devs in devs_by_inst.items():
            for dv in devs:
                cur[dv.name] = pair_stress(w, sel, dv)
                g = group_of(inst, dv, win["code"])
                if (TANK_BLOCKS[inst] == "bank" and win.get("step_bit") is not None
                        and bank_bit(dv) == win["step_bit"]):
                    g = "bank_step"
                # a bank device counts in every group it took in the state's windows
                key = dv.name if TANK_BLOCKS[inst] != "bank" else f"{dv.name}@{g}"
                groups[key] = g
                if key != dv.name:
                    cur[key] = cur.pop(dv.name)
        per_dev = merge_max(per_dev, cur)
    return dict(per_dev=per_dev, groups=groups, settled=settled, peak=peak, notes=notes)


def injection_figures(win: dict) -> dict:
    """The injection pair in a locked window: tail minimum, triode time and charge shares,
    the fundamental of its differential current and the load it puts on the I tank."""
    w, t0, t1, f = win["w"], win["t0"], win["t1"], win["f_inj"]
    t = w["time"]
    sel = (t >= t0) & (t <= t1)
    out = {"tail_min_v": float(np.min(w["v(inj_tail)"][sel]))}
    for dev, d_node, g_node in (("ma", "i_p", "xinj.g_p"), ("mb", "i_n", "xinj.g_n")):
        ids = w[f"@n.xinj.x{dev}.nsg13_lv_nmos[ids]"][sel]
        vdss = w[f"@n.xinj.x{dev}.nsg13_lv_nmos[vdss]"][sel]
        vds = (w[f"v({d_node})"] - w["v(inj_tail)"])[sel]
        frac, share = triode_share(t[sel], vds, vdss, ids)
        out[f"{dev}_triode_time"] = frac
        out[f"{dev}_triode_charge"] = share
        out[f"{dev}_vgd_max_v"] = float(np.max((w[f"v({g_node})"] - w[f"v({d_node})"])[sel]))
    i_diff = w["@n.xinj.xma.nsg13_lv_nmos[ids]"] - w["@n.xinj.xmb.nsg13_lv_nmos[ids]"]
    v_diff = w["v(i_p)"] - w["v(i_n)"]
    i1 = fundamental(t, i_diff, f, t0, t1)
    v1 = fundamental(t, v_diff, f, t0, t1)
    # the pair draws ids(MA) from i_p and ids(MB) from i_n: the differential port's load
    # admittance is (i_a - i_b) / 2 over v(i_p) - v(i_n), as inj_tb's load deck takes it
    y = i1 / (2 * v1)
    out.update(i1_ma=abs(i1) * 1e3, v1_v=abs(v1),
               i1_phase_deg=math.degrees(math.atan2(y.imag, y.real)),
               g_ms=y.real * 1e3, c_ff=y.imag / (2 * math.pi * f) * 1e15)
    return out


# ---------------------------------------------------------------- report
def report_state(state: str, fig: dict) -> tuple[list[str], int]:
    lines = [f"# state {state}: " + "; ".join(fig["notes"])]
    if not fig["settled"]:
        lines.append(f"# state {state}: not settled: no figure")
        return lines, -1
    worst = worst_by_group(fig["per_dev"], fig["groups"])
    over = sorted({n.split("@")[0] for n, v in fig["per_dev"].items()
                   if any(x > RATING for x in v.values())})
    for g in sorted(worst):
        for p in PAIRS:
            v, dev = worst[g][p]
            flag = "  # over" if v > RATING else ""
            lines.append(f"stress_{state}_{g}_{p} = {v:.4f}{flag}  # {dev.split('@')[0]}")
    lines.append(f"tank_peak_{state}_v = {fig['peak']:.4f}")
    lines.append(f"devices_over_{state} = {len(over)}")
    return lines, len(over)


def run_corner(name: str, states: list[str]) -> tuple[list[str], bool]:
    c, wd, header, netlist = qosc_tb.design_setup(name, "stress")
    out = [f"# corner {name} ({spice.netlist_source(netlist)}; vdd {c['vdd']} V, {c['temp']} C); "
           f"rating {RATING} V on every terminal pair"]
    families = []
    if "reset" in states:
        families.append("reset")
    if "band_search" in states:
        families.append("band_search")
    if "locked" in states or "lor" in states:
        families.append("quad")
    if "locked_qinj" in states:
        families.append("quad_qinj")
    ok = True
    results = {}
    for fam in families:
        results[fam] = family_runs(c, wd / fam, header, netlist, fam)
    if "quad" in results and "locked" in states:
        results["centre"] = centre_run(c, wd / "centre", header, netlist, results["quad"])
        results["quad"]["locked"].append(results["centre"]["window"])
        families.append("centre")
    for state in STATES:
        if state not in states:
            continue
        if state in NOT_RUN:
            out.append(f"# state {state}: {NOT_RUN[state]}")
            continue
        fam = (state if state in ("reset", "band_search") else
               "quad_qinj" if state == "locked_qinj" else "quad")
        r = results[fam]
        codes = f"{r['code']}" if state == "reset" else f"{r['code']} and {r['code'] ^ 1}"
        out.append(f"# state {state}: amplitude code {r['amp']}, bank code {codes}")
        fig = state_figures(r[state], r["devices"])
        lines, n_over = report_state(state, fig)
        out += lines
        ok &= n_over >= 0
        if state == "locked" and fig["settled"]:
            win = results["centre"]["window"]
            out.append(f"# the injection pair locked at the centre of the lock range "
                       f"({win['f_inj'] / 1e9:.5f} GHz, I against the clock "
                       f"{win['judge']['phase_vs_ref']:+.1f} deg): triode where Vds < vdss while it "
                       f"carries over {TRIODE_MIN_FRACTION:.0%} of its peak current; the load is "
                       f"(i_a - i_b) / 2 against v(i_p) - v(i_n) at the clock's frequency")
            out += [f"inj_centre_{k} = {v:.4f}" for k, v in injection_figures(win).items()]
    for fam in families:
        soa = results[fam]["soa"]
        tank = {d.name for ds in results[fam]["devices"].values() for d in ds}
        out.append(f"# kit_soa_{fam} operating point (every Newton iterate): {soa_summary(soa['op'])}")
        out.append(f"# kit_soa_{fam} transients (whole runs, start-up included), every device: "
                   f"{soa_summary(soa['tran'])}")
        out.append(f"# kit_soa_{fam} transients, the tank devices: {soa_summary(soa['tran'], tank)}")
    return out, ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--states", nargs="+", default=list(STATES), choices=STATES)
    args = ap.parse_args(argv)
    ok = True
    with ThreadPoolExecutor(1 if len(args.corner) == 1 else 2) as pool:
        for lines, good in pool.map(lambda n: run_corner(n, args.states), args.corner):
            print("\n".join(lines), flush=True)
            ok &= good
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, qosc_tb.DeckError, StressError) as exc:
        print(f"stress: {exc}", file=sys.stderr)
        sys.exit(1)
