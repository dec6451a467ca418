"""Bench of ref_det, the incoming clock's presence detector (analog/ref_det.spice), alone.

Writes ngspice decks (benches/spice.py), runs them in /tmp/work/ref_det/<corner>/ (or
DIR/<corner>/ with --workdir DIR), and prints `name = number` figures from the schematic:

  op_vb_v, op_vs_v, op_vr_v               the .op with both inputs at the clock's common mode:
                                          the bias vb, the rectifier's node vs and the
                                          reference vr
  op_margin_v                             vs - vr at rest (the absent decision's margin)
  op_ma                                   the supply current at rest
  cin_ff                                  the input capacitance a side at 7.0 GHz (AC)
  threshold_v                             the clock's amplitude (V peak a side) at which ok
                                          rises, the incoming clock's trapezoid ramped from 0
                                          to 0.3 V over 30 ns (210 cycles)
  threshold_ratio                         threshold_v over the clock's 0.25 V
  mm_threshold_min_v, mm_threshold_max_v  the same over --samples mismatch samples (the kit's
                                          _mismatch sections, seeds 1 to N), when asked

Sources: the incoming clock as the specification gives it (7.0 GHz trapezoid of 25 ps 20-80 %
edges around 0.8 V, from 50 ohm a side); ibias from a diode-connected unit fed 50 uA (bias_cgm's
ib_cml stand-in); ok loaded by 15 fF (cml2cmos's two enable devices and their wire). The
detector's timing after a stop is the refstop bench's (benches/ref_stop.py, gate_ns), in the
chain as the IP wires it.

Usage: python3 benches/blocks/ref_det_tb.py [--corners tt,slow,fast] [--samples N] [--workdir DIR]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from ref_stop import pwl  # noqa: E402

RUN = Path("/tmp/work/ref_det")
F_IN = 7.0e9
VCM, AMP = 0.8, 0.25
A_MAX, T_RAMP = 0.3, 30e-9
NUNIT = "w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def head(c: dict, mismatch: bool = False) -> str:
    hdr = spice.header(c)
    if mismatch:
        old = f"cornerMOSlv.lib mos_{c['process']}\n"
        if old not in hdr:
            raise spice.SimulationError("the corner's MOS library line was not found")
        hdr = hdr.replace(old, f"cornerMOSlv.lib mos_{c['process']}_mismatch\n")
    return "\n".join([
        f"* ref_det bench, corner {c['name']}", hdr,
        f".include {spice.ROOT / 'analog' / 'ref_det.spice'}",
        f"Vdd vdd 0 {c['vdd']}",
        f"Vbs vbs 0 {c['vdd']}", "Ib vbs ib 50u", f"XMbias ib ib 0 0 sg13_lv_nmos {NUNIT}",
        "Xdet in_p in_n ok ib vdd 0 ref_det", "Cok ok 0 15f", ""])


def ramp_points(a_max: float = A_MAX, t_ramp: float = T_RAMP, f: float = F_IN, vcm: float = VCM,
                t2080: float = 25e-12) -> list:
    """PWL points of the p side: the trapezoid whose amplitude rises linearly from 0 to a_max
    over t_ramp (each cycle at the amplitude of its start)."""
    period, tr = 1.0 / f, t2080 / 0.6
    pts = []
    for k in range(int(round(t_ramp * f))):
        a = a_max * k * period / t_ramp
        t0 = k * period
        pts += [(t0, vcm - a), (t0 + tr, vcm + a), (t0 + period / 2, vcm + a),
                (t0 + period / 2 + tr, vcm - a)]
    return pts


def threshold(t, ok, vdd: float, a_max: float = A_MAX, t_ramp: float = T_RAMP) -> float:
    """The ramp's amplitude where ok first rises through vdd/2; MeasureError if ok starts high
    (the detector says present with no clock) or never rises."""
    t, ok = np.asarray(t, float), np.asarray(ok, float)
    if ok.size < 3 or ok[0] > vdd / 2:
        raise measure.MeasureError("ok is high with no clock at the start of the ramp")
    x = measure.crossings(t, ok, vdd / 2, rising=True)
    if x.size == 0:
        raise measure.MeasureError("ok never rose on the ramp")
    return a_max * float(x[0]) / t_ramp


def run_op(c: dict, work: Path, res: dict) -> None:
    deck = head(c) + f"""Vp in_p 0 {VCM} ac 1
Vn in_n 0 {VCM}
.control
op
let op_vb = v(xdet.vb)
let op_vs = v(xdet.vs)
let op_vr = v(xdet.vr)
let op_idd = -i(vdd)
print op_vb op_vs op_vr op_idd
ac lin 1 {F_IN} {F_IN}
let cin = abs(imag(i(Vp)))/(2*pi*{F_IN})
print cin
.endc
.end
"""
    out = spice.run(deck, work, "op")
    fig = spice.figures(out)
    need = {"op_vb": "op_vb_v", "op_vs": "op_vs_v", "op_vr": "op_vr_v", "op_idd": "op_ma",
            "cin": "cin_ff"}
    for name, key in need.items():
        if name not in fig:
            raise spice.SimulationError(f"{name} not printed by the .op deck")
        res[key] = fig[name]
    res["op_ma"] *= 1e3
    res["cin_ff"] *= 1e15
    res["op_margin_v"] = res["op_vs_v"] - res["op_vr_v"]


def run_ramp(c: dict, work: Path, tag: str, mismatch: bool = False, seed: int | None = None) -> float:
    """The ramp deck at corner c (with the kit's mismatch sections and seed, when asked): ok's
    threshold amplitude."""
    p = ramp_points()
    step = 1.0 / F_IN / 50
    deck = head(c, mismatch) + "\n".join([
        f"Vsp sp 0 pwl({pwl(p)})", f"Vsn sn 0 pwl({pwl([(t, 2 * VCM - v) for t, v in p])})",
        "Rsp sp in_p 50", "Rsn sn in_n 50",
        *spice.tran_control(step, T_RAMP, ["v(ok)", "v(xdet.vs)"], f"{tag}.txt"),
    ])
    spice.run(deck, work, tag, seed=seed)
    w = measure.read_wrdata(work / f"{tag}.txt", ["v(ok)"])
    return threshold(w["time"], w["v(ok)"], c["vdd"])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--samples", type=int, default=0)
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    base = Path(args.workdir) if args.workdir else RUN
    status = 0
    for name in args.corners.split(","):
        c = dict(spice.CORNERS[name], name=name)
        work = base / name
        res = {}
        try:
            run_op(c, work, res)
            res["threshold_v"] = run_ramp(c, work, "ramp")
            res["threshold_ratio"] = res["threshold_v"] / AMP
            if args.samples:
                th = [run_ramp(c, work / f"mm{s}", "ramp", mismatch=True, seed=s)
                      for s in range(1, args.samples + 1)]
                res["mm_threshold_min_v"], res["mm_threshold_max_v"] = min(th), max(th)
        except (spice.SimulationError, measure.MeasureError) as exc:
            print(f"ref_det_tb {name}: {exc}", file=sys.stderr)
            status = 1
            continue
        for k, v in res.items():
            print(f"{name}_{k} = {v:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
