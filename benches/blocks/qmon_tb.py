"""Block bench of the quadrature monitor's leaves: qmon_mixer, qmon_avg and qmon_dac.

Transient deck (one ngspice run a corner): for each quadrature error e of ERRORS_DEG one copy
of the monitor's analog path:
  I and Q tank stand-ins: 7.0 GHz sinusoids, 0.45 V peak single-ended around vdd, each side
  from its own source through 50 ohm; Q lags I by 90 + e degrees.
  -> two cml_buf (the monitor's buffers; a stand-in NMOS pair with rppd loads in this file
     until analog/cml_buf.spice exists), tails mirrored from a bias stand-in
  -> qmon_mixer (swap = 0 for the first half of the run, 1 for the second, a 50 ps edge
     through 100 ohm) -> qmon_avg -> summing node s_p/s_n <- qmon_dac
  -> sa_cmp clocked at 109.375 MHz (real edges, 50 ohm) as the summing node's load, or a
     transistor replica of a comparator's input pair until analog/sa_cmp.spice exists.
The bias stand-in for bias_cgm: a diode-connected unit nunit (w=2u l=0.26u) fed with 50 uA
(an ideal source only feeds the reference, as the project's bias convention allows).
All copies hold the DAC at code 32 (zero), except one extra copy at e = 0 whose code is
CHECK_CODES[0] during swap 0 and CHECK_CODES[1] during swap 1: it checks that the DAC's
effect adds to the mixer's (superposition through the summing resistors).

DC deck: qmon_dac against the same summing node, with qmon_avg, qmon_mixer and the buffers
behind it (the buffers' inputs at the tanks' DC level, so the mixer's four switches sit on at
the buffers' balanced output level), swept over all 64 codes:
the DAC's part of the comparator's differential input at each code.

Figures (printed as `name = number`; from the schematic, at the corner given):
  qmon_gain_s0_mv_per_deg, qmon_gain_s1_mv_per_deg  slope of V(s_p)-V(s_n) against e, swap 0/1
  qmon_offset_s0_mv, qmon_offset_s1_mv              V(s_p)-V(s_n) at e = 0, swap 0/1
  qmon_diff_s{0,1}_e{e}_mv                          the averaged differential input, each e
  qmon_code_s{0,1}_e{e}                             the (fractional) DAC code that balances it
  qmon_read_e{e}_deg, qmon_read_err_max_deg         reading after the swap (see below)
  qmon_dac_lsb_mv, qmon_dac_lsb_deg, qmon_dac_inl_lsb, qmon_dac_range_deg
  qmon_superpos_err_lsb                             check copy against superposition
  qmon_settle_swap_ns                               swap edge to within SETTLE_TOL_LSB of the final value
                                                    (one-clock running mean), worst over e
  qmon_kick_pp_mv                                   peak-to-peak differential ripple at the summing
                                                    node in the last window (the comparator's kickback)
  qmon_p_mixer_uw, qmon_p_dac_uw                    supply power a copy (mixer incl. its inverter; DAC)
Reading: e_read = (code_s0 - code_s1) / 2 x deg_per_code, deg_per_code from the tt corner's
gains (DEG_PER_CODE_TT, the constant the logic would use); the signal changes sign with swap
while an offset does not, so half the difference removes the offset.

Usage: python3 benches/blocks/qmon_tb.py [--corner tt|slow|fast]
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
from measure import MeasureError, read_wrdata  # noqa: E402

RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/qmon")
F0 = 7.0e9
STEPS_PER_CYCLE = 50
ERRORS_DEG = (-6.0, -3.0, 0.0, 3.0, 6.0)
TANK_AMP = 0.45               # V peak single-ended, around vdd
R_SRC = 50.0                  # ohm, each tank side
F_CLK = 109.375e6             # the logic's clock, 7 GHz / 64
T_SWAP = 5 / F_CLK           # 45.7 ns: swap 0 -> 1 (a whole number of clock and 7 GHz cycles)
T_STOP = 2 * T_SWAP
WINDOW = 1 / F_CLK            # averaging window: 1 clock period = 64 cycles of 7 GHz
CHECK_CODES = (44, 20)
SETTLE_TOL_LSB = 0.5
SETTLE_SMOOTH = 1 / F_CLK     # settling is judged on a one-clock running mean (the comparator
                              # kicks the summing node once a clock period)
DEG_PER_CODE_TT = 1.452       # degrees a code after the swap, from this bench at tt (schematic);
                              # None: use the corner's own gain
BLOCKS = ("qmon_mixer", "qmon_avg", "qmon_dac")

STANDIN_CML = """\
* stand-in CML buffer (bench only): AC-coupled NMOS pair, kit rppd loads, 8-unit tail
.subckt qmon_tb_cml in_p in_n out_p out_n ibias vdd vss
XCc_p in_p g_p cap_cmim w=6u l=6u
XCc_n in_n g_n cap_cmim w=6u l=6u
XRg_p g_p vb vss rhigh w=0.5u l=6u b=0
XRg_n g_n vb vss rhigh w=0.5u l=6u b=0
XR1 vdd vb vss rhigh w=0.5u l=3u b=0
XR2 vb vss vss rhigh w=0.5u l=12u b=0
XCb vb vss cap_cmim w=8u l=8u
XM1 out_n g_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2 out_p g_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRL_p vdd out_p vss rppd w=1u l=3.6u b=0
XRL_n vdd out_n vss rppd w=1u l=3.6u b=0
XMt tail ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_op out_p vss 5f
Cw_on out_n vss 5f
.ends qmon_tb_cml
"""

STANDIN_CMP = """\
* stand-in comparator load (bench only): an NMOS input pair's gates, w=4u l=0.2u ng=4
.subckt qmon_tb_cmp clk in_p in_n out_p out_n vdd vss
XM1 dp in_p tl vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XM2 dn in_n tl vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XM9 tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XRp vdd dp vss rppd w=1u l=20u b=0
XRn vdd dn vss rppd w=1u l=20u b=0
.ends qmon_tb_cmp
"""


# ---------------------------------------------------------------- measurement functions
def _series(t, y) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError(f"time and values differ in shape: {t.shape} against {y.shape}")
    if t.size < 3:
        raise MeasureError("fewer than three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, y


def window_mean(t, y, t0: float, t1: float) -> float:
    """Time-weighted (trapezoidal) mean of y over [t0, t1], interpolating at both ends.

    Raises MeasureError if the window is empty, reversed or not inside the waveform.
    """
    t, y = _series(t, y)
    if not t1 > t0:
        raise MeasureError(f"window [{t0}, {t1}] is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] is outside the waveform [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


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


def balance_code(v_signal: float, dac_part) -> float:
    """The fractional code c at which the DAC's part cancels the signal: v_signal + D(c) = 0.

    dac_part[k] is the DAC's contribution to the comparator's differential input at code k
    (strictly monotonic). Linear interpolation between codes; outside the DAC's range raises.
    """
    d = np.asarray(dac_part, dtype=float)
    if d.ndim != 1 or d.size < 2 or not np.all(np.isfinite(d)):
        raise MeasureError("the DAC's transfer needs two or more finite codes")
    if not np.isfinite(v_signal):
        raise MeasureError("the signal is not finite")
    step = np.diff(d)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("the DAC's transfer is not monotonic")
    target = -float(v_signal)
    codes = np.arange(d.size, dtype=float)
    if step[0] < 0:
        d, codes = d[::-1], codes[::-1]
    if target < d[0] or target > d[-1]:
        raise MeasureError(f"{v_signal:.4g} V is outside the DAC's range [{-d[-1]:.4g}, {-d[0]:.4g}]")
    return float(np.interp(target, d, codes))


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


def reading_deg(code_s0: float, code_s1: float, deg_per_code: float) -> float:
    """The monitor's reading after the swap: half the code difference, in degrees."""
    if not (np.isfinite(code_s0) and np.isfinite(code_s1) and np.isfinite(deg_per_code)):
        raise MeasureError("codes and scale must be finite")
    if deg_per_code == 0:
        raise MeasureError("zero degrees a code")
    return 0.5 * (code_s0 - code_s1) * deg_per_code


def settling_time(t, y, t_step: float, final: float, tol: float) -> float:
    """Time from t_step until y last leaves final +- tol (0 if it never leaves after t_step).

    Raises if tol is not positive, t_step is outside the waveform, or y is still outside
    the band at the last sample (not settled).
    """
    t, y = _series(t, y)
    if not tol > 0:
        raise MeasureError("tolerance must be positive")
    if t_step < t[0] or t_step >= t[-1]:
        raise MeasureError(f"step time {t_step} is outside the waveform")
    after = t >= t_step
    ta, ya = t[after], y[after]
    out = np.abs(ya - final) > tol
    if out[-1]:
        raise MeasureError("the waveform has not settled by its end")
    if not np.any(out):
        return 0.0
    i = np.nonzero(out)[0][-1]          # last sample outside; the crossing lies after it
    y0, y1 = ya[i] - final, ya[i + 1] - final
    edge = tol if y0 > 0 else -tol
    frac = (y0 - edge) / (y0 - y1) if y0 != y1 else 0.0
    return float(ta[i] + frac * (ta[i + 1] - ta[i]) - t_step)


def running_mean(t, y, span: float) -> tuple[np.ndarray, np.ndarray]:
    """Mean of y over the span before each sample, for samples at least one span in.

    Returns (times, means); raises if span is not positive or longer than the waveform.
    """
    t, y = _series(t, y)
    if not span > 0 or span >= t[-1] - t[0]:
        raise MeasureError(f"span {span} is not inside the waveform")
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    keep = t >= t[0] + span
    tk = t[keep]
    start = np.interp(tk - span, t, cum)
    return tk, (cum[keep] - start) / span


def worst_abs(values) -> float:
    """The largest magnitude among values (signed input, either order)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(v)))


# ---------------------------------------------------------------- decks
def _bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} does not fit in 6 bits")
    return [(code >> k) & 1 for k in range(6)]


def _have(name: str) -> bool:
    return (ROOT / "analog" / f"{name}.spice").is_file()


def cells(workdir: Path) -> tuple[Path, str, str]:
    """The netlist this bench simulates, and the buffer and comparator subcircuit names."""
    buf = "cml_buf" if _have("cml_buf") else "qmon_tb_cml"
    cmp_ = "sa_cmp" if _have("sa_cmp") else "qmon_tb_cmp"
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        text = Path(env).read_text()
    else:
        names = list(BLOCKS) + [n for n in (buf, cmp_) if not n.startswith("qmon_tb")]
        text = "".join((ROOT / "analog" / f"{n}.spice").read_text() + "\n" for n in names)
    if buf == "qmon_tb_cml":
        text += STANDIN_CML
    if cmp_ == "qmon_tb_cmp":
        text += STANDIN_CMP
    path = Path(workdir) / "qmon_cells.spice"
    path.write_text(text)
    return path, buf, cmp_


def _common(c: dict, workdir: Path, netlist: Path) -> list[str]:
    return [
        f"* qmon_tb at corner {c['name']}",
        f".include {spice.header_path(workdir)}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vbias vbsup 0 {vdd}",
        "Iref vbsup nb 50u",
        "XMref nb nb 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    ]


def tran_deck(c: dict, workdir: Path, wavefile: str, check: bool | None = None) -> tuple[str, list[str]]:
    netlist, buf, cmp_ = cells(workdir)
    vdd = c["vdd"]
    lines = _common(c, workdir, netlist)
    lines += [
        "Vmix vddm 0 {vdd}",
        "Vdac vddd 0 {vdd}",
        # swap: low, then a 50 ps edge at T_SWAP, through 100 ohm
        f"Vsw swsrc 0 PWL(0 0 {T_SWAP:.6e} 0 {T_SWAP + 50e-12:.6e} {vdd})",
        "Rsw swsrc sw 100",
        # comparator clock: 109.375 MHz, 40 ps edges, through 50 ohm
        f"Vclk clksrc 0 PULSE(0 {vdd} {0.5 / F_CLK:.6e} 40p 40p {0.5 / F_CLK - 40e-12:.6e} {1 / F_CLK:.6e})",
        "Rclk clksrc clk 50",
    ]
    for k, b in enumerate(_bits(32)):
        lines.append(f"Vc32_{k} c32_{k} 0 {vdd * b}")
    copies = [(j, e, None) for j, e in enumerate(ERRORS_DEG)]
    if check is None:
        check = c["name"] == "tt"
    if check:
        copies.append((len(ERRORS_DEG), 0.0, CHECK_CODES))
    for j, e, chk in copies:
        ph_q = -(90.0 + e)
        for t, ph in (("i", 0.0), ("q", ph_q)):
            for side, extra in (("p", 0.0), ("n", 180.0)):
                lines += [
                    f"V{t}{side}{j} s{t}{side}{j} 0 SIN({vdd} {TANK_AMP} {F0} 0 0 {ph + extra})",
                    f"R{t}{side}{j} s{t}{side}{j} {t}{side}{j} {R_SRC}",
                ]
        lines += [
            f"Xbi{j} ip{j} in{j} bip{j} bin{j} nb vdd 0 {buf}",
            f"Xbq{j} qp{j} qn{j} bqp{j} bqn{j} nb vdd 0 {buf}",
            f"Xmix{j} bip{j} bin{j} bqp{j} bqn{j} sw mop{j} mon{j} vddm 0 qmon_mixer",
            f"Xavg{j} mop{j} mon{j} sp{j} sn{j} 0 qmon_avg",
        ]
        if chk is None:
            bits = " ".join(f"c32_{k}" for k in range(6))
        else:
            b0, b1 = _bits(chk[0]), _bits(chk[1])
            for k in range(6):
                v0, v1 = vdd * b0[k], vdd * b1[k]
                lines.append(f"Vck{k} ck{k} 0 PWL(0 {v0} {T_SWAP:.6e} {v0} {T_SWAP + 50e-12:.6e} {v1})")
            bits = " ".join(f"ck{k}" for k in range(6))
        lines += [
            f"Xdac{j} {bits} sp{j} sn{j} vddd 0 qmon_dac",
            f"Xcmp{j} clk sp{j} sn{j} cop{j} con{j} vdd 0 {cmp_}",
        ]
    n = len(copies)
    step = 1.0 / (F0 * STEPS_PER_CYCLE)
    names = [f"d{j}" for j in range(n)] + ["imix", "idac"]
    lines += [
        ".options method=trap",
        f".tran {step:.6e} {T_STOP:.6e} 0 {step:.6e}",
        ".control",
        "save " + " ".join(f"v(sp{j}) v(sn{j})" for j in range(n)) + " i(vmix) i(vdac)",
        "run",
    ]
    lines += [f"let d{j} = v(sp{j}) - v(sn{j})" for j in range(n)]
    lines += [
        f"let imix = -i(vmix) / {n}",
        f"let idac = -i(vdac) / {n}",
        "linearize " + " ".join(names),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wavefile} " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def dac_deck(c: dict, workdir: Path, outfile: str) -> str:
    """qmon_dac swept over its 64 codes into qmon_avg and a mixer with all switches on."""
    netlist, buf, cmp_ = cells(workdir)
    vdd = c["vdd"]
    lines = _common(c, workdir, netlist)
    # the buffers with their inputs at the tanks' DC level: the mixer's four switches sit at
    # the buffers' balanced output level, all on
    lines += [
        f"Xbi vdd vdd bip bin nb vdd 0 {buf}",
        f"Xbq vdd vdd bqp bqn nb vdd 0 {buf}",
        "Vsw sw 0 0",
        "Xmix bip bin bqp bqn sw mop mon vdd 0 qmon_mixer",
        "Xavg mop mon sp sn 0 qmon_avg",
        "Vclk clk 0 0",
        f"Xcmp clk sp sn cop con vdd 0 {cmp_}",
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
        f"  echo \"$&code $&v(sp) $&v(sn)\" >> {outfile}",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_dac(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """The DC sweep's file: returns (differential part relative to code 32, common mode)."""
    if not path.is_file():
        raise MeasureError(f"{path}: no DAC sweep written")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise MeasureError(f"{path}: a line does not parse ({exc})") from exc
    if data.shape != (64, 3) or not np.array_equal(data[:, 0], np.arange(64)):
        raise MeasureError(f"{path}: expected codes 0..63, got shape {data.shape}")
    diff = data[:, 1] - data[:, 2]
    return diff - diff[32], 0.5 * (data[:, 1] + data[:, 2])


# ---------------------------------------------------------------- the bench
def run(c: dict, workdir: Path) -> dict[str, float]:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    fig: dict[str, float] = {}

    dacfile = workdir / "qmon_dac_sweep.txt"
    if dacfile.exists():
        dacfile.unlink()
    spice.run(dac_deck(c, workdir, dacfile.name), workdir, name="qmon_dac")
    dpart, cm = read_dac(dacfile)
    lsb, inl = dac_lsb_and_inl(dpart)
    fig["qmon_dac_lsb_mv"] = abs(lsb) * 1e3
    fig["qmon_dac_inl_lsb"] = inl
    fig["qmon_sum_cm_v"] = float(cm[32])

    wave = "qmon_tran.txt"
    deck, names = tran_deck(c, workdir, wave)
    (workdir / wave).unlink(missing_ok=True)
    spice.run(deck, workdir, name="qmon_tran")
    w = read_wrdata(workdir / wave, names)
    w = {k: v for k, v in w.items()}
    t = w["time"]
    win = {0: (T_SWAP - WINDOW, T_SWAP), 1: (T_STOP - WINDOW, T_STOP)}
    diffs = {s: [] for s in (0, 1)}
    codes = {s: [] for s in (0, 1)}
    for j, e in enumerate(ERRORS_DEG):
        for s in (0, 1):
            v = window_mean(t, w[f"d{j}"], *win[s])
            diffs[s].append(v)
            codes[s].append(balance_code(v, dpart))
            tag = f"s{s}_e{int(e):+d}".replace("+", "p").replace("-", "m")
            fig[f"qmon_diff_{tag}_mv"] = v * 1e3
            fig[f"qmon_code_{tag}"] = codes[s][-1]
    for s in (0, 1):
        slope, off = line_fit(ERRORS_DEG, diffs[s])
        fig[f"qmon_gain_s{s}_mv_per_deg"] = slope * 1e3
        fig[f"qmon_offset_s{s}_mv"] = diffs[s][ERRORS_DEG.index(0.0)] * 1e3
        fig[f"qmon_fit_offset_s{s}_mv"] = off * 1e3
    # codes per degree after the swap (half the difference), this corner
    cslope, _ = line_fit(ERRORS_DEG, 0.5 * (np.array(codes[0]) - np.array(codes[1])))
    fig["qmon_codes_per_deg"] = cslope
    dpc = DEG_PER_CODE_TT if DEG_PER_CODE_TT is not None else 1.0 / cslope
    fig["qmon_deg_per_code_used"] = dpc
    fig["qmon_dac_lsb_deg"] = abs(dpc)
    gain_avg = 0.5 * (fig["qmon_gain_s0_mv_per_deg"] - fig["qmon_gain_s1_mv_per_deg"])
    fig["qmon_dac_range_deg"] = 32 * abs(lsb) * 1e3 / abs(gain_avg)
    errs = []
    for j, e in enumerate(ERRORS_DEG):
        r = reading_deg(codes[0][j], codes[1][j], dpc)
        tag = f"e{int(e):+d}".replace("+", "p").replace("-", "m")
        fig[f"qmon_read_{tag}_deg"] = r
        errs.append(r - e)
    fig["qmon_read_err_max_deg"] = worst_abs(errs)
    # superposition check copy (e = 0, codes CHECK_CODES; at tt)
    jc, j0 = len(ERRORS_DEG), ERRORS_DEG.index(0.0)
    if f"d{jc}" in w:
        sup = []
        for s in (0, 1):
            vc = window_mean(t, w[f"d{jc}"], *win[s])
            pred = diffs[s][j0] + dpart[CHECK_CODES[s]]
            sup.append((vc - pred) / abs(lsb))
        fig["qmon_superpos_err_lsb"] = worst_abs(sup)
    # settling after the swap edge, for every e: to within SETTLE_TOL_LSB of the final value
    tol = SETTLE_TOL_LSB * abs(lsb)
    st = []
    for j in range(len(ERRORS_DEG)):
        ts, ys = running_mean(t, w[f"d{j}"], SETTLE_SMOOTH)
        m = (ts >= win[0][0]) & (ts <= T_STOP)
        try:
            st.append(settling_time(ts[m], ys[m], T_SWAP, diffs[1][j], tol))
        except MeasureError as exc:
            print(f"* settling of copy {j} not measured: {exc}")
            st.append(float("nan"))
    fig["qmon_settle_swap_ns"] = max(st) * 1e9 if np.all(np.isfinite(st)) else float("nan")
    m = t >= T_STOP - WINDOW
    fig["qmon_kick_pp_mv"] = max(float(np.ptp(w[f"d{j}"][m])) for j in range(len(ERRORS_DEG))) * 1e3
    fig["qmon_p_mixer_uw"] = window_mean(t, w["imix"], *win[1]) * c["vdd"] * 1e6
    fig["qmon_p_dac_uw"] = window_mean(t, w["idac"], *win[1]) * c["vdd"] * 1e6
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(spice.CORNERS))
    args = ap.parse_args(argv)
    if args.corner:
        os.environ["IRESCLK_CORNER"] = args.corner
    c = spice.corner()
    fig = run(c, RUN_DIR / c["name"])
    print(f"* corner {c['name']}: figures from the schematic, benches/blocks/qmon_tb.py")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
