"""Block bench of the quadrature oscillator core: qosc with its two tanks and tail_dac.

The deck: tail_dac fed by a stand-in for bias_cgm (a diode-connected unit nunit, w=2u
l=0.26u, fed with 50 uA from a separate bias supply, as the project's bias convention
allows in a bench), amp_code lines tied to vdd or vss through 1 kohm, qosc, and per tank
either the real passives (coil with its centre tap at the tank supply, cap_bank at a bank
code, one clk_wire on each side with its drive end at the tank node) or, until those files
exist, a stand-in (a 2.0 nH differential coil with Q = 10 at 7 GHz as two 1.0 nH halves with
4.4 ohm each, and 350 fF to vss on each side).  The oscillator starts from a small kick: a
0.5 V step through 5 fF (and 50 ohm) onto each node of a tank, of either polarity, with the
Q tank's kick a chosen fraction of a period after (or before) the I tank's; or a sine burst
of a few cycles at 7.0 GHz on each tank (the Q burst a chosen fraction of a period after or
before the I burst), which seeds one quadrature order strongly before the oscillator is
left alone.

Supplies are split so that the bench reads each block's own current: `vct` feeds the coils'
centre taps (all of qosc's current), `vdac` feeds tail_dac, `vdd` the rest.  The coupling
ratio comes from the drain currents of qosc's tail devices read as device quantities
(@...[ids]) in the bench, averaged over the last cycles.

Figures (printed as `name = number`): freq_ghz, amp_i_diff, amp_q_diff (peak differential,
V), iq_phase_deg (how far I leads Q; +90 wanted), i_qosc_ma, i_dac_ma, coupling_ratio,
t90_ns (time to 90% of the settled I amplitude).

Usage: python3 benches/blocks/qosc_tb.py [--corner tt|slow|fast] [--code 40] [--bank 16]
       [--tstop 60e-9] [--tank auto|real|standin]
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import spice  # noqa: E402
from osc import (MeasureError, frequency, phase_lead_deg, read_wrdata,  # noqa: E402
                 settled_amplitude, time_to_amplitude)

RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/qosc")
RESET_AMP_CODE = 40          # the amp_code that the logic resets to (starts at every corner)
BANK_MID = 16
F_NOM = 7.0e9
STEPS_PER_CYCLE = 50
TAIL_DEVICES = {             # qosc's tail devices: cross-coupled (core) and coupling
    "core": ["xmti", "xmtq"],
    "cpl": ["xmtci", "xmtcq"],
}
REAL_TANK_FILES = ("coil", "cap_bank", "clk_wire")


def real_tank_available() -> bool:
    return all((ROOT / "analog" / f"{n}.spice").is_file() for n in REAL_TANK_FILES)


def _bits(code: int, n: int) -> list[int]:
    if not 0 <= code < 2 ** n:
        raise ValueError(f"code {code} does not fit in {n} bits")
    return [(code >> i) & 1 for i in range(n)]


def tank_lines(tank: str, bank: int) -> list[str]:
    """Both tanks, real or stand-in; centre taps on node ct."""
    out = []
    if tank == "real":
        b = _bits(bank, 5)
        for i, v in enumerate(b):
            out.append(f"Rbank{i} b{i} {'vdd' if v else '0'} 1k")
        for t in ("i", "q"):
            p, n = f"{t}_p", f"{t}_n"
            out += [
                f"Xcoil_{t} {p} {n} ct 0 coil",
                f"Xbank_{t} {p} {n} b0 b1 b2 b3 b4 vdd 0 cap_bank",
                f"Xwire_{t}p {p} {t}p_l1 {t}p_l2 {t}p_l3 {t}p_l4 0 clk_wire",
                f"Xwire_{t}n {n} {t}n_l1 {t}n_l2 {t}n_l3 {t}n_l4 0 clk_wire",
            ]
    elif tank == "standin":
        for t in ("i", "q"):
            p, n = f"{t}_p", f"{t}_n"
            out += [
                f"* stand-in tank {t}: 2.0 nH differential, Q = 10 at 7 GHz, 350 fF a side",
                f"Ls_{p} {p} xs_{p} 1.0n", f"Rs_{p} xs_{p} ct 4.4",
                f"Ls_{n} {n} xs_{n} 1.0n", f"Rs_{n} xs_{n} ct 4.4",
                f"Cs_{p} {p} 0 350f", f"Cs_{n} {n} 0 350f",
            ]
    else:
        raise ValueError(f"tank {tank!r}: real or standin")
    return out


def build_deck(c: dict, header: Path, netlist: Path, wavefile: str, code: int = RESET_AMP_CODE,
               bank: int = BANK_MID, kick=(1, 0, 0.0), tstop: float = 60e-9,
               tank: str = "auto", kick_v: float = 0.5) -> str:
    if tank == "auto":
        tank = "real" if real_tank_available() else "standin"
    ki, kq, dq = kick[:3]
    burst = kick[3] if len(kick) > 3 else 0
    period = 1.0 / F_NOM
    t0 = 0.2e-9
    t_i = t0 + max(0.0, -dq) * period
    t_q = t0 + max(0.0, dq) * period
    step = period / STEPS_PER_CYCLE
    vdd = c["vdd"]
    a = _bits(code, 6)
    lines = [
        f"* qosc bench: corner {c['name']}, amp_code {code}, bank {bank}, tank {tank}, kick {kick}",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Vct ct 0 {vdd}",
        f"Vdac vdac 0 {vdd}",
        f"Vbias vbias 0 {vdd}",
        "* stand-in for bias_cgm: its unit reference nunit fed with 50 uA",
        "Ibias vbias ib_osc 50u",
        "XBN ib_osc ib_osc 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    ]
    for i, v in enumerate(a):
        lines.append(f"Ra{i} a{i} {'vdd' if v else '0'} 1k")
    lines += [
        "Xtdac a0 a1 a2 a3 a4 a5 ib_osc icore icpl vdac 0 tail_dac",
        "Xosc i_p i_n q_p q_n icore icpl vdd 0 qosc",
    ]
    lines += tank_lines(tank, bank)
    # kicks: steps through 50 ohm and 5 fF onto each tank node
    for t, k, tk in (("i", ki, t_i), ("q", kq, t_q)):
        for side, sgn in (("p", 1), ("n", -1)):
            amp = kick_v * k * sgn
            if burst > 0:
                # a sine burst of `burst` cycles at F_NOM, starting at tk, then held at 0
                n = int(burst * 20)
                pts = ["0 0"] + [f"{tk + j * period / 20:.6e} "
                                 f"{amp * np.sin(2 * np.pi * j / 20):.6f}" for j in range(n + 1)]
                pwl = " ".join(pts)
            else:
                pwl = f"0 0 {tk:.6e} 0 {tk + 20e-12:.6e} {amp}"
            lines += [
                f"Vk_{t}{side} k_{t}{side} 0 PWL({pwl})",
                f"Rk_{t}{side} k_{t}{side} kk_{t}{side} 50",
                f"Ck_{t}{side} kk_{t}{side} {t}_{side} 5f",
            ]
    probes = [f"@n.xosc.{d}.nsg13_lv_nmos[ids]" for g in TAIL_DEVICES.values() for d in g]
    lines += [
        ".options method=trap",
        f".tran {step:.6e} {tstop:.6e} 0 {step:.6e}",
        ".control",
        "save v(i_p) v(i_n) v(q_p) v(q_n) v(icore) v(icpl) i(vct) i(vdac) " + " ".join(probes),
        "run",
        "let vi = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let icc = -i(vct)",
        "let idac = -i(vdac)",
        "let vicore = v(icore)",
        "let vicpl = v(icpl)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wavefile} vi vq icc idac vicore vicpl " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def own_netlist(workdir: Path) -> Path:
    """The blocks this bench simulates (signoff's netlist when signoff runs it)."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return Path(env)
    names = ["qosc", "tail_dac"] + (list(REAL_TANK_FILES) if real_tank_available() else [])
    path = Path(workdir) / "qosc_cells.spice"
    path.write_text("".join((ROOT / "analog" / f"{n}.spice").read_text() + "\n" for n in names))
    return path


def corner_header(c: dict, workdir: Path) -> Path:
    env = os.environ.get("SIGNOFF_HEADER")
    if env:
        return Path(env)
    path = Path(workdir) / f"header_{c['name']}.spice"
    path.write_text(spice.header(c))
    return path


def simulate(c: dict, workdir: Path, code: int = RESET_AMP_CODE, bank: int = BANK_MID,
             kick=(1, 0, 0.0), tstop: float = 60e-9, tank: str = "auto", name: str = "qosc",
             netlist: Path | None = None, window_cycles: int = 40, kick_v: float = 0.5) -> dict:
    """Run one start-up and measure it over the last window_cycles cycles."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(c, workdir)
    if netlist is None:
        netlist = spice.netlist_path(workdir)
    wave = f"{name}.dat"
    (workdir / wave).unlink(missing_ok=True)
    deck = build_deck(c, header, netlist, wave, code=code, bank=bank, kick=kick, tstop=tstop,
                      tank=tank, kick_v=kick_v)
    spice.run(deck, workdir, name=name)
    probes = [f"@n.xosc.{d}.nsg13_lv_nmos[ids]" for g in TAIL_DEVICES.values() for d in g]
    w = read_wrdata(workdir / wave, ["vi", "vq", "icc", "idac", "vicore", "vicpl"] + probes)
    t = w["time"]
    res = {"t": t, "vi": w["vi"], "vq": w["vq"], "vicore": w["vicore"], "vicpl": w["vicpl"]}
    t_win = tstop - window_cycles / F_NOM
    sel = t >= t_win

    def mean(x):
        return float(np.trapezoid(x[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    i_core = sum(mean(w[f"@n.xosc.{d}.nsg13_lv_nmos[ids]"]) for d in TAIL_DEVICES["core"])
    i_cpl = sum(mean(w[f"@n.xosc.{d}.nsg13_lv_nmos[ids]"]) for d in TAIL_DEVICES["cpl"])
    res.update(i_qosc=mean(w["icc"]), i_dac=mean(w["idac"]), i_core=i_core, i_cpl=i_cpl,
               coupling_ratio=i_cpl / i_core if i_core > 0 else float("nan"))
    try:
        res["freq"] = frequency(t, w["vi"], t_from=t_win)
        res["amp_i"] = settled_amplitude(t, w["vi"], window_cycles // 2)
        res["amp_q"] = settled_amplitude(t, w["vq"], window_cycles // 2)
        res["phase"] = phase_lead_deg(t, w["vi"], w["vq"], t_from=t_win)
        res["t90"] = time_to_amplitude(t, w["vi"], 0.9 * res["amp_i"])
    except MeasureError as exc:
        res.update(freq=float("nan"), amp_i=float("nan"), amp_q=float("nan"),
                   phase=float("nan"), t90=float("nan"), error=str(exc))
    return res


def report(res: dict) -> None:
    print(f"freq_ghz = {res['freq'] / 1e9:.4f}")
    print(f"amp_i_diff = {res['amp_i']:.4f}")
    print(f"amp_q_diff = {res['amp_q']:.4f}")
    print(f"iq_phase_deg = {res['phase']:.2f}")
    print(f"i_qosc_ma = {res['i_qosc'] * 1e3:.4f}")
    print(f"i_dac_ma = {res['i_dac'] * 1e3:.4f}")
    print(f"i_core_ma = {res['i_core'] * 1e3:.4f}")
    print(f"i_cpl_ma = {res['i_cpl'] * 1e3:.4f}")
    print(f"coupling_ratio = {res['coupling_ratio']:.4f}")
    print(f"t90_ns = {res['t90'] * 1e9:.3f}")
    if "error" in res:
        print(f"# measurement failed: {res['error']}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, choices=sorted(spice.CORNERS))
    ap.add_argument("--code", type=int, default=RESET_AMP_CODE)
    ap.add_argument("--bank", type=int, default=BANK_MID)
    ap.add_argument("--tstop", type=float, default=60e-9)
    ap.add_argument("--tank", default="auto", choices=["auto", "real", "standin"])
    ap.add_argument("--kick", default="1,0,0",
                    help="I polarity, Q polarity, Q delay in periods[, burst cycles]")
    ap.add_argument("--kick-v", type=float, default=0.5, help="kick step or burst amplitude, V")
    args = ap.parse_args(argv)
    c = dict(spice.CORNERS[args.corner], name=args.corner) if args.corner else spice.corner()
    kv = [float(x) for x in args.kick.split(",")]
    if len(kv) not in (3, 4):
        ap.error("--kick takes three or four numbers")
    kick = (int(kv[0]), int(kv[1]), kv[2]) + ((kv[3],) if len(kv) == 4 else ())
    workdir = RUN_DIR / f"tb_{c['name']}"
    workdir.mkdir(parents=True, exist_ok=True)
    res = simulate(c, workdir, code=args.code, bank=args.bank, kick=kick,
                   tstop=args.tstop, tank=args.tank, netlist=own_netlist(workdir),
                   kick_v=args.kick_v,
                   name=f"qosc_c{args.code}_b{args.bank}")
    print(f"# corner {c['name']}, amp_code {args.code}, bank {args.bank}, "
          f"tank {'real' if (args.tank == 'auto' and real_tank_available()) else args.tank}")
    report(res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
