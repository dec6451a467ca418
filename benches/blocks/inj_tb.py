"""Block bench of the injection path: inj_pair with inj_dac and bias_cgm, and the load that
the pair and its dummy put on the two tanks (schematic, ngspice on the IHP SG13G2 kit).

At one corner (or each of tt, slow, fast):
  current  transient, 4 ns: bias_cgm (enabled) feeds inj_dac at an injection code, whose tail
           sinks the pair; the pair's drains are held at vdd by voltage sources (an AC ground,
           the tank's common mode) whose currents are read; the incoming clock (differential
           7.0 GHz trapezoid, 250 mV peak each side about 0.8 V, 50 ohm each side, 25 ps
           20-80 % edges) from time 0.  Codes 16, 32 and 63 with en high, and code 32 with en
           low.  Printed per code: the DAC's current (the drains' mean current, mA), the first
           harmonic at 7.0 GHz of i(out_p) - i(out_n) (mA, over the last 14 cycles) and the
           tail's lowest and mean voltage; with en low the residual first harmonic, also as a
           percentage of code 32's.
  load     AC at 7.0 GHz: each tank's loads without qosc (coil, cap_bank at a code, the two
           wires, the peak detector, the two buffers, and on I the pair with inj_dac at code
           32 and en high, its clock inputs at their 0.8 V common mode behind 50 ohm; on Q the
           dummy), driven differentially; the differential capacitance and parallel
           resistance of each tank, and of the pair alone and the dummy alone (drains at vdd).
Figures print as `name = number`. Usage: python3 benches/blocks/inj_tb.py [--corner tt slow fast]
"""
from __future__ import annotations

import argparse
import math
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

F = 7.0e9
T_RUN = 4e-9
N_FIT = 14
CASES = [(16, 1), (32, 1), (63, 1), (32, 0)]
BANK_CODE = 16


def first_harmonic(t, i, f: float, n_cycles: int) -> complex:
    """Complex amplitude (peak) of the component of i at f over the last n_cycles periods,
    from the trapezoidal Fourier integral on the simulator's own time points."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    t1 = t[-1]
    t0 = t1 - n_cycles / f
    if t0 < t[0] or n_cycles < 1:
        raise measure.MeasureError("the record is shorter than the cycles asked for")
    sel = t >= t0
    ts, vs = t[sel], i[sel]
    if ts.size < 20 * n_cycles:
        raise measure.MeasureError("fewer than 20 samples a cycle")
    e = np.exp(-2j * math.pi * f * ts)
    return complex(2 * np.trapezoid(vs * e, ts) / (ts[-1] - ts[0]))


DRIVES = ("buffer", "pins")


def drive_lines(ports: dict, drive: str, en: int) -> list[str]:
    """The pair's clock inputs inj_p/inj_n.  drive "buffer": as analog/iresclk_top.spice has
    it in the base mode: ref_ppf and the reference chain's input cml_buf on the pins, the I
    pair's ppf_buf on the pins' clock (its alt side) with its off lines at the levels of the
    top's nand2 for this en (in_off high; alt_off = NAND(en, qinjb) = not en: the buffer off,
    both sides, while en is low), the Q buffer off; "pins": the pins' clock directly (the
    design before the split)."""
    if drive == "pins":
        return ["* the pair on the pins directly", "Vrp inj_p ref_p 0", "Vrn inj_n ref_n 0"]
    if drive != "buffer":
        raise ValueError(f"unknown drive {drive!r}; one of {DRIVES}")
    qosc_tb.require(ports, ("ref_ppf", "ppf_buf", "cml_buf"))
    return ["* the top's base mode: split and chain buffer on the pins, the I buffer on the",
            "* pins' clock, its off lines as the top's nand2 give them for en",
            "Xrb ref_p ref_n rb_p rb_n ib_cml vdd 0 cml_buf",
            "Xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n 0 ref_ppf",
            "Vinoff in_off 0 {vdd}", f"Valtoff alt_off 0 {{{1 - en}*vdd}}",
            "Xpbi ppi_p ppi_n ref_p ref_n inj_p inj_n in_off alt_off ib_cml vdd 0 ppf_buf",
            "Xpbq ppq_p ppq_n 0 0 injq_p injq_n in_off vdd ib_cml vdd 0 ppf_buf"]


def current_deck(c: dict, header: Path, netlist: Path, code: int, en: int, wave: str,
                 drive: str = "buffer") -> str:
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    qosc_tb.require(ports, ("bias_cgm", "inj_pair", "inj_dac"))
    step = 1 / F / 100
    lines = [f"* inj_tb current: corner {c['name']}, code {code}, en {en}, drive {drive}",
             f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             qosc_tb.bias_line(ports),
             f"Vinjen inj_en 0 {{{en}*vdd}}",
             qosc_tb.clock_sources(per=f"{1 / F:.6e}", swing="0.25"),
             *drive_lines(ports, drive, en),
             *qosc_tb.code_lines("g", qosc_tb.bits(code, 6)),
             "Vdp dp 0 {vdd}", "Vdn dn 0 {vdd}",
             "Xinj inj_p inj_n dp dn inj_tail inj_en vdd 0 inj_pair",
             "Xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd 0 inj_dac",
             ".options method=trap",
             f".tran {step:.4e} {T_RUN:.4e} 0 {step:.4e}",
             ".control", "save i(vdp) i(vdn) v(inj_tail) v(xinj.g_p) v(xinj.g_n)", "run",
             "let ip = -i(vdp)", "let in = -i(vdn)", "let vt = v(inj_tail)",
             "let vg = v(xinj.g_p) - v(xinj.g_n)",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata {wave} ip in vt vg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_deck(c: dict, header: Path, netlist: Path) -> str:
    """AC: both tanks' loads (no qosc), and the pair and dummy alone, each driven
    differentially: the tanks by 1 A of AC current (+0.5 A into p, -0.5 A into n), the pair
    and the dummy by 1 V of AC voltage on their drains (their admittance from the sources'
    currents)."""
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    qosc_tb.require(ports, ("bias_cgm", "inj_pair", "inj_dac", "coil", "cap_bank", "clk_wire",
                            "peak_det", "cml_buf"))
    lines = [f"* inj_tb load: corner {c['name']}", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Vct ct 0 {vdd}", qosc_tb.bias_line(ports),
             "Vinjen inj_en 0 {vdd}",
             "Vref_p src_p 0 0.8", "Rsrc_p src_p ref_p 50",
             "Vref_n src_n 0 0.8", "Rsrc_n src_n ref_n 50",
             *qosc_tb.code_lines("g", qosc_tb.bits(qosc_tb.RESET_INJ_CODE, 6)),
             *qosc_tb.tank_lines(qosc_tb.bits(BANK_CODE, 5)),
             *qosc_tb.LOAD_LINES,
             "Xinj ref_p ref_n i_p i_n inj_tail inj_en vdd 0 inj_pair",
             "Xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd 0 inj_dac",
             "Xinjq 0 0 q_p q_n injq_tail inj_en vdd 0 inj_pair",
             "* the pair and the dummy alone, drains held at vdd by sources that carry the AC",
             "Vrefa_p srca_p 0 0.8", "Rsrca_p srca_p refa_p 50",
             "Vrefa_n srca_n 0 0.8", "Rsrca_n srca_n refa_n 50",
             "Xinja refa_p refa_n pa_p pa_n inja_tail inj_en vdd 0 inj_pair",
             "Xidaca g0 g1 g2 g3 g4 g5 inj_en ib_inj inja_tail vdd 0 inj_dac",
             "Xinjd 0 0 pd_p pd_n injd_tail inj_en vdd 0 inj_pair"]
    for n in ("i", "q"):
        lines += [f"Iac_{n}p 0 {n}_p dc 0 ac 0.5", f"Iac_{n}n 0 {n}_n dc 0 ac 0.5 180"]
    for n in ("pa", "pd"):
        lines += [f"Vac_{n}p {n}_p 0 dc {{vdd}} ac 0.5", f"Vac_{n}n {n}_n 0 dc {{vdd}} ac 0.5 180"]
    lines += [".control", f"ac lin 1 {F:.4e} {F:.4e}"]
    for n in ("pa", "pd"):
        lines += [f"let y_{n} = (i(vac_{n}n) - i(vac_{n}p))/2"]
    for n in ("i", "q"):
        lines += [f"let y_{n} = 0.5/(v({n}_p) - v({n}_n))"]
    for n in ("i", "q", "pa", "pd"):
        lines += [
                  f"let c_{n} = imag(y_{n})/(2*pi*{F:.4e})", f"let r_{n} = 1/real(y_{n})",
                  f"echo load_c_{n}_ff = $&c_{n}", f"echo load_r_{n}_ohm = $&r_{n}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_corner(name: str, drive: str = "buffer", load: bool = True) -> list[str]:
    c, wd, header, netlist = qosc_tb.design_setup(name, "inj_tb")
    out = [f"# corner {name} ({spice.netlist_source(netlist)}; vdd {c['vdd']} V, {c['temp']} C;"
           f" the pair's clock {'through its ppf_buf' if drive == 'buffer' else 'from the pins'})"]
    res = {}
    for code, en in CASES:
        tag = f"c{code}_en{en}"
        wave = f"{tag}.txt"
        spice.run(current_deck(c, header, netlist, code, en, wave, drive), wd, name=tag)
        w = measure.read_wrdata(wd / wave, ["ip", "in", "vt", "vg"])
        t = w["time"]
        sel = t >= T_RUN - N_FIT / F
        h = first_harmonic(t, w["ip"] - w["in"], F, N_FIT)
        g = first_harmonic(t, w["vg"], F, N_FIT)
        res[tag] = dict(idc=float(np.mean((w["ip"] + w["in"])[sel])), h1=abs(h), g1=abs(g),
                        vt_min=float(w["vt"][sel].min()), vt_mean=float(w["vt"][sel].mean()))
    for code, en in CASES:
        r = res[f"c{code}_en{en}"]
        s = f"{name}_c{code}" + ("" if en else "_off")
        out += [f"dac_{s}_ma = {r['idc'] * 1e3:.4f}", f"inj_h1_{s}_ma = {r['h1'] * 1e3:.4f}",
                f"gate_h1_{s}_v = {r['g1']:.4f}",
                f"tail_min_{s}_v = {r['vt_min']:.4f}", f"tail_mean_{s}_v = {r['vt_mean']:.4f}"]
    off = res["c32_en0"]["h1"] / res["c32_en1"]["h1"] * 100
    out.append(f"residual_{name}_pct_of_c32 = {off:.3f}")
    if not load:
        return out
    o = spice.run(load_deck(c, header, netlist), wd, name="load")
    figs = spice.figures(o)
    for n, label in (("i", "itank"), ("q", "qtank"), ("pa", "pair"), ("pd", "dummy")):
        out.append(f"{label}_{name}_c_ff = {figs[f'load_c_{n}_ff'] * 1e15:.3f}")
        out.append(f"{label}_{name}_r_ohm = {figs[f'load_r_{n}_ohm']:.1f}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--drive", default="buffer", choices=DRIVES,
                    help="the pair's clock: through its ppf_buf as the top has it (default), or "
                         "from the pins directly (the design before the split)")
    ap.add_argument("--no-load", action="store_true", help="skip the AC load run")
    ap.add_argument("-j", type=int, default=2, help="corners at once (one ngspice each)")
    args = ap.parse_args(argv)
    with ThreadPoolExecutor(max(1, args.j)) as pool:
        for lines in pool.map(lambda n: run_corner(n, args.drive, not args.no_load), args.corner):
            print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
