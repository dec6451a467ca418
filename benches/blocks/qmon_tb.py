"""Block bench of the quadrature monitor: gain and offset in DAC codes, before and after the swap.

The monitor's analog path as benches/monitor.py builds it (bias_cgm, two cml_buf on I and Q
tank stand-ins through R_SRC, qmon_mixer, qmon_avg, qmon_dac, sa_cmp on the summing node with
the monitor bench's comparator clock, kit-cell load on its output), but the DAC code and the
swap come from PWL sources (through the logic's output drive R_DRV) instead of the search:
plateaus of PLATEAU_CYCLES bench clock cycles at codes CODES[0] and CODES[1] with the swap low,
then the same with it high. The comparator keeps deciding (its kick-back and load are there);
the summing node's differential voltage is read just before its last decision of each
plateau, and the code where it would cross zero (the comparator's threshold, linear between
the two codes) is each state's threshold. One transient run for each quadrature error of
ERRORS_DEG (-6 and +6 degrees), at the corner given.
Transient deck 2 (--dac): qmon_dac alone into its summing node held at the common mode
by two 1 V sources through rppd resistors (the mixer side's resistance), stepped over all 64
codes by operating points: the DAC's LSB and INL at DC.

Figures (name = number; schematic, at the corner given):
  qmon_thr_s{0,1}_e{m6,p6}      thresholds (DAC codes) in swap state 0/1 at e = -6/+6
  qmon_gain_s0_codes_per_deg    d(threshold)/de with the swap low (positive)
  qmon_gain_s1_codes_per_deg    the same with the swap high (negative: the product changes sign)
  qmon_offset_s0_codes, _s1     the threshold at e = 0 less 32 (mean of the two errors)
  qmon_offset_s0_deg, _s1       the same in degrees of that state's gain
  qmon_gain_codes_per_deg       after the swap: d(thr_s0 - thr_s1)/de / 2, the reading's
                                gain in codes a degree and search (benches/monitor.py K_DESIGN)
  qmon_offset_deg               after the swap: (thr_s0 - thr_s1) at e = 0 over twice the gain
  qmon_lsb_mv                   the DAC's step at the summing node (mV differential a code)
  qmon_settle_err_lsb           worst |first decision - last decision| of a plateau after a
                                code step (the summing node's settling in half a ... cycle)
  qmon_sum_cm_v                 the summing node's common mode
  qmon_buffer_qerr_deg          the buffers' outputs' quadrature error less e (ideal product),
                                mean of the two swap states
Usage: python3 benches/blocks/qmon_tb.py [--corner tt|slow|fast] [--workdir DIR] [--no-dac] [--steps N]
"""
from __future__ import annotations

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import spice  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

_spec = importlib.util.spec_from_file_location("monitor", BENCHES / "monitor.py")
monitor = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(monitor)

F0 = monitor.F0
T_CLK = monitor.T_CLK
ERRORS_DEG = (-6.0, 6.0)
R_DRV = 1000.0          # ohm: the code and swap PWL sources' drive, an estimate of a kit output
                        # cell's (the monitor bench drives them through the cells themselves)
CODES = (24, 40)
PLATEAU_CYCLES = 3


# ---------------------------------------------------------------- measurement functions
def threshold_code(code_a: float, v_a: float, code_b: float, v_b: float) -> float:
    """The code where a straight line through (code_a, v_a) and (code_b, v_b) crosses zero."""
    vals = (code_a, v_a, code_b, v_b)
    if not all(np.isfinite(x) for x in vals):
        raise MeasureError("codes and voltages must be finite")
    if code_a == code_b or v_a == v_b:
        raise MeasureError("two distinct codes with distinct voltages are needed")
    return float(code_a + v_a * (code_b - code_a) / (v_a - v_b))


def line_fit(x, y) -> tuple[float, float]:
    """Least-squares straight line y = slope x + offset; returns (slope, offset)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y differ in shape: {x.shape} against {y.shape}")
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two or more distinct x values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite values")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def dac_lsb_and_inl(dac_part) -> tuple[float, float]:
    """End-point LSB (signed, V a code) and worst integral non-linearity in LSB."""
    d = np.asarray(dac_part, dtype=float)
    if d.ndim != 1 or d.size < 3 or not np.all(np.isfinite(d)):
        raise MeasureError("the DAC's transfer needs three or more finite codes")
    lsb = (d[-1] - d[0]) / (d.size - 1)
    if lsb == 0:
        raise MeasureError("the DAC's transfer is flat")
    ideal = d[0] + lsb * np.arange(d.size)
    return float(lsb), float(np.max(np.abs(d - ideal)) / abs(lsb))


def worst_abs(values) -> float:
    """The largest magnitude among values (signed input, either order)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(v)))


def read_dac(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The DC sweep's file (code, V(sp), V(sn), I(vdd) a line): returns the differential part
    relative to code 32, the common mode and the supply current drawn (positive)."""
    if not path.is_file():
        raise MeasureError(f"{path}: no DAC sweep written")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise MeasureError(f"{path}: a line does not parse ({exc})") from exc
    if data.shape != (64, 4) or not np.array_equal(data[:, 0], np.arange(64)):
        raise MeasureError(f"{path}: expected codes 0..63 with four columns, got shape {data.shape}")
    diff = data[:, 1] - data[:, 2]
    return diff - diff[32], 0.5 * (data[:, 1] + data[:, 2]), -data[:, 3]


# ---------------------------------------------------------------- decks
def _bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} does not fit in 6 bits")
    return [(code >> k) & 1 for k in range(6)]


def plateaus() -> list[tuple[int, int]]:
    """(swap, code) of each plateau: both codes with the swap low, then with it high."""
    return [(0, CODES[0]), (0, CODES[1]), (1, CODES[0]), (1, CODES[1])]


def pwl(points) -> str:
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def tran_deck(c: dict, workdir: Path, e_deg: float, wavefile: str) -> tuple[str, list[str], float]:
    vdd = c["vdd"]
    netlist = spice.netlist_path(workdir)
    text = netlist.read_text()
    tp = PLATEAU_CYCLES * T_CLK
    pl = plateaus()
    t_stop = len(pl) * tp
    sw_pts, code_pts = [], [[] for _ in range(6)]
    for i, (s, code) in enumerate(pl):
        t0, b = i * tp, _bits(code)
        if i == 0:
            sw_pts.append((0.0, s * vdd))
            for k in range(6):
                code_pts[k].append((0.0, b[k] * vdd))
        else:
            ps, pb = pl[i - 1][0], _bits(pl[i - 1][1])
            sw_pts += [(t0, ps * vdd), (t0 + 20e-12, s * vdd)]
            for k in range(6):
                code_pts[k] += [(t0, pb[k] * vdd), (t0 + 20e-12, b[k] * vdd)]
    lines = [
        f"* qmon_tb at corner {c['name']}, e {e_deg:+g} deg (written by benches/blocks/qmon_tb.py)",
        f".include {spice.header_path(workdir)}",
        f".include {spice.STDCELL_SPICE}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        monitor.bias_line(text),
    ] + monitor.tank_sources(vdd, e_deg) + [
        "xbi ip in mip min ibm vdd 0 cml_buf" + spice.monitor_buffer_params(),
        "xbq qp qn mqp mqn ibm vdd 0 cml_buf" + spice.monitor_buffer_params(),
        "xmix mip min mqp mqn sw mxp mxn vdd 0 qmon_mixer",
        "xavg mxp mxn sp sn 0 qmon_avg",
        "xdac m0 m1 m2 m3 m4 m5 sp sn vdd 0 qmon_dac",
        "xcmp qclk sp sn hi lo vdd 0 sa_cmp",
        "xhld hib hi vdd 0 sg13g2_inv_1",
        "xqck qclk cclk vdd vdd 0 sg13g2_and2_1",
        f"Vcclk cclks 0 PULSE(0 {vdd} {T_CLK - monitor.T_CMP:.6e} {monitor.CLK_EDGE} "
        f"{monitor.CLK_EDGE} {monitor.T_CMP - 2 * monitor.CLK_EDGE:.6e} {T_CLK:.6e})",
        "Rcclk cclks cclk 50",
        f"Vsw sws 0 {pwl(sw_pts)}",
        f"Rsw sws sw {R_DRV}",
    ]
    for k in range(6):
        lines += [f"Vb{k} bs{k} 0 {pwl(code_pts[k])}", f"Rb{k} bs{k} m{k} {R_DRV}"]
    step = 1.0 / (F0 * monitor.STEPS_PER_CYCLE)
    saves = ["v(sp)", "v(sn)", "v(mip)", "v(min)", "v(mqp)", "v(mqn)"]
    lines += spice.tran_control(step, t_stop, saves, wavefile)
    return "\n".join(lines) + "\n", saves, t_stop


def dac_deck(c: dict, workdir: Path, outfile: str) -> str:
    """qmon_dac over its 64 codes, its outputs held through 16 kohm (rppd) at 0.52 x vdd."""
    vdd = c["vdd"]
    netlist = spice.netlist_path(workdir)
    lines = [
        f"* qmon_dac sweep at corner {c['name']} (written by benches/blocks/qmon_tb.py)",
        f".include {spice.header_path(workdir)}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vcm cm 0 {0.52*vdd}",
        "XRmp sp cm 0 rppd w=0.5u l=30.5u b=0",
        "XRmn sn cm 0 rppd w=0.5u l=30.5u b=0",
    ]
    for k in range(6):
        lines.append(f"Vb{k} b{k} 0 0")
    lines += [
        "Xdac b0 b1 b2 b3 b4 b5 sp sn vdd 0 qmon_dac",
        ".control",
        "let code = 0",
        "while code < 64",
    ]
    for k in range(6):
        lines += [
            f"  let bit = floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)})",
            f"  alter vb{k} dc = $&bit * {vdd}",
        ]
    lines += [
        "  op",
        f"  echo \"$&code $&v(sp) $&v(sn) $&i(vdd)\" >> {outfile}",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the bench
def one_error(c: dict, workdir: Path, e_deg: float) -> dict:
    wave = "qmon_tran.txt"
    (workdir / wave).unlink(missing_ok=True)
    deck, saves, t_stop = tran_deck(c, workdir, e_deg, wave)
    spice.run(deck, workdir, name=f"qmon_tran_e{e_deg:+g}")
    w = read_wrdata(workdir / wave, saves)
    t = w["time"]
    d = w["v(sp)"] - w["v(sn)"]
    tp = PLATEAU_CYCLES * T_CLK
    t_dec = T_CLK - monitor.T_CMP            # the comparator's rising edge within a cycle
    first, last = [], []
    for i in range(len(plateaus())):
        first.append(float(np.interp(i * tp + t_dec - 5e-12, t, d)))
        last.append(float(np.interp(i * tp + (PLATEAU_CYCLES - 1) * T_CLK + t_dec - 5e-12, t, d)))
    thr = {s: threshold_code(CODES[0], last[2 * s], CODES[1], last[2 * s + 1]) for s in (0, 1)}
    lsb = [(last[2 * s] - last[2 * s + 1]) / (CODES[1] - CODES[0]) for s in (0, 1)]
    settle = [(first[i] - last[i]) / abs(lsb[i // 2]) for i in (1, 3)]   # after a code step
    m = t > (len(plateaus()) - 0.5) * tp
    cm = float(np.mean(0.5 * (w["v(sp)"][m] + w["v(sn)"][m])))
    bufq = []
    for s in (0, 1):
        t1 = (2 * s + 2) * tp
        t0 = t1 - 14 / F0
        bufq.append(monitor.product_phase_error_deg(t, w["v(mip)"] - w["v(min)"],
                                                    w["v(mqp)"] - w["v(mqn)"], t0, t1) - e_deg)
    return dict(thr=thr, lsb=lsb, settle=settle, cm=cm, bufq=float(np.mean(bufq)))


def run(c: dict, workdir: Path, dac: bool = True) -> dict[str, float]:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    res = {e: one_error(c, workdir, e) for e in ERRORS_DEG}
    fig: dict[str, float] = {}
    for e, r in res.items():
        tag = f"e{'m' if e < 0 else 'p'}{abs(int(e))}"
        for s in (0, 1):
            fig[f"qmon_thr_s{s}_{tag}"] = r["thr"][s]
    es = np.array(ERRORS_DEG)
    for s in (0, 1):
        g, o = line_fit(es, [res[e]["thr"][s] for e in ERRORS_DEG])
        fig[f"qmon_gain_s{s}_codes_per_deg"] = g
        fig[f"qmon_offset_s{s}_codes"] = o - 32
        fig[f"qmon_offset_s{s}_deg"] = (o - 32) / abs(g)
    gd, od = line_fit(es, [res[e]["thr"][0] - res[e]["thr"][1] for e in ERRORS_DEG])
    fig["qmon_gain_codes_per_deg"] = gd / 2
    fig["qmon_offset_deg"] = od / gd
    fig["qmon_lsb_mv"] = float(np.mean([abs(x) for r in res.values() for x in r["lsb"]])) * 1e3
    fig["qmon_settle_err_lsb"] = worst_abs([x for r in res.values() for x in r["settle"]])
    fig["qmon_sum_cm_v"] = float(np.mean([r["cm"] for r in res.values()]))
    fig["qmon_buffer_qerr_deg"] = worst_abs([r["bufq"] for r in res.values()])
    if dac:
        out = workdir / "qmon_dac_sweep.txt"
        out.unlink(missing_ok=True)
        spice.run(dac_deck(c, workdir, out.name), workdir, name="qmon_dac")
        dpart, cmv, idd = read_dac(out)
        lsb, inl = dac_lsb_and_inl(dpart)
        fig["qmon_dac_lsb_mv"] = abs(lsb) * 1e3
        fig["qmon_dac_inl_lsb"] = inl
        fig["qmon_dac_cm_v"] = float(cmv[32])
        fig["qmon_dac_cm_move_mv"] = float(np.ptp(cmv)) * 1e3
        fig["qmon_dac_idd_code32_ua"] = float(idd[32]) * 1e6
        fig["qmon_dac_idd_max_ua"] = float(np.max(idd)) * 1e6
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(spice.CORNERS))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--no-dac", action="store_true", help="leave out the DAC's DC sweep")
    ap.add_argument("--steps", type=int, default=monitor.STEPS_PER_CYCLE,
                    help="time steps a 7 GHz cycle (the monitor bench's by default)")
    args = ap.parse_args(argv)
    monitor.STEPS_PER_CYCLE = args.steps
    if args.corner:
        os.environ["IRESCLK_CORNER"] = args.corner
    c = spice.corner()
    wd = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/work/qmon/{c['name']}")
    try:
        fig = run(c, wd, dac=not args.no_dac)
    except (ValueError, spice.SimulationError, MeasureError) as exc:
        print(f"qmon_tb: {exc}", file=sys.stderr)
        return 1
    print(f"* corner {c['name']}: figures from the {spice.netlist_source(spice.netlist_path(wd))}, "
          f"benches/blocks/qmon_tb.py")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
