"""Which block's mismatch sets the quadrature monitor's error after the swap: the kit's mismatch
on some blocks (or some devices of one block) only, fixed seeds.

The kit's devices (sg13_lv_nmos/pmos, rppd, rhigh, rsil, cap_cmim) take an instance parameter
mm_ok; at 0 their mismatch draw is off. This bench writes the monitor's leaf netlist (every leaf
of analog/, as benches/spice.py gives it outside signoff) with mm_ok=0 on every kit device that
is not in the group under study, a header with the kit's _mismatch sections and `.option
seed=SEED` (as signoff writes a sample's), and runs one of two decks a seed:
  --mode bench   benches/monitor.py itself (the row's bench: tanks' stand-ins, bias_cgm, both
                 monitor buffers, qmon_mixer, qmon_avg, qmon_dac, sa_cmp, qmon_gate, the logic's
                 search under d_cosim): its reading after the swap, in degrees; the error is
                 read_deg - qerr;
  --mode phase   a deck of the monitor's front end alone, fed as benches/monitor.py feeds it
                 (TANK_AMP a side around vdd through R_SRC, Q lagging I by 90 degrees, bias_cgm,
                 the two buffers as analog/iresclk_top.spice instances them, qmon_mixer with
                 its swap low and qmon_avg as their load), 3 ns at 100 steps a 7 GHz cycle; the
                 fundamental's phase over the last 14 cycles of each buffer's differential output
                 and of each quad's gate and switched-node pairs: e_buf, the buffers' quadrature
                 error (I leads Q by 90 + e_buf), and the phase-domain reading, half the
                 difference of the two quads' LO-to-RF phases (quad A: LO I, RF Q crossed; quad
                 B: LO Q, RF I), which is what the swap leaves of a phase error; no quantisation,
                 no DC offsets;
  --mode offset  the same front end with its swap low for OFF_HALF, then high for OFF_HALF, Q
                 lagging I by 90 + qerr degrees, 50 steps a cycle: the mean differential
                 output of qmon_avg over the last OFF_MEAN of each half, v0 and v1 (the
                 monitor's summing node without the DAC), and their difference d = v0 - v1,
                 what the swap's two searches read: the quads' DC offsets and their phases
                 both, continuous (no DAC step). The error in degrees is d against the
                 mismatch-free front end's at the same qerr, over its slope per degree (from
                 mismatch-free runs at qerr -6 and +6, run first); what follows the summing
                 node (the DAC, the comparator) is not in the deck, and cancels in the swap.
Groups (--groups, a comma list): all (every monitor block), none, bufs (the two cml_buf),
buf_load, buf_pair, buf_tail, buf_in (the buffers' coupling and bias), mixer, quad_a and quad_b
(one switching quad's devices: its gate and switched-node coupling capacitors and bias resistors,
its four switches and its transmission gates), quad_a_sw and quad_b_sw (a quad's four switches),
mixer_bias (the mixer's two bias dividers and the swap inverter), post (qmon_avg, qmon_dac,
sa_cmp, bias_cgm). The stdcells (the clock gate, the logic's output cells) keep their
mismatch in every group (the kit's cell netlists are included as they are): they carry the
logic's levels and the comparator's clock, not the phase.
--rlw/--rll set every cml_buf's load to that size whatever its instance's rlw and rll (the
monitor's buffers are the only ones in both decks), for the design before and after. Prints one JSON line a run and, a group, `GROUP_MODE_* = X` summaries (mean, rms and the
largest magnitude of the error, in degrees). Exits non-zero when a run fails.

Usage: python3 benches/blocks/qmon_mismatch.py [--corner C] [--mode bench|phase] [--groups G,...]
         [--seeds N | --seed-list S,...] [--qerr Q,...] [--rlw W --rll L] [-j N] [--workdir DIR]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
import spice  # noqa: E402

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")
MONITOR = ("bias_cgm", "cml_buf", "sa_cmp", "qmon_mixer", "qmon_avg", "qmon_dac")
GROUPS = {   # group: (blocks whose devices keep their mismatch, {block: device-name regex})
    "all": (MONITOR, {}),
    "none": ((), {}),
    "bufs": (("cml_buf",), {}),
    "buf_load": (("cml_buf",), {"cml_buf": r"^XRL"}),
    "buf_pair": (("cml_buf",), {"cml_buf": r"^XM[12]$"}),
    "buf_tail": (("cml_buf",), {"cml_buf": r"^XMt$"}),
    "buf_in": (("cml_buf",), {"cml_buf": r"^X(Cc|Rg|R1|R2|Cb)"}),
    "mixer": (("qmon_mixer",), {}),
    "quad_a": (("qmon_mixer",), {"qmon_mixer": r"^X(CgA|RgA|CrA|RrA|MA\d|SA)"}),
    "quad_a_sw": (("qmon_mixer",), {"qmon_mixer": r"^XMA\d$"}),
    "quad_b": (("qmon_mixer",), {"qmon_mixer": r"^X(CgB|RgB|CrB|RrB|MB\d|SB)"}),
    "quad_b_sw": (("qmon_mixer",), {"qmon_mixer": r"^XMB\d$"}),
    "mixer_bias": (("qmon_mixer",), {"qmon_mixer": r"^X(Minv|Rgt|Rgb|Cvg|Rbt|Rbb|Cvb)"}),
    "post": (("qmon_avg", "qmon_dac", "sa_cmp", "bias_cgm"), {}),
}
F0 = 7.0e9
OFF_HALF = 5e-9              # s: each swap state's length in the offset mode
OFF_MEAN = 1.5e-9            # s: averaged at the end of each half
PHASE_NODES = ["mip", "min", "mqp", "mqn", "xmix.gap", "xmix.gan", "xmix.rap", "xmix.ran",
               "xmix.gbp", "xmix.gbn", "xmix.rbp", "xmix.rbn"]


class StudyError(RuntimeError):
    pass


def netlist(text: str, keep: tuple, keep_dev: dict, rl: tuple | None) -> str:
    """The leaf netlist with mm_ok=0 on every kit device outside the kept blocks (and, in a
    block of keep_dev, outside its regex); rl = (w, l) sets cml_buf's loads to that size in
    every instance, whatever its rlw and rll."""
    out, cur = [], None
    for ln in text.splitlines():
        t = ln.split()
        head = t[0].lower() if t else ""
        if head == ".subckt":
            cur = t[1]
        elif head == ".ends":
            cur = None
        elif head.startswith("x") and cur is not None and any(x in KIT_DEVICES for x in t[1:]):
            if rl is not None and cur == "cml_buf" and t[0].startswith("XRL"):
                ln = ln.replace("w={rlw}", f"w={rl[0]}").replace("l={rll}", f"l={rl[1]}")
            on = cur in keep and (cur not in keep_dev or re.search(keep_dev[cur], t[0]))
            if not on:
                ln += " mm_ok=0"
        out.append(ln)
    return "\n".join(out) + "\n"


def header(c: dict, seed: int, qerr: float) -> str:
    """The corner's model lines with the kit's mismatch sections and the sample's seed."""
    h = spice.header(c)
    for lib in ("mos", "res", "cap", "hbt"):
        h = re.sub(rf"(\.lib \S+ {lib}_\w+)", r"\1_mismatch", h, count=2 if lib == "mos" else 1)
    return h + f".option seed={seed}\n.param qerr_deg={qerr}\n"


def front_end_lines(c: dict, wd: Path, title: str, q_delay: float, swap: str) -> list[str]:
    """The monitor's front end as benches/monitor.py feeds it: TANK_AMP a side around vdd through
    R_SRC, Q q_delay behind I, bias_cgm, the two buffers as analog/iresclk_top.spice instances
    them, qmon_mixer with its swap from the source line `swap` (on node sw), qmon_avg."""
    import monitor
    amp, rs = monitor.TANK_AMP, monitor.R_SRC
    vdd = c["vdd"]
    mb = spice.monitor_buffer_params()
    src = []
    for name, node, delay, ph in (("ip", "ip", 0.0, 0), ("in", "in", 0.0, 180),
                                   ("qp", "qp", q_delay, 0), ("qn", "qn", q_delay, 180)):
        src += [f"V{name} s{name} 0 SIN({vdd} {amp} {F0} {delay:.6e} 0 {ph})", f"R{name} s{name} {node} {rs}"]
    return [
        f"* {title} (benches/blocks/qmon_mismatch.py)",
        f".include {wd}/header.spice", f".include {wd}/cells.spice", "Vdd vdd 0 {vdd}",
        "xbias vdd xb1 xb2 xb3 xb4 ibm xb5 vdd 0 bias_cgm", *src,
        "xbi ip in mip min ibm vdd 0 cml_buf" + mb, "xbq qp qn mqp mqn ibm vdd 0 cml_buf" + mb,
        swap, "xmix mip min mqp mqn sw mxp mxn vdd 0 qmon_mixer",
        "xavg mxp mxn sp sn 0 qmon_avg",
        ".options method=trap reltol=1e-4 abstol=1e-10 vntol=1e-6"]


def phase_deck(c: dict, wd: Path) -> str:
    T = 1 / F0
    save = " ".join(f"v({n})" for n in PHASE_NODES)
    return "\n".join(front_end_lines(c, wd, "monitor front end under partial mismatch", T / 4, "Vsw sw 0 0") + [
        f".tran {T / 100:.6e} 3e-9 0 {T / 100:.6e}", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=9", f"save {save}", "run", f"wrdata ph.txt {save}",
        ".endc", ".end", ""])


def offset_deck(c: dict, wd: Path, qerr: float) -> str:
    T = 1 / F0
    vdd = c["vdd"]
    t_end = 2 * OFF_HALF
    swap = f"Vsw sw 0 pwl(0 0 {OFF_HALF:.6e} 0 {OFF_HALF + 50e-12:.6e} {vdd})"
    return "\n".join(front_end_lines(c, wd, "monitor front end, swap low then high, under partial mismatch",
                                     T / 4 + qerr / 360.0 * T, swap) + [
        f".tran {T / 50:.6e} {t_end:.6e} 0 {T / 50:.6e}", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=9", "save v(sp) v(sn)", "run", "wrdata off.txt v(sp) v(sn)",
        ".endc", ".end", ""])


def offset_d(wd: Path) -> tuple[float, float]:
    """(v0, v1): the mean differential output over the last OFF_MEAN of each swap state."""
    a = np.loadtxt(wd / "off.txt", skiprows=1)
    t, d = a[:, 0], a[:, 1] - a[:, 2]
    if t[-1] < 2 * OFF_HALF * (1 - 1e-6):
        raise StudyError(f"{wd}: the run ended at {t[-1]:.4g} s")
    m0 = (t >= OFF_HALF - OFF_MEAN) & (t < OFF_HALF)
    m1 = t >= 2 * OFF_HALF - OFF_MEAN
    return float(d[m0].mean()), float(d[m1].mean())


def fundamental_deg(t, v, t_end: float) -> float:
    m = t >= t_end - 14 / F0
    z = np.trapezoid(v[m] * np.exp(-2j * np.pi * F0 * t[m]), t[m])
    return math.degrees(math.atan2(z.imag, z.real))


def wrap(x: float) -> float:
    return (x + 180.0) % 360.0 - 180.0


def one(args, c, text, group, seed, qerr) -> dict:
    keep, kd = GROUPS[group]
    rl = (args.rlw, args.rll) if args.rlw else None
    wd = Path(args.workdir) / f"{c['name']}_{args.mode}_{group}_q{qerr:+g}_s{seed}"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "cells.spice").write_text(netlist(text, keep, kd, rl))
    (wd / "header.spice").write_text(header(c, seed, qerr))
    rec = dict(corner=c["name"], mode=args.mode, group=group, seed=seed, qerr=qerr)
    if args.mode == "bench":
        env = dict(os.environ, SIGNOFF_HEADER=str(wd / "header.spice"),
                   SIGNOFF_NETLIST=str(wd / "cells.spice"), SIGNOFF_DIR=str(wd),
                   SIGNOFF_CORNER=c["name"], SIGNOFF_QERR_DEG=str(qerr), SIGNOFF_SEED=str(seed))
        p = subprocess.run([sys.executable, str(BENCHES / "monitor.py")], cwd=ROOT, env=env,
                           capture_output=True, text=True)
        fig = dict(re.findall(r"^(\w+) = (\S+)", p.stdout, re.M))
        if p.returncode != 0 or "read_deg" not in fig:
            raise StudyError(f"{wd}: monitor bench failed ({p.stderr.strip()[-300:]})")
        rec.update(error_deg=float(fig["read_deg"]) - qerr, result0=int(float(fig["result0"])),
                   result1=int(float(fig["result1"])))
    elif args.mode == "offset":
        spice.run(offset_deck(c, wd, qerr), wd, name="offset")
        v0, v1 = offset_d(wd)
        rec.update(v0_mv=v0 * 1e3, v1_mv=v1 * 1e3, d_mv=(v0 - v1) * 1e3)
    else:
        spice.run(phase_deck(c, wd), wd, name="phase")
        a = np.loadtxt(wd / "ph.txt", skiprows=1)
        t = a[:, 0]
        col = {n: a[:, 1 + i] for i, n in enumerate(PHASE_NODES)}
        ph = lambda p_, n_: fundamental_deg(t, col[p_] - col[n_], t[-1])  # noqa: E731
        e_buf = wrap(ph("mip", "min") - ph("mqp", "mqn") - 90.0)
        qa = wrap(ph("xmix.gap", "xmix.gan") - ph("xmix.rap", "xmix.ran"))
        qb = wrap(ph("xmix.gbp", "xmix.gbn") - ph("xmix.rbp", "xmix.rbn"))
        rec.update(e_buf_deg=e_buf, error_deg=wrap(qa - qb) / 2.0)
    return rec


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--mode", default="phase", choices=("bench", "phase", "offset"))
    ap.add_argument("--groups", default="all,bufs,mixer,post")
    ap.add_argument("--seeds", type=int, default=40)
    ap.add_argument("--seed-list", default=None, help="comma list of seeds in place of 1..SEEDS")
    ap.add_argument("--qerr", default="0", help="comma list of quadrature errors (bench and offset modes)")
    ap.add_argument("--rlw", default=None)
    ap.add_argument("--rll", default=None)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--workdir", default="/tmp/work/qmon_mismatch")
    args = ap.parse_args(argv)
    groups = args.groups.split(",")
    bad = [g for g in groups if g not in GROUPS]
    if bad or args.seeds < 1 or bool(args.rlw) != bool(args.rll):
        print(f"qmon_mismatch: bad groups {bad}, seeds {args.seeds} or --rlw/--rll", file=sys.stderr)
        return 2
    qerrs = [float(x) for x in args.qerr.split(",")] if args.mode in ("bench", "offset") else [0.0]
    c = dict(spice.CORNERS[args.corner], name=args.corner)
    Path(args.workdir).mkdir(parents=True, exist_ok=True)
    text = spice.netlist_path(Path(args.workdir)).read_text()
    try:
        seeds = ([int(x) for x in args.seed_list.split(",")] if args.seed_list
                 else list(range(1, args.seeds + 1)))
    except ValueError:
        print(f"qmon_mismatch: bad seed list {args.seed_list!r}", file=sys.stderr)
        return 2
    if not seeds or min(seeds) < 1:
        print(f"qmon_mismatch: bad seed list {args.seed_list!r}", file=sys.stderr)
        return 2
    jobs = [(g, s, q) for g in groups for s in seeds for q in qerrs]
    recs = []
    ref = {}
    try:
        if args.mode == "offset":
            # the mismatch-free front end at each qerr and at -6 / +6 (the slope)
            with ThreadPoolExecutor(args.j) as ex:
                for q, r in zip(sorted(set(qerrs) | {-6.0, 6.0}),
                                ex.map(lambda q: one(args, c, text, "none", 0, q), sorted(set(qerrs) | {-6.0, 6.0}))):
                    ref[q] = r["d_mv"]
            slope = (ref[6.0] - ref[-6.0]) / 12.0
            if not slope > 0:
                raise StudyError(f"the mismatch-free front end's slope is {slope:.4g} mV a degree")
            print(f"offset_slope_mv_per_deg = {slope:.5f}")
        with ThreadPoolExecutor(args.j) as ex:
            for r in ex.map(lambda a: one(args, c, text, *a), jobs):
                if args.mode == "offset":
                    r["error_deg"] = (r["d_mv"] - ref[r["qerr"]]) / slope
                print(json.dumps(r), flush=True)
                recs.append(r)
    except (StudyError, spice.SimulationError, OSError, ValueError) as exc:
        print(f"qmon_mismatch: FAILED: {exc}", file=sys.stderr)
        return 1
    for g in groups:
        for q in qerrs:
            e = np.array([r["error_deg"] for r in recs if r["group"] == g and r["qerr"] == q])
            tag = f"{g}_{args.mode}" + (f"_q{q:+g}" if args.mode in ("bench", "offset") else "")
            print(f"{tag}_mean_deg = {e.mean():.4f}")
            print(f"{tag}_sd_deg = {e.std():.4f}")
            print(f"{tag}_max_abs_deg = {np.abs(e).max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
