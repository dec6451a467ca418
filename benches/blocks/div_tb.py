"""Bench of the divider chains: cml_buf, cml_div2, cml2cmos, tspc_div2, osc_chain, ref_chain.

Writes ngspice decks (benches/spice.py), runs them one at a time in /tmp/work/div/<corner>/
(or DIR/<corner>/ with --workdir DIR),
and prints `name = number` figures from the schematics:

  buf_*      cml_buf at 7.0 GHz on the tank stand-in and on the incoming clock: differential
             gain of the 7 GHz fundamentals, output swing, input capacitance per side, current.
  div_*      cml_div2 (driven by cml_buf, loaded by cml2cmos) at 6.5, 7.0 and 7.5 GHz:
             input cycles per output cycle, output swing, current; the divide-by-2 range over
             a frequency list; self-oscillation (no input).
  c2c_*      cml2cmos duty cycle and current (in the chain, loaded by the first tspc_div2).
  tspc1_*    the first tspc_div2 at 3.5 GHz: clock cycles per output cycle, current.
  osc_*/ref_* the two chains at 7.0 GHz: input cycles per fb/ref cycle (32), per clk_ctl cycle
             (64), per ref_tick cycle (256), counted over 640 input cycles after 120 of
             start-up (at least one whole ref_tick period); input-to-output delay; supply
             current and power; chain_ok.
  margin_*   the chain's margin: free_max_ghz (the highest code's free-running frequency),
             margin_target_ghz (1.1 times it), margin_ghz (the point run, a little above),
             and both chains there counted as above over 640 input cycles: the four ratios,
             margin_chain_ok (1 only if all four are right), supply currents.
  low_*      the same at low_ghz (6.0 GHz, below the lowest code's frequency at every corner).
  phase_*    the phase sampler (analog/osc_ph_top.spice) between both whole chains at 7.0 GHz,
             one run: the oscillator chain's input phase held, walked up 4.33 states (the
             oscillator 32.8 MHz fast: 0.6 states a clk_ctl period), held, walked down 1.67
             states, held (three holds at 0, 0.33 and 0.67 of a state from one another).  The
             code the sampler's flops give each clk_ctl period: steps of +1 / -1 / 2 in each
             walk, the states visited, each hold's span (states); phase_code_ok (1: no jump of
             2, the up walk +1 only through all four states, the down walk -1 only, every hold
             within one state), the chains' counts over the schedule (phase_chain_ok), the
             sampler's and the chains' currents, the highest tap voltage of each chain.
The bench exits non-zero if a chain_ok figure is 0 (a chain that does not divide correctly),
or if phase_code_ok is 0 or a jump of 2 is seen.

Sources as the project asks: the tank stand-in is a 7 GHz sinusoid at the vdd common mode,
0.45 V peak a side, through 25 ohm; the incoming clock is a 7 GHz trapezoid around 0.8 V,
250 mV peak a side, 25 ps 20-80% edges, from 50 ohm each side.  Bias: a diode-connected unit
NMOS (w=2u l=0.26u) fed 50 uA from its own supply stands in for bias_cgm's ib_cml node.
The chain outputs carry a kit sg13g2_dfrbp_1 clock pin each (the detector's input stand-in).

Usage: python3 benches/blocks/div_tb.py [--corners tt,slow,fast] [--only buf,div,range,chain,margin,phase]
       [--workdir DIR]
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402

RUN = Path("/tmp/work/div")
F_IN = 7.0e9
# The highest code's (code 0) free-running frequency at each corner: the bank bench of the
# sign-off run of 2eda9bd (schematic, cap_bank extracted, the coil at 1.7125 nH;
# docs/results/bank.md); 7.486 / 7.231 / 7.727 GHz in the bank bench's earlier preview on the
# schematic bank.  The chain must divide at 1.1 times it; the margin point F_MARGIN is a little
# above that.  F_LOW lies below the lowest code's frequency at every corner (6.550 / 6.276 /
# 6.808 GHz in that run).
F_FREE_MAX = {"tt": 7.4318e9, "slow": 7.1838e9, "fast": 7.6645e9}
MARGIN_FACTOR = 1.1
F_MARGIN = {"tt": 8.3e9, "slow": 8.0e9, "fast": 8.6e9}
F_LOW = 6.0e9
N_START = 120                # input cycles before the counted window
PPC = 50                     # time steps per input cycle (trap)
NUNIT = "w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


# ----------------------------------------------------------------- measurement functions
def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if t.size < 3:
        raise ValueError("signal too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Interpolated times where v crosses level ('rise', 'fall' or 'both')."""
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction {direction!r}")
    t, v = _check(t, v)
    a, b = v[:-1] - level, v[1:] - level
    up = (a < 0) & (b >= 0)
    dn = (a >= 0) & (b < 0)
    sel = up if direction == "rise" else dn if direction == "fall" else (up | dn)
    i = np.nonzero(sel)[0]
    return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])


def cycles_per_period(t, vin, vout, lin, lout, t0=0.0):
    """For each whole output period after t0 (rising edge to rising edge of vout), the number of
    rising input edges inside it.  A divide-by-N gives N for every period."""
    ti = crossings(t, vin, lin, "rise")
    to = crossings(t, vout, lout, "rise")
    to = to[to >= t0]
    if to.size < 2:
        raise ValueError("fewer than two output rising edges: no whole output period")
    return np.array([np.count_nonzero((ti >= a) & (ti < b)) for a, b in zip(to[:-1], to[1:])])


def division_ratio(t, vin, vout, lin, lout, t0=0.0):
    """The division ratio if every whole output period holds the same number of input cycles,
    else raises (a divider that skips or adds cycles)."""
    n = cycles_per_period(t, vin, vout, lin, lout, t0)
    if np.any(n != n[0]):
        raise ValueError(f"output periods hold unequal input cycle counts: {sorted(set(n.tolist()))}")
    return int(n[0])


def duty_cycle(t, v, level, t0=0.0):
    """Mean fraction of each whole period (rise to rise, after t0) that v spends above level."""
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    r = r[r >= t0]
    if r.size < 2:
        raise ValueError("fewer than two rising edges: no whole period")
    duties = []
    for a, b in zip(r[:-1], r[1:]):
        ff = f[(f > a) & (f < b)]
        if ff.size != 1:
            raise ValueError("period without exactly one falling edge")
        duties.append((ff[0] - a) / (b - a))
    return float(np.mean(duties))


def edge_delay(t, vin, vout, lin, lout, in_dir="rise", out_dir="rise", t0=0.0):
    """Mean delay from each output edge (out_dir) back to the latest input edge (in_dir)
    before it, over output edges after t0.  Raises if no output edge has an input edge before."""
    ti = crossings(t, vin, lin, in_dir)
    to = crossings(t, vout, lout, out_dir)
    to = to[to >= t0]
    d = []
    for x in to:
        prev = ti[ti < x]
        if prev.size:
            d.append(x - prev[-1])
    if not d:
        raise ValueError("no output edge follows an input edge")
    return float(np.mean(d))


def fundamental(t, v, f, n_cycles):
    """Complex amplitude of the component at f over the last n_cycles whole cycles of v."""
    t, v = _check(t, v)
    t1 = t[-1]
    t0 = t1 - n_cycles / f
    if t0 < t[0]:
        raise ValueError("record shorter than n_cycles")
    tu = np.linspace(t0, t1, int(n_cycles * 64), endpoint=False)
    vu = np.interp(tu, t, v)
    return 2.0 * np.mean(vu * np.exp(-2j * math.pi * f * tu))


# ----------------------------------------------------------------------- deck pieces
def corner_dict(name):
    return dict(spice.CORNERS[name], name=name)


def bias_lines(c):
    return (f"Vbs vbs 0 {c['vdd']}\nIb vbs ib 50u\n"
            f"XMbias ib ib 0 0 sg13_lv_nmos {NUNIT}\n")


def tank_source(c, f, p="in_p", n="in_n", tag="s", amp=0.45, r=25):
    """The tank stand-in: sinusoid at the vdd common mode through a small resistance."""
    vcm = c["vdd"]
    return (f"V{tag}p {tag}p 0 dc {vcm} sin({vcm} {amp} {f} 0 0 0)\n"
            f"V{tag}n {tag}n 0 dc {vcm} sin({vcm} {amp} {f} 0 0 180)\n"
            f"R{tag}p {tag}p {p} {r}\nR{tag}n {tag}n {n} {r}\n")


def clock_source(f, p="in_p", n="in_n", tag="s", vcm=0.8, amp=0.25, r=50, t2080=25e-12):
    """The incoming clock: trapezoid, 20-80% edges t2080, from r each side."""
    T = 1.0 / f
    tr = t2080 / 0.6
    pw = T / 2 - tr
    if pw <= 0:
        raise ValueError(f"{f / 1e9:.4g} GHz: a period too short for 20-80 % edges of "
                         f"{t2080 * 1e12:.4g} ps (no flat top)")
    lo, hi = vcm - amp, vcm + amp
    return (f"V{tag}p {tag}p 0 pulse({lo} {hi} 0 {tr} {tr} {pw} {T})\n"
            f"V{tag}n {tag}n 0 pulse({hi} {lo} 0 {tr} {tr} {pw} {T})\n"
            f"R{tag}p {tag}p {p} {r}\nR{tag}n {tag}n {n} {r}\n")


def source(c, kind, f, amp=0.45):
    """The tank stand-in (amp: V peak a side) or the incoming clock's source at f."""
    return tank_source(c, f, amp=amp) if kind == "tank" else clock_source(f)


LEAVES = ("cml_buf", "cml_div2", "cml2cmos", "tspc_div2", "sa_cmp", "ref_det")


def deck_head(c, workdir):
    """Model lines of corner c (or signoff's header), the leaf blocks (signoff's netlist, else
    this bench's four leaves), the kit's standard cells and the two chain levels."""
    hdr = os.environ.get("SIGNOFF_HEADER")
    net = os.environ.get("SIGNOFF_NETLIST")
    lines = [f"* divider chain bench, corner {c['name']}"]
    lines.append(f".include {hdr}" if hdr else spice.header(c))
    if net:
        lines.append(f".include {net}")
    else:
        lines += [f".include {spice.ROOT / 'analog' / (n + '.spice')}" for n in LEAVES]
    lines += [f".include {spice.STDCELL_SPICE}",
              f".include {spice.ROOT / 'analog' / 'osc_chain_top.spice'}",
              f".include {spice.ROOT / 'analog' / 'ref_chain_top.spice'}",
              f".include {spice.ROOT / 'analog' / 'osc_ph_top.spice'}",
              f"Vdd vdd 0 {c['vdd']}", ""]
    return "\n".join(lines)


def dff_load(name, clk_node):
    """A kit flip-flop whose clock pin is the load (D tied low, reset high)."""
    return f"X{name} {name}_q {name}_qn {clk_node} 0 vdd vdd 0 sg13g2_dfrbp_1\n"


def read(workdir, fname, names):
    d = np.loadtxt(Path(workdir) / fname)
    if d.ndim != 2 or d.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"{fname}: expected {2 * len(names)} columns")
    return d[:, 0], {n: d[:, 2 * i + 1] for i, n in enumerate(names)}


def _fmt(x):
    return f"{x:.6g}"


# ----------------------------------------------------------------------------- benches
def front_end(c, kind, f, n_cycles, workdir, tag, with_clock=True, amp=0.45):
    """cml_buf -> cml_div2 -> cml2cmos -> tspc_div2 -> tspc_div2, each block on its own supply
    source so that its current is measured (amp: the tank stand-in's V peak a side).
    Returns (t, waves, currents)."""
    T = 1.0 / f
    src = source(c, kind, f, amp) if with_clock else (
        f"Vsp in_p 0 {c['vdd'] if kind == 'tank' else 0.8}\nVsn in_n 0 {c['vdd'] if kind == 'tank' else 0.8}\n")
    deck = deck_head(c, workdir) + bias_lines(c) + src + f"""
Vib vdd vd_buf 0
Vid vdd vd_div 0
Vic vdd vd_c2c 0
Vit vdd vd_t1 0
Xbuf in_p in_n b_p b_n ib vd_buf 0 cml_buf
Xdiv b_p b_n d_p d_n tm_p tm_n ts_p ts_n ib vd_div 0 cml_div2
Xc2c d_p d_n c vd_c2c ib vd_c2c 0 cml2cmos
Xt1 c t1 t1b vd_t1 0 tspc_div2
Xt2 t1 t2 t2b vdd 0 tspc_div2
.ic v(xdiv.m_p)={c['vdd']} v(xdiv.m_n)={c['vdd'] - 0.3}
.options method=trap rshunt=1e9
.tran {T / PPC} {n_cycles * T}
.control
run
meas tran i_buf_{tag} avg i(Vib) from={n_cycles * T / 2} to={n_cycles * T}
meas tran i_div_{tag} avg i(Vid) from={n_cycles * T / 2} to={n_cycles * T}
meas tran i_c2c_{tag} avg i(Vic) from={n_cycles * T / 2} to={n_cycles * T}
meas tran i_t1_{tag} avg i(Vit) from={n_cycles * T / 2} to={n_cycles * T}
wrdata fe_{tag}.txt v(in_p) v(in_n) v(b_p) v(b_n) v(d_p) v(d_n) v(c) v(t1) v(t2)
.endc
.end
"""
    out = spice.run(deck, workdir, f"fe_{tag}")
    fig = spice.figures(out)
    cur = {}
    for blk in ("buf", "div", "c2c", "t1"):
        key = f"i_{blk}_{tag}"
        if key not in fig:
            raise spice.SimulationError(f"{key} not printed")
        cur[blk] = fig[key]
    t, w = read(workdir, f"fe_{tag}.txt", ["in_p", "in_n", "b_p", "b_n", "d_p", "d_n", "c", "t1", "t2"])
    return t, w, cur


def bench_buf(c, workdir, res):
    for kind in ("tank", "clk"):
        n = 90                      # the first 50 cycles settle the AC couplings (slow: ~25)
        t, w, cur = front_end(c, kind, F_IN, n, workdir, f"buf_{kind}")
        vin = w["in_p"] - w["in_n"]
        vout = w["b_p"] - w["b_n"]
        g = abs(fundamental(t, vout, F_IN, 20)) / abs(fundamental(t, vin, F_IN, 20))
        m = t > t[-1] - 20 / F_IN
        res[f"buf_gain_{kind}"] = g
        res[f"buf_swing_se_pp_{kind}"] = float(w["b_p"][m].max() - w["b_p"][m].min())
        res[f"buf_out_cm_{kind}"] = float(np.mean(0.5 * (w["b_p"][m] + w["b_n"][m])))
        res[f"buf_ma_{kind}"] = cur["buf"] * 1e3
        # the first tspc_div2 at 3.5 GHz and cml2cmos come out of the same run
        if kind == "tank":
            t0 = t[-1] - 40 / F_IN
            res["div_ratio_7g0"] = division_ratio(t, vin, w["d_p"] - w["d_n"], 0.0, 0.0, t0)
            res["c2c_duty"] = duty_cycle(t, w["c"], c["vdd"] / 2, t0)
            res["tspc1_ratio_3g5"] = division_ratio(t, w["c"], w["t1"], c["vdd"] / 2, c["vdd"] / 2, t0)
            res["div_ma"] = cur["div"] * 1e3
            res["c2c_ma"] = cur["c2c"] * 1e3
            res["tspc1_ma"] = cur["t1"] * 1e3
            md = t > t0
            dd = w["d_p"] - w["d_n"]
            res["div_swing_diff_pp_7g0"] = float(dd[md].max() - dd[md].min())
    # input capacitance per side at 7 GHz, at both input common modes (small signal)
    for kind, vcm in (("tank", c["vdd"]), ("clk", 0.8)):
        deck = deck_head(c, workdir) + bias_lines(c) + f"""
Vtp in_p 0 dc {vcm} ac 1
Vtn in_n 0 dc {vcm}
Xbuf in_p in_n b_p b_n ib vdd 0 cml_buf
Xdiv b_p b_n d_p d_n tm_p tm_n ts_p ts_n ib vdd 0 cml_div2
.control
ac lin 1 {F_IN} {F_IN}
let cin_{kind} = abs(imag(i(Vtp)))/(2*pi*{F_IN})
let gin_{kind} = real(i(Vtp))
print cin_{kind} gin_{kind}
.endc
.end
"""
        fig = spice.figures(spice.run(deck, workdir, f"cin_{kind}"))
        if f"cin_{kind}" not in fig:
            raise spice.SimulationError(f"cin_{kind} not printed")
        res[f"buf_cin_ff_{kind}"] = fig[f"cin_{kind}"] * 1e15


def bench_div(c, workdir, res, freqs=(6.5e9, 7.0e9, 7.5e9)):
    for f in freqs:
        tag = f"div_{f / 1e9:.1f}".replace(".", "g")
        t, w, cur = front_end(c, "tank", f, 90, workdir, tag)
        t0 = t[-1] - 40 / f
        vin = w["in_p"] - w["in_n"]
        dd = w["d_p"] - w["d_n"]
        name = f"{f / 1e9:.1f}".replace(".", "g")
        try:
            res[f"div_ratio_{name}"] = division_ratio(t, vin, dd, 0.0, 0.0, t0)
        except ValueError:
            res[f"div_ratio_{name}"] = 0
        md = t > t0
        res[f"div_swing_diff_pp_{name}"] = float(dd[md].max() - dd[md].min())
        try:
            res[f"tspc1_ratio_{name}"] = division_ratio(t, w["c"], w["t1"], c["vdd"] / 2, c["vdd"] / 2, t0)
        except ValueError:
            res[f"tspc1_ratio_{name}"] = 0
    # self-oscillation: no input clock
    t, w, _ = front_end(c, "tank", F_IN, 60, workdir, "div_free", with_clock=False)
    dd = w["d_p"] - w["d_n"]
    m = t > t[-1] / 2
    swing = float(dd[m].max() - dd[m].min())
    z = crossings(t[m], dd[m], 0.0, "rise")
    res["div_free_swing_diff_pp"] = swing
    res["div_self_osc_ghz"] = float(1e-9 / np.mean(np.diff(z))) if (swing > 0.1 and z.size > 2) else 0.0


def front_end_divides(t, w, vdd, t0):
    """The range check on a front-end run (front_end's waves): ratio 2 at cml_div2, at the
    first and at the second tspc_div2 over the window after t0; False where a ratio is wrong
    or can't be counted (fewer than two output edges, unequal periods, a garbled column)."""
    h = vdd / 2
    try:
        vin = w["in_p"] - w["in_n"]
        return (division_ratio(t, vin, w["d_p"] - w["d_n"], 0.0, 0.0, t0) == 2
                and division_ratio(t, w["c"], w["t1"], h, h, t0) == 2
                and division_ratio(t, w["t1"], w["t2"], h, h, t0) == 2)
    except ValueError:
        return False


def bench_range(c, workdir, res, freqs=(4e9, 5e9, 6e9, 6.5e9, 7e9, 7.5e9, 8e9, 8.5e9, 9e9, 9.5e9, 10e9)):
    """Lowest and highest input frequency of the list at which the front end (buffer, divider,
    converter, two TSPC stages) divides correctly: ratio 2 at the divider and at both TSPCs."""
    ok = []
    for f in freqs:
        tag = f"rng_{f / 1e9:.1f}".replace(".", "g")
        t, w, _ = front_end(c, "tank", f, 110, workdir, tag)   # slow: the TSPCs start near cycle 50
        t0 = t[-1] - 36 / f
        good = front_end_divides(t, w, c["vdd"], t0)
        ok.append(bool(good))
        res[f"range_ok_{f / 1e9:.1f}".replace(".", "g")] = int(good)
    fs = np.array(freqs)[np.array(ok)]
    # the contiguous span around 7 GHz
    lo = hi = None
    if ok[list(freqs).index(7e9)]:
        i = list(freqs).index(7e9)
        a = i
        while a > 0 and ok[a - 1]:
            a -= 1
        b = i
        while b < len(freqs) - 1 and ok[b + 1]:
            b += 1
        lo, hi = freqs[a], freqs[b]
    res["range_lo_ghz"] = lo / 1e9 if lo else 0.0
    res["range_hi_ghz"] = hi / 1e9 if hi else 0.0
    return fs


def stage_delays(t, w, pre, vdd):
    """Delay of each stage of one chain, each from the input edge that clocks it, and their
    sum (the chain's input-to-output delay).  pre is the chain's prefix in the waves.
    Each stage is timed on the edge that clocks the next one: buffer input fall -> output
    fall; cml_div2 clock fall (the slave tracks while clk_n is high) -> output rise; cml2cmos
    input rise -> output rise; tspc_div2 clock rise -> output rise."""
    h = vdd / 2
    vin = w[pre + "i_p"] - w[pre + "i_n"]
    vb = w[pre + "b_p"] - w[pre + "b_n"]
    vd = w[pre + "d_p"] - w[pre + "d_n"]
    t0 = t[-1] / 2
    d = {
        "buf": edge_delay(t, vin, vb, 0.0, 0.0, "fall", "fall", t0),
        "div": edge_delay(t, vb, vd, 0.0, 0.0, "fall", "rise", t0),
        "c2c": edge_delay(t, vd, w[pre + "c"], 0.0, h, "rise", "rise", t0),
    }
    chain = ["c", "t1", "t2", "t3", "o"]
    for k in range(4):
        d[f"tspc{k + 1}"] = edge_delay(t, w[pre + chain[k]], w[pre + chain[k + 1]], h, h,
                                       "rise", "rise", t0)
    d["total"] = sum(d.values())
    return d


def tap_nets(pre):
    """The nets of a chain's cml_div2 taps (master, slave) in the chain decks."""
    return " ".join(f"{pre}t{n}" for n in ("m_p", "m_n", "s_p", "s_n"))


CHAINS = {
    # name: (wave prefix, instance, level, outputs (first: the 218.75 MHz one), supply source)
    "osc": ("o", "xosc", "osc_chain", ("fb", "clk_ctl"), "Vio"),
    "ref": ("r", "xref", "ref_chain", ("ref", "ref_tick"), "Vir"),
}


def chain_names(chains=("osc", "ref")):
    """Column names of a chain deck's wrdata file, in order."""
    names = []
    for ch in chains:
        pre = CHAINS[ch][0]
        names += [pre + n for n in ("i_p", "i_n", "b_p", "b_n", "d_p", "d_n", "c", "t1", "t2", "t3", "o")]
    for ch in chains:
        names.append({"osc": "clk_ctl", "ref": "ref_tick"}[ch])
    return names


def chain_deck(c, workdir, f, n_start, n_cycles, tag, chains=("osc", "ref"), amp=0.45):
    """Deck of the chains side by side, each on its own supply: the oscillator chain from the
    tank stand-in, the reference chain from the incoming clock's source, both at f; fb, ref,
    clk_ctl and ref_tick each loaded by a kit flop's clock pin.  amp: the tank stand-in's V peak a
    side."""
    T = 1.0 / f
    n_tot = n_start + n_cycles
    probes, body, ics, meas = [], [], [], []
    for ch in chains:
        pre, inst, level, (out, slow_out), vsrc = CHAINS[ch]
        probes += [f"v({pre}i_p)", f"v({pre}i_n)"]
        probes += [f"v({inst}.{n})" for n in ("b_p", "b_n", "d_p", "d_n", "c", "t1", "t2", "t3")]
        probes.append(f"v({out})")
        body.append(tank_source(c, f, "oi_p", "oi_n", "so", amp=amp) if ch == "osc"
                    else clock_source(f, "ri_p", "ri_n", "sr"))
        body.append(f"{vsrc} vdd vd_{pre} 0\n"
                    f"X{inst[1:]} {pre}i_p {pre}i_n {out} {slow_out} {tap_nets(pre)} ib vd_{pre} 0 {level}\n"
                    + dff_load(f"d{out}", out) + dff_load(f"d{slow_out}", slow_out))
        dm = 0.0 if ch == "osc" else 0.01      # the two chains start from slightly different states
        ics.append(f"v({inst}.xdiv.m_p)={c['vdd'] - dm} v({inst}.xdiv.m_n)={c['vdd'] - 0.3 + dm}")
        meas.append(f"meas tran i_{ch}_{tag} avg i({vsrc}) from={n_start * T} to={n_tot * T}")
    for ch in chains:
        probes.append(f"v({CHAINS[ch][3][1]})")
    nl = "\n"
    return deck_head(c, workdir) + bias_lines(c) + "".join(body) + f"""
.ic {' '.join(ics)}
.options method=trap rshunt=1e9
.tran {T / PPC} {n_tot * T}
.control
run
{nl.join(meas)}
wrdata {tag}.txt {' '.join(probes)}
.endc
.end
"""


CHAIN_NAMES = chain_names()
# the ratios each chain output must show: input cycles per output cycle
CHAIN_RATIOS = (("osc_fb", "o", "oo", 32), ("osc_clk_ctl", "o", "clk_ctl", 64),
                ("ref_ref", "r", "ro", 32), ("ref_tick", "r", "ref_tick", 256))


def chain_counts(t, w, vdd, t0):
    """For each chain output of CHAIN_RATIOS whose waves are in w: the division ratio over the
    window after t0 (0 when the output periods hold unequal input cycle counts or fewer than
    two output edges fall in the window) and whether it is the expected one."""
    h = vdd / 2
    out = {}
    for name, pre, node, want in CHAIN_RATIOS:
        if node not in w:
            continue
        vin = w[pre + "i_p"] - w[pre + "i_n"]
        try:
            r = division_ratio(t, vin, w[node], 0.0, h, t0)
        except ValueError:
            r = 0
        out[name] = (r, r == want)
    return out


def bench_chain(c, workdir, res, f=F_IN, n_cycles=640, prefix="", full=True, chains=("osc", "ref"),
                amp=0.45):
    """The chains at input frequency f: startup (settling of the AC couplings, the TSPC
    stages' first toggles) for N_START input cycles, then n_cycles input cycles counted: the
    input cycles per fb, ref (32), clk_ctl (64) and ref_tick (256) cycle, the supply current
    of each chain over the counted window, and with full (both chains) the duty cycles and
    stage delays.  Figures carry prefix; <prefix>chain_ok is 1 only if every count is right.
    amp: the tank stand-in's V peak a side (the oscillator chain's source)."""
    T = 1.0 / f
    tag = f"chain{prefix.rstrip('_')}"
    out = spice.run(chain_deck(c, workdir, f, N_START, n_cycles, tag, chains, amp), workdir, tag)
    fig = spice.figures(out)
    for ch in chains:
        if f"i_{ch}_{tag}" not in fig:
            raise spice.SimulationError(f"i_{ch}_{tag} not printed")
    t, w = read(workdir, f"{tag}.txt", chain_names(chains))
    if t[-1] < (N_START + n_cycles) * T * 0.999:
        raise spice.SimulationError(f"{tag}: transient ended at {t[-1]:.4g} s, short of its length")
    t0 = N_START * T
    h = c["vdd"] / 2
    counts = chain_counts(t, w, c["vdd"], t0)
    for name, (r, ok) in counts.items():
        res[f"{prefix}{name}_ratio"] = r
    res[f"{prefix}chain_ok"] = int(len(counts) == 2 * len(chains) and all(ok for _, ok in counts.values()))
    for name, node in (("osc_fb", "oo"), ("ref_ref", "ro"), ("osc_clk_ctl", "clk_ctl"), ("ref_tick", "ref_tick")):
        if node in w:
            res[f"{prefix}{name}_cycles_in_window"] = int(np.count_nonzero(crossings(t, w[node], h, "rise") >= t0))
    for ch in chains:
        res[f"{prefix}{ch}_chain_ma"] = fig[f"i_{ch}_{tag}"] * 1e3
        res[f"{prefix}{ch}_chain_mw"] = res[f"{prefix}{ch}_chain_ma"] * c["vdd"]
    if not full or tuple(chains) != ("osc", "ref"):
        return
    res[f"{prefix}osc_fb_duty"] = duty_cycle(t, w["oo"], h, t0)
    res[f"{prefix}ref_ref_duty"] = duty_cycle(t, w["ro"], h, t0)
    res[f"{prefix}osc_c2c_duty"] = duty_cycle(t, w["oc"], h, t0)
    res[f"{prefix}ref_c2c_duty"] = duty_cycle(t, w["rc"], h, t0)
    for pre, name in (("o", "osc"), ("r", "ref")):
        d = stage_delays(t, w, pre, c["vdd"])
        for k, v in d.items():
            res[f"{prefix}{name}_delay_{k}_ps"] = v * 1e12
        # check: the direct delay (differential input falling crossing -> output rise), modulo
        # one input period, agrees with the sum of the stage delays
        vin = w[pre + "i_p"] - w[pre + "i_n"]
        direct = edge_delay(t, vin, w[pre + "o"], 0.0, h, "fall", "rise", t0)
        x = (d["total"] - direct) / T
        res[f"{prefix}{name}_delay_check_ps"] = (x - round(x)) * T * 1e12
    res[f"{prefix}chain_delay_mismatch_ps"] = res[f"{prefix}osc_delay_total_ps"] - res[f"{prefix}ref_delay_total_ps"]


def bench_margin(c, workdir, res):
    """The chain's margin: both chains at the corner's margin point (at least 1.1 times the
    highest code's free-running frequency) and at the low check point (below the lowest
    code's frequency; the oscillator chain only), counted as bench_chain counts them."""
    cn = c["name"]
    target = MARGIN_FACTOR * F_FREE_MAX[cn]
    if F_MARGIN[cn] < target:
        raise ValueError(f"margin point {F_MARGIN[cn] / 1e9} GHz below 1.1 x {F_FREE_MAX[cn] / 1e9} GHz")
    res["free_max_ghz"] = F_FREE_MAX[cn] / 1e9
    res["margin_target_ghz"] = target / 1e9
    res["margin_ghz"] = F_MARGIN[cn] / 1e9
    bench_chain(c, workdir, res, F_MARGIN[cn], prefix="margin_", full=False)
    # the low point: the oscillator chain only (the reference chain sees the incoming clock,
    # which does not move with the bank code)
    res["low_ghz"] = F_LOW / 1e9
    bench_chain(c, workdir, res, F_LOW, prefix="low_", full=False, chains=("osc",))


# ------------------------------------------------------------------ the phase sampler
# The phase part: both chains with the phase sampler (analog/osc_ph_top.spice) between them,
# in one run.  The reference chain runs from the incoming clock's source at F_IN; the
# oscillator chain from the tank stand-in at F_IN whose phase follows the schedule PH_SCHEDULE
# (in states of the divide-by-2, half a 7 GHz cycle = pi rad each): held, walked up (the
# oscillator runs fast, PH_RATE states a clk_ctl period, 33 MHz above F_IN), held, walked down,
# held.  The three holds sit at 0, 0.33 and 0.67 of a state from one another (three sampling
# phases at zero offset); the up walk crosses four state boundaries or more.
T_CTL = 64 / F_IN                  # a clk_ctl period, 9.14 ns: one code a period
PH_RATE = 0.6                      # states a clk_ctl period while walking (0.6: a step of 2
                                   # can't come from the walk itself, even with unequal states
                                   # down to 0.6 of nominal)
PH_HOLD = 3                        # clk_ctl periods a hold (the first may still show the walk)
PH_UP, PH_DOWN = 13 / 3, -5 / 3    # states of the two walks
PH_TAIL = 2                        # clk_ctl periods after the last hold (its samples are read
                                   # at the clk_ctl edge after the one that took them)
PH_PPC = 25                        # time steps a 7 GHz cycle at most in the phase deck: at tt
                                   # the deck at 50 (PPC) gave the same codes at the same
                                   # sampling times and currents within 0.01 %, for 28 % more
                                   # time (docs/results/div.md)
GRAY_STATE = {((c >> 1) & 1, c & 1): k for k, c in enumerate(measure.GRAY)}   # (bit 1, bit 0) -> state k
PH_NAMES = ("oi_p", "oi_n", "ri_p", "ri_n", "oo", "ro", "clk_ctl", "ref_tick", "osc_ph0", "osc_ph1",
            "xph.sm_p", "xph.ss_p")


def ph_schedule(t_start):
    """The phase schedule: [(t, theta)] corners of a piecewise-linear theta(t) in states, and
    the segments [(name, t_from, t_to)]; hold_a from t_start (the start-up before it is held
    at theta 0 too)."""
    segs, pts = [], [(0.0, 0.0), (t_start, 0.0)]
    t, th = t_start, 0.0
    for name, d_th in (("hold_a", 0.0), ("up", PH_UP), ("hold_b", 0.0), ("down", PH_DOWN),
                       ("hold_c", 0.0)):
        dt = PH_HOLD * T_CTL if d_th == 0 else abs(d_th) / PH_RATE * T_CTL
        segs.append((name, t, t + dt))
        t, th = t + dt, th + d_th
        pts.append((t, th))
    return pts, segs


def theta_at(pts, t):
    return float(np.interp(t, [a for a, _ in pts], [b for _, b in pts]))


def phase_deck(c, t_start, tag):
    """Deck of the two chains with the phase sampler: the oscillator chain from the tank
    stand-in (its phase on the schedule, from a PWL node through B sources; 0.45 V peak a side
    at the vdd common mode behind 25 ohm as tank_source), the reference chain from the
    incoming clock's source; each chain and the sampler on its own supply source; fb, ref,
    ref_tick and clk_ctl each loaded by a kit flop's clock pin (the detector's input and the
    logic's stand-in), clk_ctl also by the sampler's flops, osc_ph0/osc_ph1 each by a kit
    inverter (a logic input)."""
    pts, segs = ph_schedule(t_start)
    t_stop = segs[-1][2] + PH_TAIL * T_CTL
    T = 1.0 / F_IN
    vcm = c["vdd"]
    pwl = " ".join(f"{a:.6e} {b * math.pi:.6f}" for a, b in pts)
    src = (f"Vphi phi 0 pwl({pwl})\n"
           f"Bsop sop 0 v={vcm} + 0.45*sin(2*pi*{F_IN:.6e}*time + v(phi))\n"
           f"Bson son 0 v={vcm} - 0.45*sin(2*pi*{F_IN:.6e}*time + v(phi))\n"
           "Rsop sop oi_p 25\nRson son oi_n 25\n")
    return deck_head(c, None) + bias_lines(c) + src + clock_source(F_IN, "ri_p", "ri_n", "sr") + f"""
Vio vdd vd_o 0
Vir vdd vd_r 0
Vip vdd vd_p 0
Xosc oi_p oi_n oo clk_ctl {tap_nets("o")} ib vd_o 0 osc_chain
Xref ri_p ri_n ro ref_tick {tap_nets("r")} ib vd_r 0 ref_chain
Xph ro oo clk_ctl {tap_nets("o")} {tap_nets("r")} osc_ph0 osc_ph1 vd_p 0 osc_ph
{dff_load("doo", "oo")}{dff_load("dro", "ro")}{dff_load("dclk", "clk_ctl")}{dff_load("dtick", "ref_tick")}Xl0 osc_ph0_b osc_ph0 vdd 0 sg13g2_inv_1
Xl1 osc_ph1_b osc_ph1 vdd 0 sg13g2_inv_1
.ic v(xosc.xdiv.m_p)={vcm} v(xosc.xdiv.m_n)={vcm - 0.3} v(xref.xdiv.m_p)={vcm - 0.01} v(xref.xdiv.m_n)={vcm - 0.29}
.options method=trap rshunt=1e9
.tran {T / PH_PPC} {t_stop}
.control
run
meas tran i_osc_{tag} avg i(Vio) from={t_start} to={t_stop}
meas tran i_ref_{tag} avg i(Vir) from={t_start} to={t_stop}
meas tran i_ph_{tag} avg i(Vip) from={t_start} to={t_stop}
meas tran vmax_otap_{tag} max v(otm_p) from={t_start} to={t_stop}
meas tran vmax_rtap_{tag} max v(rtm_p) from={t_start} to={t_stop}
wrdata {tag}.txt {' '.join(f"v({n})" for n in PH_NAMES)}
.endc
.end
"""


def sampled_codes(t, w, vdd, t0, sa_time=0.3e-9):
    """The codes (bit 1, bit 0) that the sampler's flops take at each clk_ctl rising edge
    after t0, read 0.5 ns before the next one, each with the time of the sampling edge it
    holds: the latest falling edge of ref at least sa_time (the sampler's decision) before
    the clk_ctl edge.  Raises if a flop output sits between 0.2 and 0.8 vdd where it is read."""
    edges = crossings(t, w["clk_ctl"], vdd / 2, "rise")
    falls = crossings(t, w["ro"], vdd / 2, "fall")
    edges = edges[edges >= t0]
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        tr = b - 0.5e-9
        bits = []
        for n in ("osc_ph1", "osc_ph0"):
            v = float(np.interp(tr, t, w[n]))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise ValueError(f"{n} at {v:.3f} V at {tr * 1e9:.3f} ns: no logic level")
            bits.append(int(v > vdd / 2))
        before = falls[falls <= a - sa_time]
        if before.size == 0:
            continue
        out.append((float(before[-1]), tuple(bits)))
    if len(out) < 2:
        raise ValueError("fewer than two clk_ctl cycles with a code")
    return out


def gray_steps(codes):
    """measure.gray_steps on codes given as (bit 1, bit 0)."""
    return measure.gray_steps([b1 * 2 + b0 for b1, b0 in codes])


def judge_phase(samples, segs):
    """Figures of the code sequence against the schedule.  samples: [(t_sample, code)];
    segs: [(name, t_from, t_to)].  A step belongs to the segment of its later sample; a hold's
    steps are those between its own samples after the first (which may still hold the walk's
    last sample).  Returns a dict of figures (steps_two over the whole run)."""
    codes = [c for _, c in samples]
    steps = gray_steps(codes)
    res = {"samples": len(codes), "steps_two": steps.count(2), "states": len(set(codes))}
    seg_of = []
    for ts, _ in samples:
        name = next((n for n, a, b in segs if a <= ts < b), None)
        seg_of.append(name)
    for name, _, _ in segs:
        idx = [i for i in range(1, len(codes)) if seg_of[i] == name]
        if name.startswith("hold"):
            own = [i for i in idx if seg_of[i - 1] == name]
            st = [steps[i - 1] for i in own]
            res[f"{name}_samples"] = len(own) + (1 if own else 0)
            res[f"{name}_span"] = measure.walk_span(st)
            res[f"{name}_two"] = st.count(2)
            res[f"{name}_state"] = GRAY_STATE[codes[own[-1]]] if own else -1
        else:
            # the walk's steps run from the last sample before it to the first after it
            after = [i for i in range(1, len(codes)) if seg_of[i - 1] == name or seg_of[i] == name]
            st = [steps[i - 1] for i in after]
            res[f"{name}_steps_up"] = st.count(1)
            res[f"{name}_steps_down"] = st.count(-1)
            res[f"{name}_steps_two"] = st.count(2)
            res[f"{name}_states"] = len({codes[i] for i in after} | {codes[i - 1] for i in after})
    return res


def edge_timing(t, w, vdd, t0):
    """The sampler's edges in this run: the mean delay from ref's falling edge to a change of
    a sampler's output (sa_delay_ps); the least time from such a change to the next clk_ctl
    rising edge (sa_to_clk_ns) and from a clk_ctl rising edge to the next change
    (clk_to_sa_ns); the offset of fb's rising edge after ref's (fb_after_ref_ns, modulo a
    comparison period: set by the two chains' starting states)."""
    h = vdd / 2
    falls = crossings(t, w["ro"], h, "fall")
    clk = crossings(t, w["clk_ctl"], h, "rise")
    ch = np.sort(np.concatenate([crossings(t, w[n], h, "both") for n in ("xph.sm_p", "xph.ss_p")]))
    ch = ch[ch > t0]
    if ch.size == 0:
        raise ValueError("no sampler output changed: no code moved")
    d, pre, post = [], [], []
    for x in ch:
        f = falls[falls < x]
        nxt, prv = clk[clk > x], clk[clk < x]
        if f.size and nxt.size and prv.size:
            d.append(x - f[-1])
            pre.append(nxt[0] - x)
            post.append(x - prv[-1])
    if not d:
        raise ValueError("no sampler output change between clk_ctl edges")
    T_cmp = 32 / F_IN
    fb = crossings(t, w["oo"], h, "rise")
    rr = crossings(t, w["ro"], h, "rise")
    fb = fb[fb > t0]
    off = [(x - rr[rr <= x][-1]) % T_cmp for x in fb if np.any(rr <= x)]
    return {"sa_delay_ps": float(np.mean(d)) * 1e12, "sa_to_clk_ns": float(np.min(pre)) * 1e9,
            "clk_to_sa_ns": float(np.min(post)) * 1e9, "sa_changes": int(len(d)),
            "fb_after_ref_ns": float(np.mean(off)) * 1e9}


def phase_ok(r):
    """1 only if: no jump of two anywhere; the up walk steps +1 only, at least 4 times,
    through all four states; the down walk steps -1 only, at least once; each hold has at
    least two own samples and spans at most one state."""
    good = r["steps_two"] == 0
    good &= r["up_steps_down"] == 0 and r["up_steps_up"] >= 4 and r["up_states"] == 4
    good &= r["down_steps_up"] == 0 and r["down_steps_down"] >= 1
    for h in ("hold_a", "hold_b", "hold_c"):
        good &= r[f"{h}_samples"] >= 2 and r[f"{h}_span"] <= 1
    return int(bool(good))


def bench_phase(c, workdir, res):
    """The phase sampler between the two chains on the schedule of ph_schedule: the codes
    against the walk and the holds (judge_phase, phase_ok), the chains' counts over the
    whole schedule, the supply currents and the highest tap voltage of each chain."""
    T = 1.0 / F_IN
    t_start = N_START * T
    tag = "phase"
    pts, segs = ph_schedule(t_start)
    out = spice.run(phase_deck(c, t_start, tag), workdir, tag)
    fig = spice.figures(out)
    for k in ("i_osc", "i_ref", "i_ph", "vmax_otap", "vmax_rtap"):
        if f"{k}_{tag}" not in fig:
            raise spice.SimulationError(f"{k}_{tag} not printed")
    t, w = read(workdir, f"{tag}.txt", PH_NAMES)
    if t[-1] < (segs[-1][2] + PH_TAIL * T_CTL) * 0.999:
        raise spice.SimulationError(f"{tag}: transient ended at {t[-1]:.4g} s, short of its length")
    counts = chain_counts(t, w, c["vdd"], t_start)
    for k, (r, _) in counts.items():
        res[f"phase_{k}_ratio"] = r
    res["phase_chain_ok"] = int(len(counts) == 4 and all(ok for _, ok in counts.values()))
    samples = sampled_codes(t, w, c["vdd"], t_start)
    r = judge_phase(samples, segs)
    for k, v in r.items():
        res[f"phase_{k}"] = v
    res["phase_code_ok"] = phase_ok(r)
    res["phase_offset_mhz"] = PH_RATE / 2 / T_CTL / 1e6
    res["phase_sampler_ma"] = fig[f"i_ph_{tag}"] * 1e3
    res["phase_osc_chain_ma"] = fig[f"i_osc_{tag}"] * 1e3
    res["phase_ref_chain_ma"] = fig[f"i_ref_{tag}"] * 1e3
    res["phase_osc_tap_max_v"] = fig[f"vmax_otap_{tag}"]
    res["phase_ref_tap_max_v"] = fig[f"vmax_rtap_{tag}"]
    for k, v in edge_timing(t, w, c["vdd"], t_start).items():
        res[f"phase_{k}"] = v
    print(f"# {c['name']} phase codes (sample ns: theta, bit1 bit0): " + " ".join(
        f"{ts * 1e9:.1f}:{theta_at(pts, ts):.2f},{a}{b}" for ts, (a, b) in samples),
        file=sys.stderr, flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--only", default="buf,div,range,chain,margin,phase")
    ap.add_argument("--workdir", default=None, help=f"run folders DIR/CORNER (default {RUN})")
    a = ap.parse_args(argv)
    parts = set(a.only.split(","))
    unknown = parts - {"buf", "div", "range", "chain", "margin", "phase"}
    if unknown:
        ap.error(f"unknown parts {sorted(unknown)}")
    failed = []
    for cn in a.corners.split(","):
        if cn not in spice.CORNERS:
            ap.error(f"unknown corner {cn!r}; the specification names {sorted(spice.CORNERS)}")
        c = corner_dict(cn)
        wd = Path(a.workdir or RUN) / cn
        wd.mkdir(parents=True, exist_ok=True)
        steps = (("buf", bench_buf), ("div", bench_div), ("range", bench_range),
                 ("chain", bench_chain),
                 ("margin", bench_margin), ("phase", bench_phase))
        for part, fn in steps:
            if part not in parts:
                continue
            res = {}
            fn(c, wd, res)
            for k, v in res.items():           # each part's figures as soon as it ends
                print(f"{cn}_{k} = {_fmt(v)}", flush=True)
            failed += [f"{cn}_{k}" for k, v in res.items() if k.endswith("chain_ok") and v != 1]
            failed += [f"{cn}_{k}" for k, v in res.items()
                       if k in ("phase_code_ok", "phase_steps_two") and v != (1 if k.endswith("ok") else 0)]
    if failed:
        print("chain does not divide correctly, or the phase sampler's code fails its check: "
              + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
