"""Device stress of the oscillator core, coupling and injection devices (schematic, ngspice on the
IHP SG13G2 kit), against the kit's ratings for sg13_lv devices.

The deck is the quadrature bench's (benches/blocks/qosc_tb.py oscillator_lines: both tanks,
qosc, tail_dac, bias_cgm, the injection pair with inj_dac and its dummy, the tanks' other
loads), locked: the incoming clock at 7.0 GHz from time 0 at the injection code (32, the code
in use, or 63), bank code CODE (the code in use at the corner), for T_RUN; over the last
N_WIN cycles the largest |Vds|, |Vgs| and |Vgd| of each device group (the terminal node
voltages of every device of the group, read from the simulation).  Swept over amplitude
codes; printed per code and group as `stress_<group>_<vds|vgs|vgd>_a<code> = V`, and
  amp_max_code = N   the highest amplitude code of the sweep at which no device of the
                     groups exceeds its rating (every code up to it passes too)
Ratings (RATINGS): |Vgs| and |Vgd| at most 1.65 V (SG13G2 Process Specification, section 2.1
NMOS and 2.2 PMOS: VGS <= 1.65 V at 125 C, the thin gate oxide), |Vds| at most 1.5 V (the
kit's low-voltage MOS model parameters for ngspice, header: maximum drain-source voltage
1.5 V).

Usage: python3 benches/blocks/stress_tb.py [--corner fast] [--codes 18 32 40 48 56 63]
       [--inj 32] [--bank 23]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import qosc_tb  # noqa: E402
import spice  # noqa: E402

RATINGS = {"vds": 1.5, "vgs": 1.65, "vgd": 1.65}
T_RUN = 6e-9
N_WIN = 10
# group -> devices as (drain, gate, source) node names of the deck
GROUPS = {
    "core": [("i_n", "i_p", "xosc.ti"), ("i_p", "i_n", "xosc.ti"),
             ("q_n", "q_p", "xosc.tq"), ("q_p", "q_n", "xosc.tq")],
    "core_tail": [("xosc.ti", "icore", "0"), ("xosc.tq", "icore", "0")],
    "coupling": [("q_n", "xosc.di_p", "xosc.tcq"), ("q_p", "xosc.di_n", "xosc.tcq"),
                 ("i_p", "xosc.dq_p", "xosc.tci"), ("i_n", "xosc.dq_n", "xosc.tci")],
    "coupling_tail": [("xosc.tcq", "icpl", "0"), ("xosc.tci", "icpl", "0")],
    "injection": [("i_p", "xinj.g_p", "inj_tail"), ("i_n", "xinj.g_n", "inj_tail")],
    "inj_dummy": [("q_p", "xinjq.g_p", "injq_tail"), ("q_n", "xinjq.g_n", "injq_tail")],
}


def peak_stress(w: dict, sel, devices) -> dict:
    """Largest |Vds|, |Vgs|, |Vgd| over the samples in sel for the devices (d, g, s)."""
    def v(n):
        return np.zeros(np.count_nonzero(sel)) if n == "0" else w[f"v({n})"][sel]
    out = {"vds": 0.0, "vgs": 0.0, "vgd": 0.0}
    for d, g, s in devices:
        vd, vg, vs = v(d), v(g), v(s)
        out["vds"] = max(out["vds"], float(np.max(np.abs(vd - vs))))
        out["vgs"] = max(out["vgs"], float(np.max(np.abs(vg - vs))))
        out["vgd"] = max(out["vgd"], float(np.max(np.abs(vg - vd))))
    return out


def highest_passing(codes, stress_by_code: dict, ratings=RATINGS) -> int | None:
    """The highest code such that it and every lower code of the sweep stay within ratings."""
    best = None
    for code in sorted(codes):
        ok = all(stress_by_code[code][g][k] <= ratings[k]
                 for g in stress_by_code[code] for k in ratings)
        if not ok:
            break
        best = code
    return best


def nodes() -> list[str]:
    return sorted({n for devs in GROUPS.values() for dev in devs for n in dev if n != "0"})


def run_code(c: dict, wd: Path, header: Path, netlist: Path, amp: int, inj: int, bank: int):
    tag = f"a{amp}_i{inj}"
    step = 1 / qosc_tb.F_NOM / qosc_tb.STEPS_PER_CYCLE
    injection = dict(code=inj, en="{vdd}", clock=qosc_tb.clock_sources(per=f"{1 / 7.0e9:.6e}"))
    lines = [f"* stress: corner {c['name']}, amp code {amp}, inj code {inj}, bank {bank}",
             f".include {header}", f".include {netlist}"]
    lines += qosc_tb.oscillator_lines(Path(netlist).read_text(), amp_code=amp,
                                      bank_bits=qosc_tb.bits(bank, 5), loads=True,
                                      injection=injection)
    sv = " ".join(f"v({n})" for n in nodes())
    lines += [".options method=trap", f".tran {step:.6e} {T_RUN:.6e} 0 {step:.6e}",
              ".control", f"save {sv}", "run", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", f"wrdata {tag}.txt {sv}", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", wd, name=tag)
    w = measure.read_wrdata(wd / f"{tag}.txt", [f"v({n})" for n in nodes()])
    sel = w["time"] >= T_RUN - N_WIN / 7.0e9
    return {g: peak_stress(w, sel, devs) for g, devs in GROUPS.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="fast", choices=sorted(spice.CORNERS))
    ap.add_argument("--codes", type=int, nargs="+", default=[18, 32, 40, 48, 56, 63])
    ap.add_argument("--inj", type=int, default=qosc_tb.RESET_INJ_CODE)
    ap.add_argument("--bank", type=int, default=23)
    args = ap.parse_args(argv)
    c, wd, header, netlist = qosc_tb.design_setup(args.corner, "stress")
    with ThreadPoolExecutor(2) as pool:
        res = dict(zip(args.codes, pool.map(
            lambda a: run_code(c, wd, header, netlist, a, args.inj, args.bank), args.codes)))
    print(f"# corner {args.corner}, bank {args.bank}, injection code {args.inj}, locked at 7.0 GHz; "
          f"{spice.netlist_source(netlist)}; ratings {RATINGS}")
    for a in args.codes:
        for g, s in res[a].items():
            for k, v in s.items():
                flag = "  # over its rating" if v > RATINGS[k] else ""
                print(f"stress_{g}_{k}_a{a} = {v:.4f}{flag}")
    best = highest_passing(args.codes, res)
    print(f"amp_max_code = {best if best is not None else -1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
