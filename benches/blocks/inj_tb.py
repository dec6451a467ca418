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
    pair's ppf_buf on the pins' clock (its alt side, in_off high, alt_off low) with its tail
    switch on inj_en (off while en is low), the Q buffer off (both sides, its tail switch on
    qen, low); "pins": the pins' clock directly (the design before the split)."""
    if drive == "pins":
        return ["* the pair on the pins directly", "Vrp inj_p ref_p 0", "Vrn inj_n ref_n 0"]
    if drive != "buffer":
        raise ValueError(f"unknown drive {drive!r}; one of {DRIVES}")
    qosc_tb.require(ports, ("ref_ppf", "ppf_buf", "cml_buf"))
    return ["* the top's base mode: split and chain buffer on the pins, the I buffer on the",
            "* pins' clock with its tail switch on inj_en, the Q buffer off",
            "Xrb ref_p ref_n rb_p rb_n ib_cml vdd 0 cml_buf",
            "Xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n 0 ref_ppf",
            "Xpbi ppi_p ppi_n ref_p ref_n inj_p inj_n vdd 0 inj_en ib_cml vdd 0 ppf_buf",
            "Xpbq ppq_p ppq_n 0 0 injq_p injq_n vdd vdd 0 ib_cml vdd 0 ppf_buf"]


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


T_ON = 1e-9          # turn-on run: inj_en rises here (50 ps edge)
T_TURNON = 16e-9     # and the run ends here: some three comparison cycles (4.57 ns) after it
N_FINAL = 14         # the final value: the first harmonic over the last 14 cycles
TOLS = (0.05, 0.01)


def turnon_deck(c: dict, header: Path, netlist: Path, code: int, wave: str,
                buffer_on: bool = False) -> str:
    """The base mode's turn-on: the path of drive "buffer" with inj_en a step at T_ON (50 ps):
    the I buffer's tail switch, the pair's en and inj_dac's en on it; each buffer's supply
    through its own meter.  buffer_on: the I buffer's en held high (the design before, whose
    buffer ran through band search)."""
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    qosc_tb.require(ports, ("bias_cgm", "inj_pair", "inj_dac", "ref_ppf", "ppf_buf", "cml_buf"))
    step = 1 / F / 100
    lines = [f"* inj_tb turn-on: corner {c['name']}, code {code}",
             f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", qosc_tb.bias_line(ports),
             f"Vinjen inj_en 0 pwl(0 0 {T_ON:.4e} 0 {T_ON + 50e-12:.4e} {{vdd}})",
             qosc_tb.clock_sources(per=f"{1 / F:.6e}", swing="0.25"),
             "Xrb ref_p ref_n rb_p rb_n ib_cml vdd 0 cml_buf",
             "Xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n 0 ref_ppf",
             "* each buffer's supply through its own meter",
             "Vmbi vdd vddbi 0", "Vmbq vdd vddbq 0",
             f"Xpbi ppi_p ppi_n ref_p ref_n inj_p inj_n vdd 0 {'vdd' if buffer_on else 'inj_en'} ib_cml vddbi 0 ppf_buf",
             "Xpbq ppq_p ppq_n 0 0 injq_p injq_n vdd vdd 0 ib_cml vddbq 0 ppf_buf",
             *qosc_tb.code_lines("g", qosc_tb.bits(code, 6)),
             "Vdp dp 0 {vdd}", "Vdn dn 0 {vdd}",
             "Xinj inj_p inj_n dp dn inj_tail inj_en vdd 0 inj_pair",
             "Xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd 0 inj_dac",
             ".options method=trap",
             f".tran {step:.4e} {T_TURNON:.4e} 0 {step:.4e}",
             ".control", "save i(vdp) i(vdn) v(inj_p) v(inj_n) i(vmbi) i(vmbq) v(ib_cml)", "run",
             "let id = i(vdn) - i(vdp)", "let idc = -i(vdn) - i(vdp)", "let vo = v(inj_p) - v(inj_n)",
             "let ibi = i(vmbi)", "let ibq = i(vmbq)", "let vcml = v(ib_cml)",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata {wave} id vo ibi ibq idc vcml", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(t, x, f: float, t_on: float, n_final: int = N_FINAL, tol: float = 0.05,
                harmonic: int = 1) -> float:
    """Time after t_on at which the first harmonic of x at f (harmonic=1) or its mean
    (harmonic=0), taken over each whole cycle from t_on on, comes and stays within tol
    (relative; the harmonic as a complex number: amplitude and phase) of its final value over
    the last n_final cycles.  Raises MeasureError when it never settles before the final
    window or the record is short."""
    if harmonic not in (0, 1):
        raise ValueError("harmonic is 0 (the mean) or 1")
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if harmonic:
        final = first_harmonic(t, x, f, n_final)
    else:
        if t[-1] - n_final / f < t[0]:
            raise measure.MeasureError("the record is shorter than the cycles asked for")
        ts = np.linspace(t[-1] - n_final / f, t[-1], 200 * n_final + 1)
        final = complex(np.trapezoid(np.interp(ts, t, x), ts) * f / n_final)
    if abs(final) == 0:
        raise measure.MeasureError("the final value is zero")
    n = int(math.floor((t[-1] - t_on) * f + 1e-9)) - n_final
    if n < 1:
        raise measure.MeasureError("the record after t_on is shorter than the final window")
    if np.sum(t >= t_on) < 20 * (n + n_final):
        raise measure.MeasureError("fewer than 20 samples a cycle")
    ok = []
    for k in range(n):
        # each whole cycle on a fine grid of its own (the simulator's points interpolated)
        ts = np.linspace(t_on + k / f, t_on + (k + 1) / f, 201)
        xs = np.interp(ts, t, x)
        h = (complex(2 * np.trapezoid(xs * np.exp(-2j * math.pi * f * ts), ts) * f) if harmonic
             else complex(np.trapezoid(xs, ts) * f))
        ok.append(abs(h - final) <= tol * abs(final))
    if not ok[-1]:
        raise measure.MeasureError(f"not within {tol:.0%} of the final value before the final window")
    k = len(ok)
    while k > 0 and ok[k - 1]:
        k -= 1
    return k / f


def run_turnon(name: str, code: int = 32, buffer_on: bool = False) -> list[str]:
    c, wd, header, netlist = qosc_tb.design_setup(name, "inj_tb")
    tag = f"turnon_c{code}" + ("_bufon" if buffer_on else "")
    spice.run(turnon_deck(c, header, netlist, code, f"{tag}.txt", buffer_on), wd, name=tag)
    w = measure.read_wrdata(wd / f"{tag}.txt", ["id", "vo", "ibi", "ibq", "idc", "vcml"])
    t = w["time"]
    out = [f"# corner {name} turn-on ({spice.netlist_source(netlist)}): inj_en rises at "
           f"{T_ON * 1e9:.1f} ns, code {code}, the pair's clock through its ppf_buf"
           f"{' (held on: the design before)' if buffer_on else ''}"]
    # the buffers' supply currents: off over the cycles before T_ON (from 0.3 ns), on over
    # the final window
    off = (t >= 0.3e-9) & (t <= T_ON)
    on = t >= t[-1] - N_FINAL / F
    if off.sum() < 20 or on.sum() < 20:
        raise measure.MeasureError("too few samples for the buffers' currents")
    for n in ("ibi", "ibq"):
        out.append(f"{n}_off_{name}_ma = {float(np.mean(w[n][off])) * 1e3:.4f}")
        out.append(f"{n}_on_{name}_ma = {float(np.mean(w[n][on])) * 1e3:.4f}")
    # the shared CML bias line (the chains' tails hang on it too): its largest move after T_ON
    # from its level before
    v0 = float(np.mean(w["vcml"][off]))
    out.append(f"ib_cml_move_{name}_mv = {float(np.max(np.abs(w['vcml'][t > T_ON] - v0))) * 1e3:.2f}")
    for tol in TOLS:
        pct = int(round(tol * 100))
        out += [f"turnon_buf_tail_{name}_{pct}pct_ns = "
                f"{settle_time(t, w['ibi'], F, T_ON, tol=tol, harmonic=0) * 1e9:.3f}",
                f"turnon_buf_out_{name}_{pct}pct_ns = {settle_time(t, w['vo'], F, T_ON, tol=tol) * 1e9:.3f}",
                f"turnon_dac_{name}_{pct}pct_ns = "
                f"{settle_time(t, w['idc'], F, T_ON, tol=tol, harmonic=0) * 1e9:.3f}",
                f"turnon_inj_{name}_{pct}pct_ns = {settle_time(t, w['id'], F, T_ON, tol=tol) * 1e9:.3f}"]
    return out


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
    ap.add_argument("--turnon", action="store_true",
                    help="only the base mode's turn-on after inj_en rises (through the buffer)")
    ap.add_argument("--buffer-on", action="store_true",
                    help="with --turnon: the buffer held on through band search (the design before)")
    ap.add_argument("-j", type=int, default=2, help="corners at once (one ngspice each)")
    args = ap.parse_args(argv)
    job = ((lambda n: run_turnon(n, buffer_on=args.buffer_on)) if args.turnon
           else lambda n: run_corner(n, args.drive, not args.no_load))
    with ThreadPoolExecutor(max(1, args.j)) as pool:
        for lines in pool.map(job, args.corner):
            print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
