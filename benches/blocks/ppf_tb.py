"""Block bench of the quadrature split (ref_ppf) with its buffers (ppf_buf) and the two
injection pairs they drive (schematic, ngspice on the IHP SG13G2 kit).

The deck holds the injection path as analog/iresclk_top.spice has it, loaded as in the IP:
bias_cgm; the incoming clock (differential 7.0 GHz trapezoid, 250 mV peak a side about
0.8 V, 50 ohm a side, 25 ps 20-80 % edges) on ref_p/ref_n, which also carry the reference
chain's input cml_buf (its next stage in the IP); ref_ppf; one ppf_buf a phase; the I pair
(inj_pair with inj_dac) on the I phase and the Q pair (inj_pair with its own inj_dac) on the
Q phase, both at the injection code in use (32); the pairs' drains held at vdd by voltage
sources (the tanks' common mode, an AC ground) whose currents are read.

At each corner (tt, slow, fast):
  mode     transient, 4 ns, both pairs injecting (qinj = 1), one run a mismatch sample (the
           kit's mos/res/cap *_mismatch sections, `.option seed=N`, seeds SEEDS): from the
           first harmonics at 7.0 GHz over the last 14 cycles,
             quadrature error at the pairs' gates: angle(Q) - angle(I) - 90 degrees, Q being
             the Q pair's differential gate voltage (the split puts Q 90 degrees ahead of I);
             amplitude error at the pairs' gates: |Q| / |I| - 1, in percent;
           and the same two of the pairs' injected currents (a diagnostic).  The worst
           (largest magnitude, with its sign) over the samples is the corner's figure.
  drive    transient, no mismatch: the I pair's injected first harmonic in the base mode (Q
           pair gated) and, for comparison, with the I pair on ref_p/ref_n directly and the
           Q pair a dummy (the design before the split).
  zin      AC at 7.0 GHz, no mismatch: the differential impedance that ref_p/ref_n present
           (the source's own 50 ohm left out), base mode, quadrature-injection mode, and the
           design before the split; printed as R + jX and as a parallel R and C.
Figures print as `name = number`; a failed run or measurement prints no figure and the bench
exits non-zero.

Usage: python3 benches/blocks/ppf_tb.py [--corner tt slow fast] [--samples 10] [-j 2]
"""
from __future__ import annotations

import argparse
import cmath
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
import inj_tb  # noqa: E402
import measure  # noqa: E402
import qosc_tb  # noqa: E402
import spice  # noqa: E402

# the injection bench's frequency, run length and fit window (4 ns, the last 14 cycles)
F, T_RUN, N_FIT = inj_tb.F, inj_tb.T_RUN, inj_tb.N_FIT
INJ_CODE = qosc_tb.RESET_INJ_CODE
SEEDS = tuple(range(1, 11))
BLOCKS = ("bias_cgm", "cml_buf", "inj_pair", "inj_dac", "ref_ppf", "ppf_buf")
RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/ppf_tb")


class BenchError(RuntimeError):
    """A run failed or a figure could not be measured."""


# ---------------------------------------------------------------------------------------------
# measurement (tests/test_ppf_measure.py)

def first_harmonic(t, x, f: float, n_cycles: int) -> complex:
    """Complex peak amplitude of the component of x at f over the last n_cycles periods
    (inj_tb.first_harmonic), after checking that the record is whole: equal 1-D time and
    signal, finite values, a positive frequency and cycle count."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 2:
        raise measure.MeasureError("time and signal must be equal 1-D records")
    if not (f > 0 and n_cycles >= 1):
        raise measure.MeasureError("frequency and cycles must be positive")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(t))):
        raise measure.MeasureError("the record holds a value that is not finite")
    return inj_tb.first_harmonic(t, x, f, n_cycles)


def quadrature_error_deg(i: complex, q: complex) -> float:
    """angle(q) - angle(i) - 90 degrees, wrapped into (-180, 180]: positive when Q leads I by
    more than 90 degrees."""
    if abs(i) == 0 or abs(q) == 0:
        raise measure.MeasureError("a phase with no amplitude has no angle")
    d = math.degrees(cmath.phase(q / i)) - 90.0
    d = (d + 180.0) % 360.0 - 180.0
    return 180.0 if d == -180.0 else d


def amplitude_error_pct(i: complex, q: complex) -> float:
    """|q| / |i| - 1, in percent."""
    if abs(i) == 0:
        raise measure.MeasureError("the I phase has no amplitude")
    return (abs(q) / abs(i) - 1.0) * 100.0


def worst_signed(values) -> float:
    """The value of largest magnitude, with its sign (the first of equal magnitudes)."""
    vals = [float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        raise measure.MeasureError("no figures, or one that is not finite")
    return max(vals, key=abs)


def impedance(v_p: complex, v_n: complex, i_p: complex, i_n: complex) -> complex:
    """Differential impedance of a port from AC node voltages and the currents into its two
    terminals: (v_p - v_n) / ((i_p - i_n) / 2)."""
    i_d = (i_p - i_n) / 2
    if abs(i_d) == 0:
        raise measure.MeasureError("no differential current into the port")
    return (v_p - v_n) / i_d


def parallel_rc(z: complex, f: float) -> tuple[float, float]:
    """The parallel resistance (ohm) and capacitance (F) that give impedance z at f."""
    if z == 0:
        raise measure.MeasureError("a zero impedance has no parallel form")
    y = 1 / z
    r = math.inf if y.real == 0 else 1 / y.real
    return r, y.imag / (2 * math.pi * f)


# ---------------------------------------------------------------------------------------------
# decks

def header_text(c: dict, seed: int | None) -> str:
    """The corner's model lines; with a seed, the kit's mismatch sections of the MOS, the
    resistors and the capacitors, and `.option seed`."""
    h = spice.header(c)
    if seed is not None:
        p = c["process"]
        h = h.replace(f"cornerMOSlv.lib mos_{p}\n", f"cornerMOSlv.lib mos_{p}_mismatch\n")
        h = h.replace(f"cornerRES.lib res_{c['res']}\n", f"cornerRES.lib res_{c['res']}_mismatch\n")
        h = h.replace(f"cornerCAP.lib cap_{c['cap']}\n", f"cornerCAP.lib cap_{c['cap']}_mismatch\n")
        if "_mismatch" not in h:
            raise BenchError("the header has no section to turn into its mismatch section")
        h = f".option seed={int(seed)}\n" + h
    return h


def path_lines(ports: dict, mode: str) -> list[str]:
    """The injection path. mode: "qinj" (both pairs on), "base" (the Q pair gated), "before"
    (the I pair on ref_p/ref_n directly, the Q pair a dummy with its tail open)."""
    qosc_tb.require(ports, BLOCKS)
    lines = [qosc_tb.bias_line(ports), "Vinjen inj_en 0 {vdd}",
             f"Vqen qen 0 {{{1 if mode == 'qinj' else 0}*vdd}}",
             *qosc_tb.code_lines("g", qosc_tb.bits(INJ_CODE, 6)),
             "* the reference chain's input buffer: the IP's other load on ref_p/ref_n",
             "Xrb ref_p ref_n rb_p rb_n ib_cml vdd 0 cml_buf",
             "Vdip dip 0 {vdd}", "Vdin din 0 {vdd}", "Vdqp dqp 0 {vdd}", "Vdqn dqn 0 {vdd}",
             "Xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd 0 inj_dac"]
    if mode == "before":
        lines += ["Xinj ref_p ref_n dip din inj_tail inj_en vdd 0 inj_pair",
                  "Xinjq 0 0 dqn dqp injq_tail inj_en vdd 0 inj_pair"]
    else:
        q = 1 if mode == "qinj" else 0
        # the buffers' tail switches as the top's: the I buffer's on inj_en, the Q buffer's on qen
        lines += [f"Vqinj qinj 0 {{{q}*vdd}}", f"Vqinjb qinjb 0 {{{1 - q}*vdd}}",
                  "Xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n 0 ref_ppf",
                  "Xpbi ppi_p ppi_n ref_p ref_n inji_p inji_n qinjb qinj inj_en ib_cml vdd 0 ppf_buf",
                  "Xpbq ppq_p ppq_n 0 0 injq_p injq_n qinjb vdd qen ib_cml vdd 0 ppf_buf",
                  "Xinj inji_p inji_n dip din inj_tail inj_en vdd 0 inj_pair",
                  "* the Q pair's out_p on the Q tank's n side (analog/iresclk_top.spice)",
                  "Xinjq injq_p injq_n dqn dqp injq_tail qen vdd 0 inj_pair",
                  "Xidacq g0 g1 g2 g3 g4 g5 qen ib_inj injq_tail vdd 0 inj_dac"]
    return lines


SAVES = ["v(xinj.g_p)", "v(xinj.g_n)", "v(xinjq.g_p)", "v(xinjq.g_n)", "i(vdip)", "i(vdin)",
         "i(vdqp)", "i(vdqn)"]


def tran_deck(c: dict, header: str, netlist: Path, mode: str, wave: str) -> str:
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    step = 1 / F / 100
    lines = [f"* ppf_tb {mode}: corner {c['name']}", header, f".include {netlist}",
             "Vdd vdd 0 {vdd}",
             qosc_tb.clock_sources(per=f"{1 / F:.6e}", swing="0.25"),
             *path_lines(ports, mode),
             ".options method=trap",
             f".tran {step:.4e} {T_RUN:.4e} 0 {step:.4e}",
             ".control", "save " + " ".join(SAVES), "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"wrdata {wave} " + " ".join(SAVES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(c: dict, header: str, netlist: Path, mode: str) -> str:
    """AC at F: the source's two sides at 0.8 V DC with 0.5 V of AC in anti-phase behind their
    50 ohm; the port's voltages and the currents through the 50 ohm give its impedance."""
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    lines = [f"* ppf_tb zin {mode}: corner {c['name']}", header, f".include {netlist}",
             "Vdd vdd 0 {vdd}",
             "Vref_p src_p 0 dc 0.8 ac 0.5", "Rsrc_p src_p ref_p 50",
             "Vref_n src_n 0 dc 0.8 ac 0.5 180", "Rsrc_n src_n ref_n 50",
             *path_lines(ports, mode),
             ".control", f"ac lin 1 {F:.4e} {F:.4e}",
             "let ip = (v(src_p) - v(ref_p))/50", "let in = (v(src_n) - v(ref_n))/50",
             "print real(v(ref_p)) imag(v(ref_p)) real(v(ref_n)) imag(v(ref_n))",
             "print real(ip) imag(ip) real(in) imag(in)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(out: str, name: str) -> float:
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", out, re.M)
    if not m:
        raise BenchError(f"ngspice printed no {name}")
    return float(m[-1])


def ac_values(out: str) -> dict:
    """The printed AC values: ngspice prints `name = value` for a one-point print."""
    names = ["real(v(ref_p))", "imag(v(ref_p))", "real(v(ref_n))", "imag(v(ref_n))",
             "real(ip)", "imag(ip)", "real(in)", "imag(in)"]
    return {n: printed(out, n) for n in names}


# ---------------------------------------------------------------------------------------------
# runs

def run_tran(c: dict, netlist: Path, mode: str, seed: int | None, folder: Path) -> dict:
    tag = f"{mode}_s{seed}" if seed is not None else mode
    wd = folder / tag
    wave = "w.txt"
    (wd / wave).unlink(missing_ok=True)
    spice.run(tran_deck(c, header_text(c, seed), netlist, mode, wave), wd, name=tag)
    w = measure.read_wrdata(wd / wave, SAVES)
    t = w["time"]
    h = lambda x: first_harmonic(t, x, F, N_FIT)  # noqa: E731
    gi = h(w["v(xinj.g_p)"] - w["v(xinj.g_n)"])
    gq = h(w["v(xinjq.g_p)"] - w["v(xinjq.g_n)"])
    # currents drawn from out_p less out_n of each pair (the Q pair's out_p on dqn)
    ii = h(-w["i(vdip)"] + w["i(vdin)"])
    iq = h(-w["i(vdqn)"] + w["i(vdqp)"])
    return {"gi": gi, "gq": gq, "ii": ii, "iq": iq}


def run_ac(c: dict, netlist: Path, mode: str, folder: Path) -> complex:
    wd = folder / f"zin_{mode}"
    out = spice.run(ac_deck(c, header_text(c, None), netlist, mode), wd, name=f"zin_{mode}")
    v = ac_values(out)
    return impedance(complex(v["real(v(ref_p))"], v["imag(v(ref_p))"]),
                     complex(v["real(v(ref_n))"], v["imag(v(ref_n))"]),
                     complex(v["real(ip)"], v["imag(ip)"]), complex(v["real(in)"], v["imag(in)"]))


def run_corner(name: str, samples: int, jobs: int) -> list[str]:
    c = dict(spice.CORNERS[name], name=name)
    folder = RUN_DIR / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.netlist_path(folder)
    seeds = SEEDS[:samples]
    with ThreadPoolExecutor(jobs) as pool:
        fut_s = [pool.submit(run_tran, c, netlist, "qinj", s, folder) for s in seeds]
        fut_d = {m: pool.submit(run_tran, c, netlist, m, None, folder) for m in ("base", "before", "qinj")}
        fut_z = {m: pool.submit(run_ac, c, netlist, m, folder) for m in ("base", "qinj", "before")}
        res_s = [f.result() for f in fut_s]
        res_d = {m: f.result() for m, f in fut_d.items()}
        res_z = {m: f.result() for m, f in fut_z.items()}
    out = [f"# corner {name} ({spice.netlist_source(netlist)}; vdd {c['vdd']} V, {c['temp']} C); "
           f"mismatch seeds {seeds[0]}..{seeds[-1]}"]
    qe = [quadrature_error_deg(r["gi"], r["gq"]) for r in res_s]
    ae = [amplitude_error_pct(r["gi"], r["gq"]) for r in res_s]
    qi = [quadrature_error_deg(r["ii"], r["iq"]) for r in res_s]
    ai = [amplitude_error_pct(r["ii"], r["iq"]) for r in res_s]
    out.append("# samples, gates: quadrature error " + " ".join(f"{x:+.3f}" for x in qe)
               + " deg; amplitude error " + " ".join(f"{x:+.2f}" for x in ae) + " %")
    out.append("# samples, injected currents: quadrature error " + " ".join(f"{x:+.3f}" for x in qi)
               + " deg; amplitude error " + " ".join(f"{x:+.2f}" for x in ai) + " %")
    nom = res_d["qinj"]
    out += [f"ppf_quad_err_nominal_{name}_deg = {quadrature_error_deg(nom['gi'], nom['gq']):.4f}",
            f"ppf_amp_err_nominal_{name}_pct = {amplitude_error_pct(nom['gi'], nom['gq']):.3f}",
            f"ppf_quad_err_{name}_deg = {worst_signed(qe):.4f}",
            f"ppf_amp_err_{name}_pct = {worst_signed(ae):.3f}",
            f"inj_quad_err_{name}_deg = {worst_signed(qi):.4f}",
            f"inj_amp_err_{name}_pct = {worst_signed(ai):.3f}",
            f"gate_i_qinj_{name}_v = {abs(nom['gi']):.4f}",
            f"gate_q_qinj_{name}_v = {abs(nom['gq']):.4f}",
            f"inj_h1_i_qinj_{name}_ma = {abs(nom['ii']) * 1e3:.4f}",
            f"inj_h1_q_qinj_{name}_ma = {abs(nom['iq']) * 1e3:.4f}"]
    for m in ("base", "before"):
        r = res_d[m]
        out += [f"gate_i_{m}_{name}_v = {abs(r['gi']):.4f}",
                f"inj_h1_i_{m}_{name}_ma = {abs(r['ii']) * 1e3:.4f}"]
    for m in ("base", "qinj", "before"):
        z = res_z[m]
        r, cap = parallel_rc(z, F)
        out += [f"zin_{m}_{name}_re_ohm = {z.real:.2f}", f"zin_{m}_{name}_im_ohm = {z.imag:.2f}",
                f"zin_{m}_{name}_rpar_ohm = {r:.1f}", f"zin_{m}_{name}_cpar_ff = {cap * 1e15:.3f}"]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--samples", type=int, default=len(SEEDS))
    ap.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    if not 1 <= args.samples <= len(SEEDS):
        ap.error(f"--samples takes 1 to {len(SEEDS)}")
    if not 1 <= args.jobs <= 2:
        ap.error("-j takes 1 or 2 (ngspice processes at once)")
    for name in args.corner:
        print("\n".join(run_corner(name, args.samples, args.jobs)), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, measure.MeasureError, qosc_tb.DeckError,
            ValueError) as exc:
        print(f"ppf_tb: {exc}", file=sys.stderr)
        sys.exit(1)
