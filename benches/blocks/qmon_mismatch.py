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
                 no DC offsets.
Groups (--groups, a comma list): all (every monitor block), none, bufs (the two cml_buf),
buf_load, buf_pair, buf_tail, buf_in (the buffers' coupling and bias), mixer, post (qmon_avg,
qmon_dac, sa_cmp, bias_cgm). The stdcells (the clock gate, the logic's output cells) keep their
mismatch in every group (the kit's cell netlists are included as they are): they carry the
logic's levels and the comparator's clock, not the phase.
--rlw/--rll set every cml_buf's load to that size whatever its instance's rlw and rll (the
monitor's buffers are the only ones in both decks), for the design before and after. Prints one JSON line a run and, a group, `GROUP_MODE_* = X` summaries (mean, rms and the
largest magnitude of the error, in degrees). Exits non-zero when a run fails.

Usage: python3 benches/blocks/qmon_mismatch.py [--corner C] [--mode bench|phase] [--groups G,...]
         [--seeds N] [--qerr Q,...] [--rlw W --rll L] [-j N] [--workdir DIR]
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
    "post": (("qmon_avg", "qmon_dac", "sa_cmp", "bias_cgm"), {}),
}
F0 = 7.0e9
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


def phase_deck(c: dict, wd: Path) -> str:
    import monitor
    T = 1 / F0
    amp, rs = monitor.TANK_AMP, monitor.R_SRC
    vdd = c["vdd"]
    mb = spice.monitor_buffer_params()
    src = []
    for name, node, delay, ph in (("ip", "ip", 0.0, 0), ("in", "in", 0.0, 180),
                                   ("qp", "qp", T / 4, 0), ("qn", "qn", T / 4, 180)):
        src += [f"V{name} s{name} 0 SIN({vdd} {amp} {F0} {delay:.6e} 0 {ph})", f"R{name} s{name} {node} {rs}"]
    save = " ".join(f"v({n})" for n in PHASE_NODES)
    return "\n".join([
        "* monitor front end under partial mismatch (benches/blocks/qmon_mismatch.py)",
        f".include {wd}/header.spice", f".include {wd}/cells.spice", "Vdd vdd 0 {vdd}",
        "xbias vdd xb1 xb2 xb3 xb4 ibm xb5 vdd 0 bias_cgm", *src,
        "xbi ip in mip min ibm vdd 0 cml_buf" + mb, "xbq qp qn mqp mqn ibm vdd 0 cml_buf" + mb,
        "Vsw sw 0 0", "xmix mip min mqp mqn sw mxp mxn vdd 0 qmon_mixer",
        "xavg mxp mxn sp sn 0 qmon_avg",
        ".options method=trap reltol=1e-4 abstol=1e-10 vntol=1e-6",
        f".tran {T / 100:.6e} 3e-9 0 {T / 100:.6e}", ".control", "set wr_singlescale",
        "set wr_vecnames", "option numdgt=9", f"save {save}", "run", f"wrdata ph.txt {save}",
        ".endc", ".end", ""])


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
    ap.add_argument("--mode", default="phase", choices=("bench", "phase"))
    ap.add_argument("--groups", default="all,bufs,mixer,post")
    ap.add_argument("--seeds", type=int, default=40)
    ap.add_argument("--qerr", default="0", help="comma list of quadrature errors (bench mode)")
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
    qerrs = [float(x) for x in args.qerr.split(",")] if args.mode == "bench" else [0.0]
    c = dict(spice.CORNERS[args.corner], name=args.corner)
    Path(args.workdir).mkdir(parents=True, exist_ok=True)
    text = spice.netlist_path(Path(args.workdir)).read_text()
    jobs = [(g, s, q) for g in groups for s in range(1, args.seeds + 1) for q in qerrs]
    recs = []
    try:
        with ThreadPoolExecutor(args.j) as ex:
            for r in ex.map(lambda a: one(args, c, text, *a), jobs):
                print(json.dumps(r), flush=True)
                recs.append(r)
    except (StudyError, spice.SimulationError, OSError, ValueError) as exc:
        print(f"qmon_mismatch: FAILED: {exc}", file=sys.stderr)
        return 1
    for g in groups:
        for q in qerrs:
            e = np.array([r["error_deg"] for r in recs if r["group"] == g and r["qerr"] == q])
            tag = f"{g}_{args.mode}" + (f"_q{q:+g}" if args.mode == "bench" else "")
            print(f"{tag}_mean_deg = {e.mean():.4f}")
            print(f"{tag}_sd_deg = {e.std():.4f}")
            print(f"{tag}_max_abs_deg = {np.abs(e).max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
