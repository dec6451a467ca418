"""Block bench of the comparator sa_cmp and the bang-bang detector bbpfd (IHP SG13G2, ngspice).

Parts (each prints `name = number` lines; the figures come from transistor-level transients of
analog/sa_cmp.spice, analog/bbpfd.spice and the kit's standard cells):

  cmp   sa_cmp at 109.375 MHz, inputs from 1 kohm sources each side, outputs loaded with a kit
        inverter each.  Offset by a three-stage parallel bisection (nine differential input steps
        per run, each tried after a strong high and after a strong low decision, which also gives
        the hysteresis), resolution time (clk 50% to the rising output's 50%) against overdrive,
        the regeneration time constant fitted from it, kick-back at the inputs and power; at input
        common modes 0.45, 0.6, 0.8 and 1.0 V.
  pfd   bbpfd with ref and fb from kit inverters (sg13g2_inv_1 fed from 200 ohm sources, edges of
        40 ps 20-80%) at 218.75 MHz, clk_rt made from fb by a kit flop divider (a matching
        dummy flop loads ref), early/late loaded with kit inverters.  One comparison per cycle
        with a different phase offset, -200 to +200 ps, then a second run inside the bracket of
        the switch point: the arbiter's decision against the phase offset measured at the pins,
        the switch point, the region of mixed decisions, the arbiter's resolution time and the
        metastable width extrapolated from it, the retiming flop checked against the arbiter,
        and power.
  freq  bbpfd with fb at 218.75*(1 +- 0.005) MHz, starting 0.3 of a period ahead (fast) or behind
        (slow) so that the phase passes half a period inside the window: the decisions of 64
        comparison cycles and the retimed early/late samples of those cycles, counted.

  mm    the comparator's offset at 0.6 V common mode over --seeds fixed mismatch seeds (the
        kit's mos_*_mismatch sections, .option seed=N in the header; not a default part).
  cost  simulation cost of the netlists (not a default part): the MOS, kit-resistor and
        cap_cmim instances of bbpfd and sa_cmp after flattening (kit standard cells included),
        and ngspice's own count of transient time points and iterations, with its analysis and
        device-evaluation times, for one part-freq deck (fb fast, 64 comparisons) at the corner.  Run it with
        $SIGNOFF_NETLIST pointing at an older copy of the two blocks to compare.

Usage: python3 benches/blocks/pfd_tb.py [--corner tt slow fast] [--part cmp pfd freq mm cost]
       [--seeds N]
Under signoff the corner comes from $SIGNOFF_CORNER with its header $SIGNOFF_HEADER and the
netlist $SIGNOFF_NETLIST; outside it the three corners of benches/spice.py are written here.
Scratch output goes to $SIGNOFF_DIR or /tmp/work/pfd/.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
WORK = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/pfd")

F_CMP = 109.375e6          # the amplitude loop's comparator clock (clk_ctl)
F_REF = 218.75e6           # the comparison rate
R_IN = 1e3                 # source resistance of each comparator input, ohm
R_DRV = 200.0              # source resistance ahead of the kit inverters driving ref/fb, ohm
EDGE_2080 = 40e-12         # 20-80% edge of the sources
STEP = 10e-12              # transient step (about 450 steps a comparison cycle)


# ----------------------------------------------------------------------------- measurements
def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError("a waveform needs equal-length 1-D time and value arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform time is not strictly increasing")
    return t, v


def crossings(t, v, level: float, direction: str = "rise") -> np.ndarray:
    """Times where v crosses level going up ("rise") or down ("fall"), linearly interpolated."""
    t, v = _check_wave(t, v)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    x = v - level
    if direction == "rise":
        idx = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    else:
        idx = np.where((x[:-1] > 0) & (x[1:] <= 0))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def sample(t, v, times) -> np.ndarray:
    """v at the given times (linear interpolation); every time must lie inside the waveform."""
    t, v = _check_wave(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError("sample time outside the waveform")
    return np.interp(times, t, v)


def logic_levels(values, vdd: float) -> np.ndarray:
    """CMOS levels to 0/1; a value between 0.3 and 0.7 of vdd is not a logic level and raises."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if vdd <= 0 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("logic_levels needs finite values and a positive vdd")
    bad = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(bad):
        raise ValueError(f"{int(bad.sum())} value(s) are not CMOS levels: {values[bad][:4]}")
    return (values >= 0.7 * vdd).astype(int)


def switch_point(x, decision) -> dict:
    """Where a decision goes from 0 (low x) to 1 (high x).

    Returns lo (largest x decided 0), hi (smallest x decided 1), point (their middle) and
    mixed (the width of the region where decisions are not monotonic, 0 when lo < hi).
    Raises when the decisions do not start at 0 and end at 1 (a reversed sign), or are garbled.
    """
    x = np.asarray(x, dtype=float)
    d = np.asarray(decision)
    if x.ndim != 1 or d.shape != x.shape or x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("switch_point needs equal-length 1-D inputs of 2 points or more")
    if not np.all(np.isin(d, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    order = np.argsort(x, kind="stable")
    x, d = x[order], d[order].astype(int)
    if d[0] != 0 or d[-1] != 1:
        raise ValueError("decisions do not go from 0 at the lowest input to 1 at the highest")
    lo = float(x[d == 0].max())
    hi = float(x[d == 1].min())
    return dict(lo=lo, hi=hi, point=0.5 * (lo + hi), mixed=max(0.0, lo - hi))


def delays(t_from, t_to, window: float) -> np.ndarray:
    """For each time in t_from, the delay to the first time in t_to after it, within window.

    Raises if any t_from has no t_to inside the window (a missing output edge)."""
    t_from = np.atleast_1d(np.asarray(t_from, dtype=float))
    t_to = np.sort(np.atleast_1d(np.asarray(t_to, dtype=float)))
    if t_from.size == 0 or window <= 0:
        raise ValueError("delays needs start times and a positive window")
    out = []
    for a in t_from:
        later = t_to[t_to > a]
        if later.size == 0 or later[0] - a > window:
            raise ValueError(f"no output edge within {window:g} s after {a:g} s")
        out.append(later[0] - a)
    return np.array(out)


def regen_fit(overdrive, t_res) -> tuple[float, float]:
    """Fit t_res = a - tau*ln(overdrive): returns (tau, a). overdrive > 0, at least 2 distinct."""
    od = np.asarray(overdrive, dtype=float)
    tr = np.asarray(t_res, dtype=float)
    if od.shape != tr.shape or od.size < 2 or np.any(od <= 0) or np.unique(od).size < 2:
        raise ValueError("regen_fit needs 2 or more distinct positive overdrives, one time each")
    slope, a = np.polyfit(np.log(od), tr, 1)
    return float(-slope), float(a)


def metastable_width(tau: float, a: float, t_avail: float) -> float:
    """Full width (in the overdrive's unit) of the input region whose resolution exceeds t_avail,
    from t_res = a - tau*ln|x - x0|: 2*exp((a - t_avail)/tau)."""
    if tau <= 0 or not math.isfinite(a) or not math.isfinite(t_avail):
        raise ValueError("metastable_width needs a positive tau and finite times")
    return 2.0 * math.exp((a - t_avail) / tau)


def count_signs(early, late) -> dict:
    """Counts of early-only, late-only and invalid (both or neither) samples of 0/1 bits."""
    e = np.atleast_1d(np.asarray(early))
    l_ = np.atleast_1d(np.asarray(late))
    if e.shape != l_.shape or e.size == 0 or not np.all(np.isin(e, (0, 1))) \
            or not np.all(np.isin(l_, (0, 1))):
        raise ValueError("count_signs needs equal-length 0/1 sequences")
    return dict(early=int(np.sum((e == 1) & (l_ == 0))), late=int(np.sum((e == 0) & (l_ == 1))),
                invalid=int(np.sum(e == l_)))


def kickback(t, v, t_edges, window: float) -> float:
    """Largest |v - v(edge)| within window after each edge (the input's disturbance), volts."""
    t, v = _check_wave(t, v)
    t_edges = np.atleast_1d(np.asarray(t_edges, dtype=float))
    if t_edges.size == 0 or window <= 0:
        raise ValueError("kickback needs edges and a positive window")
    worst = 0.0
    for a in t_edges:
        if a < t[0] or a + window > t[-1]:
            raise ValueError("kick-back window outside the waveform")
        m = (t >= a) & (t <= a + window)
        v0 = np.interp(a, t, v)
        worst = max(worst, float(np.max(np.abs(v[m] - v0))))
    return worst


def kick_charge(t, i, t_edges, window: float) -> float:
    """Largest |charge| (coulomb) that current i moves within window after each edge, the
    running integral from the edge: the kick-back charge an input draws from its source."""
    t, i = _check_wave(t, i)
    t_edges = np.atleast_1d(np.asarray(t_edges, dtype=float))
    if t_edges.size == 0 or window <= 0:
        raise ValueError("kick_charge needs edges and a positive window")
    worst = 0.0
    for a in t_edges:
        if a < t[0] or a + window > t[-1]:
            raise ValueError("kick-back window outside the waveform")
        m = (t > a) & (t < a + window)
        tt = np.concatenate([[a], t[m], [a + window]])
        ii = np.interp(tt, t, i)
        q = np.concatenate([[0.0], np.cumsum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))])
        worst = max(worst, float(np.max(np.abs(q))))
    return worst


# ----------------------------------------------------------------------------- ngspice plumbing
def corner_dict(name: str) -> dict:
    if os.environ.get("SIGNOFF_CORNER"):
        return spice.corner()
    if name not in spice.CORNERS:
        raise spice.SimulationError(f"unknown corner {name!r}; the specification names "
                                    f"{sorted(spice.CORNERS)}")
    return dict(spice.CORNERS[name], name=name)


def header_text(c: dict, seed: int | None = None) -> str:
    env = os.environ.get("SIGNOFF_HEADER")
    if env:
        return f".include {env}\n"
    h = spice.header(c)
    if seed is not None:
        p = c["process"]
        h = h.replace(f"cornerMOSlv.lib mos_{p}\n", f"cornerMOSlv.lib mos_{p}_mismatch\n")
        h = f".option seed={int(seed)}\n" + h
    return h


def netlist_text() -> str:
    env = os.environ.get("SIGNOFF_NETLIST")
    lines = [f".include {spice.STDCELL_SPICE}"]
    if env:
        lines.append(f".include {env}")
    else:
        lines += [f".include {ROOT / 'analog' / 'sa_cmp.spice'}",
                  f".include {ROOT / 'analog' / 'bbpfd.spice'}"]
    return "\n".join(lines) + "\n"


def read_wrdata(path: Path, names: list[str]) -> dict:
    """ngspice wrdata columns (time, value pairs) into a dict of arrays, 'time' first."""
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"{path}: expected {2 * len(names)} columns, got {d.shape}")
    out = {"time": d[:, 0]}
    for k, n in enumerate(names):
        out[n] = d[:, 2 * k + 1]
    return out


def run_deck(deck: str, name: str, names: list[str]) -> tuple[dict, str]:
    wd = WORK / name
    text = spice.run(deck, wd, name)
    return read_wrdata(wd / f"{name}.txt", names), text


def pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def square_pwl(rises, period: float, vdd: float, invert: bool = False, t_end: float = 0.0) -> str:
    """A square wave rising at each time of rises, falling half its period later, 20-80% edges
    of EDGE_2080 (0-100% of EDGE_2080/0.6). invert gives the complement (for an inverting driver)."""
    tr = EDGE_2080 / 0.6
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    pts = [(0.0, lo)]
    for r in rises:
        pts += [(r - tr / 2, lo), (r + tr / 2, hi), (r + period / 2 - tr / 2, hi),
                (r + period / 2 + tr / 2, lo)]
    if t_end > pts[-1][0]:
        pts.append((t_end, lo))
    return pwl(pts)


# ----------------------------------------------------------------------------- sa_cmp part
def cmp_deck(c: dict, cm: float, dv: list[float], tag: str, seed: int | None = None) -> tuple[str, list[str], float, float]:
    """sa_cmp clocked at F_CMP; cycle k compares in_p - in_n = dv[k] (set while clk is low)."""
    T = 1.0 / F_CMP
    t0 = 2e-9
    vdd = c["vdd"]
    n = len(dv)
    tstop = t0 + (n + 0.5) * T
    pts_p, pts_n = [(0.0, cm + dv[0] / 2)], [(0.0, cm - dv[0] / 2)]
    for k in range(1, n):
        ts = t0 + (k - 0.5) * T + 0.1 * T            # while clk is low
        pts_p += [(ts, cm + dv[k - 1] / 2), (ts + 0.2e-9, cm + dv[k] / 2)]
        pts_n += [(ts, cm - dv[k - 1] / 2), (ts + 0.2e-9, cm - dv[k] / 2)]
    rises = [t0 + k * T for k in range(n)]
    names = ["clk", "in_p", "in_n", "out_p", "out_n", "src_p", "src_n"]
    deck = f"""* sa_cmp bench {tag}
{header_text(c, seed)}
{netlist_text()}
.options method=trap
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
* clock: kit buffer fed from a 200 ohm source, 40 ps 20-80% edges
Vck ck0 0 PWL({square_pwl(rises, T, vdd, t_end=tstop)})
Rck ck0 ck1 {R_DRV}
XBck clk ck1 vdd 0 sg13g2_buf_2
Vp src_p 0 PWL({pwl(pts_p)})
Vn src_n 0 PWL({pwl(pts_n)})
Rp src_p in_p {R_IN}
Rn src_n in_n {R_IN}
XDUT clk in_p in_n out_p out_n vddc 0 sa_cmp
XLp lp out_p vdd 0 sg13g2_inv_1
XLn ln out_n vdd 0 sg13g2_inv_1
.tran {STEP} {tstop}
.control
run
wrdata {tag}.txt {' '.join(f'v({x})' for x in names)}
meas tran cmp_iavg_{tag} avg i(Vddc) from={t0 - 0.2 * T} to={t0 + (n - 0.2) * T}
.endc
.end
"""
    return deck, names, t0, T


def cmp_decisions(c, cm, dv, tag, seed=None):
    deck, names, t0, T = cmp_deck(c, cm, dv, tag, seed)
    w, text = run_deck(deck, tag, names)
    vdd = c["vdd"]
    ck = crossings(w["time"], w["clk"], vdd / 2, "rise")
    ck = ck[ck > t0 - 0.2 * T][:len(dv)]
    if ck.size != len(dv):
        raise spice.SimulationError(f"{tag}: {ck.size} clock edges for {len(dv)} comparisons")
    at = ck + 0.45 * T
    p = logic_levels(sample(w["time"], w["out_p"], at), vdd)
    n = logic_levels(sample(w["time"], w["out_n"], at), vdd)
    if np.any(p == n):
        raise spice.SimulationError(f"{tag}: out_p and out_n not complementary")
    fig = spice.figures(text)
    iavg = -fig.get(f"cmp_iavg_{tag}".lower(), float("nan"))
    return p, ck, w, iavg


def cmp_offset(c, cm, tag, seed=None, span=24e-3, stages=3):
    """Parallel bisection: 10 levels a stage (none exactly at the middle), each tried after a
    strong high and after a strong low decision."""
    lo, hi = -span, span
    res = None
    for s in range(stages):
        levels = np.linspace(lo, hi, 10)
        dv = []
        for x in levels:
            dv += [+0.1, float(x), -0.1, float(x)]
        p, _, _, _ = cmp_decisions(c, cm, dv, f"{tag}_s{s}", seed)
        after_hi = p[1::4]
        after_lo = p[3::4]
        r_hi = switch_point(levels, after_hi)
        r_lo = switch_point(levels, after_lo)
        res = dict(offset=0.5 * (r_hi["point"] + r_lo["point"]),
                   hysteresis=r_lo["point"] - r_hi["point"],
                   mixed=max(r_hi["mixed"], r_lo["mixed"]))
        lo = min(r_hi["lo"], r_lo["lo"], r_hi["hi"], r_lo["hi"])
        hi = max(r_hi["lo"], r_lo["lo"], r_hi["hi"], r_lo["hi"])
        res["step"] = (levels[1] - levels[0])
    return res


def cmp_resolution(c, cm, tag, offset=0.0):
    """Resolution time against overdrive, alternating sign each cycle; kick-back and power."""
    ods = [100e-3, 10e-3, 1e-3, 0.25e-3]
    dv, od_of = [], []
    for od in ods:
        for k in range(4):
            s = 1 if k % 2 == 0 else -1
            dv.append(offset + s * od)
            od_of.append(od)
    dv = [offset - 0.1] + dv
    od_of = [None] + od_of
    p, ck, w, iavg = cmp_decisions(c, cm, dv, tag)
    want = (np.array(dv) > offset).astype(int)
    if np.any(p != want):
        raise spice.SimulationError(f"{tag}: wrong decision at overdrive {np.array(dv)[p != want]}")
    vdd = c["vdd"]
    t = w["time"]
    rise_p = crossings(t, w["out_p"], vdd / 2, "rise")
    rise_n = crossings(t, w["out_n"], vdd / 2, "rise")
    T = 1.0 / F_CMP
    res = {}
    for od in ods:
        sel = [i for i, o in enumerate(od_of) if o == od]
        tr = []
        for i in sel:
            edges = rise_p if p[i] == 1 else rise_n
            tr.append(delays([ck[i]], edges, 0.4 * T)[0])
        res[od] = float(np.mean(tr))
    tau, a = regen_fit([o for o in ods[1:]], [res[o] for o in ods[1:]])
    kb_cm = max(kickback(t, w["in_p"], ck, 1e-9), kickback(t, w["in_n"], ck, 1e-9))
    dif = w["in_p"] - w["in_n"]
    kb_dm = kickback(t, dif, ck, 1e-9)
    ip = (w["src_p"] - w["in_p"]) / R_IN
    i_n = (w["src_n"] - w["in_n"]) / R_IN
    q = max(kick_charge(t, ip, ck, 1e-9), kick_charge(t, i_n, ck, 1e-9))
    return dict(tres=res, tau=tau, a=a, kick_mv=kb_cm * 1e3, kick_diff_mv=kb_dm * 1e3,
                kick_fc=q * 1e15, power_uw=iavg * vdd * 1e6)


def part_cmp(c):
    cn = c["name"]
    for cm in (0.45, 0.6, 0.8, 1.0):
        tag = f"cmp_{cn}_{int(round(cm * 100)):03d}"
        off = cmp_offset(c, cm, tag + "_off")
        r = cmp_resolution(c, cm, tag + "_res", off["offset"])
        k = f"{cn}_cm{int(round(cm * 100)):03d}"
        print(f"sa_offset_mv_{k} = {off['offset'] * 1e3:.4f}")
        print(f"sa_hysteresis_mv_{k} = {off['hysteresis'] * 1e3:.4f}")
        print(f"sa_offset_step_mv_{k} = {off['step'] * 1e3:.4f}")
        for od, tr in r["tres"].items():
            print(f"sa_tres_ps_{k}_od{od * 1e3:g}mv".replace(".", "p") + f" = {tr * 1e12:.1f}")
        print(f"sa_tau_ps_{k} = {r['tau'] * 1e12:.2f}")
        print(f"sa_kickback_mv_{k} = {r['kick_mv']:.2f}")
        print(f"sa_kickback_diff_mv_{k} = {r['kick_diff_mv']:.3f}")
        print(f"sa_kickback_charge_fc_{k} = {r['kick_fc']:.3f}")
        print(f"sa_power_uw_{k} = {r['power_uw']:.2f}")
        sys.stdout.flush()


def part_mm(c, seeds: int):
    """Comparator offset at 0.6 V common mode over fixed mismatch seeds 1..seeds."""
    cn = c["name"]
    offs = []
    for s in range(1, seeds + 1):
        o = cmp_offset(c, 0.6, f"cmp_{cn}_mm{s}", seed=s, span=40e-3)
        offs.append(o["offset"])
        print(f"sa_offset_mv_{cn}_seed{s} = {o['offset'] * 1e3:.3f}")
        sys.stdout.flush()
    print(f"sa_offset_rms_mv_{cn} = {float(np.sqrt(np.mean(np.square(offs)))) * 1e3:.3f}")
    print(f"sa_offset_worst_mv_{cn} = {float(np.max(np.abs(offs))) * 1e3:.3f}")


# ----------------------------------------------------------------------------- bbpfd parts
PFD_NAMES = ["ref", "fb", "clk_rt", "early", "late", "ck", "cp", "cn", "up", "dn", "xp", "xn"]


def pfd_deck(c: dict, ref_rises, fb_rises, tstop: float, tag: str) -> str:
    vdd = c["vdd"]
    T = 1.0 / F_REF
    fb_period = float(np.median(np.diff(fb_rises))) if len(fb_rises) > 1 else T
    probes = ("v(ref) v(fb) v(crt) v(early) v(late) v(xp.ck) v(xp.cp) v(xp.cn) v(xp.up) v(xp.dn) "
              "v(xp.xa.xp) v(xp.xa.xn)")
    return f"""* bbpfd bench {tag}
{header_text(c)}
{netlist_text()}
.options method=trap
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
* ref and fb: kit inverters fed from {R_DRV:g} ohm sources (the sources carry the complement)
Vr r0 0 PWL({square_pwl(ref_rises, T, vdd, invert=True, t_end=tstop)})
Vf f0 0 PWL({square_pwl(fb_rises, fb_period, vdd, invert=True, t_end=tstop)})
Rr r0 r1 {R_DRV}
Rf f0 f1 {R_DRV}
XIr ref r1 vdd 0 sg13g2_inv_1
XIf fb f1 vdd 0 sg13g2_inv_1
* clk_rt stands in for clk_ctl: fb divided by two in a kit flop; the same flop loads ref
XDV crt crtb fb crtb vdd vdd 0 sg13g2_dfrbp_1
XDR drt drtb ref drtb vdd vdd 0 sg13g2_dfrbp_1
XP ref fb crt early late vddp 0 bbpfd
XLe el early vdd 0 sg13g2_inv_1
XLl ll late vdd 0 sg13g2_inv_1
.tran {STEP} {tstop}
.control
run
wrdata {tag}.txt {probes}
meas tran pfd_iavg_{tag} avg i(Vddp) from={ref_rises[1] - 0.1 * T} to={ref_rises[-1] - 0.1 * T}
.endc
.end
"""


def pfd_run(c, ref_rises, fb_rises, tstop, tag):
    """Run a bbpfd deck; per comparison: pin phase (fb - ref), arbiter decision, resolution."""
    deck = pfd_deck(c, ref_rises, fb_rises, tstop, tag)
    w, text = run_deck(deck, tag, PFD_NAMES)
    vdd = c["vdd"]
    t = w["time"]
    T = 1.0 / F_REF
    ck = crossings(t, w["ck"], vdd / 2, "rise")
    ck = ck[ck > ref_rises[0] - 0.5 * T]
    fig = spice.figures(text)
    iavg = -fig.get(f"pfd_iavg_{tag}".lower(), float("nan"))
    return w, ck, iavg


def arbiter_decisions(w, ck, vdd):
    """Held arbiter output after each ck edge (sampled just before the next one, or 2 ns after)."""
    t = w["time"]
    at = np.append(ck[1:] - 30e-12, min(ck[-1] + 2e-9, t[-1]))
    cp = logic_levels(sample(t, w["cp"], at), vdd)
    cn = logic_levels(sample(t, w["cn"], at), vdd)
    if np.any(cp == cn):
        raise spice.SimulationError("arbiter outputs not complementary")
    return cp


def retimed_samples(w, vdd):
    """early/late just before each clk_rt rising edge (what the logic samples)."""
    t = w["time"]
    crt = crossings(t, w["clk_rt"], vdd / 2, "rise")
    at = crt[1:] - 30e-12
    e = logic_levels(sample(t, w["early"], at), vdd)
    la = logic_levels(sample(t, w["late"], at), vdd)
    return at, e, la


def part_pfd(c):
    cn = c["name"]
    vdd = c["vdd"]
    T = 1.0 / F_REF
    t0 = 3e-9
    coarse = [200, 150, 100, 60, 30, 15, 8, 4, 2, 1, 0.5]
    offsets = []
    for x in coarse:
        offsets += [x * 1e-12, -x * 1e-12]
    results = []

    def one(offs, tag):
        n = len(offs)
        ref_r = [t0 + k * T for k in range(n + 3)]
        fb_r = [ref_r[k] + (offs[k - 2] if 2 <= k < n + 2 else 0.0) for k in range(n + 3)]
        w, ck, iavg = pfd_run(c, ref_r, fb_r, t0 + (n + 3) * T, tag)
        t = w["time"]
        rr = crossings(t, w["ref"], vdd / 2, "rise")
        fr = crossings(t, w["fb"], vdd / 2, "rise")
        # comparisons 2..n+1 carry the offsets; pair each ck edge with its ref edge
        dec = arbiter_decisions(w, ck, vdd)
        up_fall = crossings(t, w["up"], vdd / 2, "fall")
        # the arbiter has resolved when its regeneration nodes are half a supply apart
        split = crossings(t, np.abs(w["xp"] - w["xn"]), vdd / 2, "rise")
        rows = []
        for k in range(2, n + 2):
            r_k = rr[np.argmin(np.abs(rr - ref_r[k]))]
            f_k = fr[np.argmin(np.abs(fr - fb_r[k]))]
            j = int(np.searchsorted(ck, min(r_k, f_k)))
            if j >= ck.size or ck[j] > min(r_k, f_k) + T / 2:
                raise spice.SimulationError(f"{tag}: no arbiter clock after comparison {k}")
            fall = up_fall[up_fall > ck[j]][0]
            later = split[split > ck[j]]
            tres = later[0] - ck[j] if later.size and later[0] < ck[j] + T / 2 else float("nan")
            rows.append(dict(dt=f_k - r_k, late=int(dec[j]), tres=tres, tavail=fall - ck[j]))
        # retiming flop: each sample equals the arbiter's held output at its retiming edge
        at, e, la = retimed_samples(w, vdd)
        cs = count_signs(e, la)
        return rows, cs, iavg, w

    rows, cs1, iavg, w = one(offsets, f"pfd_{cn}_coarse")
    results += rows
    sp = switch_point([-r["dt"] for r in rows], [1 - r["late"] for r in rows])
    # fine run inside the bracket (in source offsets, around the measured pin bracket)
    pin_vs_src = np.median([r["dt"] - o for r, o in zip(rows, offsets)])
    fine_src = list(np.linspace(-sp["hi"], -sp["lo"], 9) - pin_vs_src)
    fine = []
    for x in fine_src:
        fine += [200e-12, float(x), -200e-12, float(x)]
    rows2, cs2, _, _ = one(fine, f"pfd_{cn}_fine")
    results += rows2
    (WORK / f"pfd_{cn}_rows.txt").write_text("".join(
        f"{r['dt'] * 1e12:.4f} {r['late']} {r['tres'] * 1e12:.1f} {r['tavail'] * 1e12:.1f}\n"
        for r in results))
    # early = fb first: decision 1 - late against fb's lead (ref - fb) = -dt
    lead = [-r["dt"] for r in results]
    early = [1 - r["late"] for r in results]
    sp = switch_point(lead, early)
    wrong = [r for r in results if (r["dt"] > 0 and r["late"] == 0) or (r["dt"] < 0 and r["late"] == 1)]
    dead = max([abs(r["dt"]) for r in wrong], default=0.0)
    tres = [r["tres"] for r in results if math.isfinite(r["tres"])]
    small = [(abs(r["dt"] + sp["point"]), r["tres"]) for r in results
             if math.isfinite(r["tres"]) and abs(r["dt"] + sp["point"]) > 0.05e-12
             and abs(r["dt"]) < 40e-12]
    print(f"pfd_switch_point_ps_{cn} = {sp['point'] * 1e12:.4f}")
    print(f"pfd_switch_bracket_ps_{cn} = {(sp['hi'] - sp['lo']) * 1e12:.4f}")
    print(f"pfd_mixed_width_ps_{cn} = {sp['mixed'] * 1e12:.4f}")
    print(f"pfd_dead_zone_ps_{cn} = {dead * 1e12:.4f}")
    print(f"pfd_wrong_decisions_over_1ps_{cn} = {sum(1 for r in wrong if abs(r['dt']) >= 1e-12)}")
    print(f"pfd_decisions_tested_{cn} = {len(results)}")
    print(f"pfd_tres_max_ps_{cn} = {max(tres) * 1e12:.1f}")
    print(f"pfd_tres_200ps_ps_{cn} = "
          f"{np.nanmean([r['tres'] for r in results if abs(abs(r['dt']) - 200e-12) < 15e-12]) * 1e12:.1f}")
    print(f"pfd_unresolved_{cn} = {sum(1 for r in results if not math.isfinite(r['tres']))}")
    tavail = min(r["tavail"] for r in results)
    print(f"pfd_t_avail_ps_{cn} = {tavail * 1e12:.1f}")
    if len(small) >= 2 and np.unique([s[0] for s in small]).size >= 2:
        tau, a = regen_fit([s[0] for s in small], [s[1] for s in small])
        print(f"pfd_regen_tau_ps_{cn} = {tau * 1e12:.2f}")
        if tau > 0:
            print(f"pfd_metastable_width_fs_{cn} = {metastable_width(tau, a, tavail) * 1e15:.3g}")
    print(f"pfd_retimed_invalid_{cn} = {cs1['invalid'] + cs2['invalid']}")
    print(f"pfd_power_uw_{cn} = {iavg * vdd * 1e6:.1f}")
    sys.stdout.flush()


def part_freq(c):
    cn = c["name"]
    vdd = c["vdd"]
    T = 1.0 / F_REF
    t0 = 3e-9
    warm, n = 3, 64
    for sign, label in ((+1, "fast"), (-1, "slow")):
        Tf = T / (1 + sign * 0.005)
        start = -sign * 0.3 * T            # fast fb starts 0.3 T ahead, slow fb 0.3 T behind
        # two aligned comparisons leave the PFD idle in a known state; then the offset starts,
        # so that a fast fb's first edge comes before ref's (fb leads) and a slow one's after
        ref_r = [t0 + k * T for k in range(warm + n + 2)]
        nf = warm + n + 2
        fb_r = [t0, t0 + T] + [t0 + 2 * T + start + k * Tf for k in range(nf)]
        tstop = t0 + (warm + n + 1.5) * T
        w, ck, iavg = pfd_run(c, ref_r, fb_r, tstop, f"freq_{cn}_{label}")
        t = w["time"]
        dec = arbiter_decisions(w, ck, vdd)
        t_count0 = t0 + (warm + 0.5) * T
        sel = np.flatnonzero(ck > t_count0)[:n]          # the next n comparisons
        if sel.size != n:
            raise spice.SimulationError(f"freq_{cn}_{label}: {sel.size} comparisons, not {n}")
        d = dec[sel]
        cs = count_signs(1 - d, d)
        at, e, la = retimed_samples(w, vdd)
        rsel = (at > ck[sel[0]] + 3e-9) & (at < ck[sel[-1]] + 3e-9)
        cr = count_signs(e[rsel], la[rsel])
        rr = crossings(t, w["ref"], vdd / 2, "rise")
        fr = crossings(t, w["fb"], vdd / 2, "rise")
        lead0 = (t_count0 - 2 * T - start - t0) / Tf      # fb edges elapsed at the window start
        lead_start = -(start + (math.ceil(lead0) * (Tf - T))) / T
        lead_end = -(start + (math.ceil(lead0) + n) * (Tf - T)) / T
        print(f"pfd_fb_{label}_lead_start_periods_{cn} = {lead_start:.3f}")
        print(f"pfd_fb_{label}_lead_end_periods_{cn} = {lead_end:.3f}")
        print(f"pfd_fb_{label}_comparisons_{cn} = {int(sel.size)}")
        print(f"pfd_fb_{label}_early_{cn} = {cs['early']}")
        print(f"pfd_fb_{label}_late_{cn} = {cs['late']}")
        print(f"pfd_fb_{label}_retimed_samples_{cn} = {int(rsel.sum())}")
        print(f"pfd_fb_{label}_retimed_early_{cn} = {cr['early']}")
        print(f"pfd_fb_{label}_retimed_late_{cn} = {cr['late']}")
        print(f"pfd_fb_{label}_retimed_invalid_{cn} = {cr['invalid']}")
        print(f"pfd_fb_{label}_ref_edges_{cn} = {int(np.sum((rr > t_count0) & (rr < t_count0 + n * T)))}")
        print(f"pfd_fb_{label}_fb_edges_{cn} = {int(np.sum((fr > t_count0) & (fr < t_count0 + n * T)))}")
        sys.stdout.flush()


def count_devices(text: str, top: str) -> dict:
    """MOS and kit-resistor instances inside subcircuit top, subcircuits flattened.

    text holds the .subckt definitions (kit cells and project blocks); model names sg13_lv_*
    and sg13_hv_* count as MOS, rppd/rhigh/rsil as resistors, cap_cmim as capacitors."""
    subs: dict[str, list[list[str]]] = {}
    cur = None
    lines = []
    for raw in text.splitlines():                     # join + continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        k = f[0].lower()
        if k == ".subckt":
            cur = f[1].lower()
            subs[cur] = []
        elif k == ".ends":
            cur = None
        elif cur is not None and k.startswith("x"):
            toks = [t for t in f[1:] if "=" not in t]
            subs[cur].append([t.lower() for t in toks])
    if top.lower() not in subs:
        raise ValueError(f"no subcircuit {top!r}")
    kinds = {"mos": ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
             "res": ("rppd", "rhigh", "rsil"), "cap": ("cap_cmim",)}

    def walk(name, depth=0):
        if depth > 20:
            raise ValueError("subcircuit nesting too deep")
        n = dict(mos=0, res=0, cap=0)
        for toks in subs[name]:
            model = toks[-1]
            hit = [k for k, v in kinds.items() if model in v]
            if hit:
                n[hit[0]] += 1
            elif model in subs:
                for k, v in walk(model, depth + 1).items():
                    n[k] += v
        return n
    return walk(top.lower())


def rusage_figures(out: str) -> dict:
    """ngspice's `rusage all` lines: analysis time, transient time points and iterations."""
    want = {"total analysis time": "cpu_s", "transient timepoints": "tran_points",
            "transient iterations": "tran_iterations", "total iterations": "iterations",
            "transient load time": "load_s"}
    found = {}
    for ln in out.splitlines():
        m = re.match(r"^\s*([A-Za-z][A-Za-z -]*?)\s*(?:\(seconds\))?\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m and m.group(1).strip().lower() in want:
            found[want[m.group(1).strip().lower()]] = float(m.group(2))
    return found


def part_cost(c):
    cn = c["name"]
    text = Path(spice.STDCELL_SPICE).read_text()
    env = os.environ.get("SIGNOFF_NETLIST")
    blocks = [Path(env)] if env else [ROOT / "analog" / "sa_cmp.spice", ROOT / "analog" / "bbpfd.spice"]
    text += "\n" + "\n".join(p.read_text() for p in blocks)
    for blk, key in (("sa_cmp", "sa"), ("bbpfd", "pfd")):
        n = count_devices(text, blk)
        print(f"{key}_cost_mos_{cn} = {n['mos']}")
        print(f"{key}_cost_resistors_{cn} = {n['res']}")
        print(f"{key}_cost_capacitors_{cn} = {n['cap']}")
    T = 1.0 / F_REF
    t0, warm, n = 3e-9, 3, 64
    Tf = T / 1.005
    start = -0.3 * T
    ref_r = [t0 + k * T for k in range(warm + n + 2)]
    fb_r = [t0, t0 + T] + [t0 + 2 * T + start + k * Tf for k in range(warm + n + 2)]
    tag = f"cost_{cn}"
    deck = pfd_deck(c, ref_r, fb_r, t0 + (warm + n + 1.5) * T, tag).replace(
        "\nrun\n", "\nrun\nrusage all\n")
    text_out = spice.run(deck, WORK / tag, tag)
    r = rusage_figures(text_out)
    for k in ("tran_points", "tran_iterations", "cpu_s"):
        if k not in r:
            raise spice.SimulationError(f"{tag}: ngspice printed no {k}")
    print(f"pfd_cost_tran_points_{cn} = {int(r['tran_points'])}")
    print(f"pfd_cost_tran_iterations_{cn} = {int(r['tran_iterations'])}")
    print(f"pfd_cost_analysis_s_{cn} = {r['cpu_s']:.2f}")
    if "load_s" in r:
        print(f"pfd_cost_load_s_{cn} = {r['load_s']:.2f}")
    sys.stdout.flush()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=None)
    ap.add_argument("--part", nargs="+", default=["cmp", "pfd", "freq"],
                    choices=["cmp", "pfd", "freq", "mm", "cost"])
    ap.add_argument("--seeds", type=int, default=3, help="mismatch seeds of the part mm")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_CORNER"):
        corners = [os.environ["SIGNOFF_CORNER"]]
    else:
        corners = a.corner or ["tt", "slow", "fast"]
    for name in corners:
        c = corner_dict(name)
        if "cmp" in a.part:
            part_cmp(c)
        if "mm" in a.part:
            part_mm(c, a.seeds)
        if "pfd" in a.part:
            part_pfd(c)
        if "freq" in a.part:
            part_freq(c)
        if "cost" in a.part:
            part_cost(c)


if __name__ == "__main__":
    main()
