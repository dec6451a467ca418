"""Block bench for bias_cgm, peak_det, inj_dac and inj_pair (schematic, ngspice on IHP SG13G2).

What it runs, at each corner (tt, slow, fast; or the one corner that signoff gives):
  1. bias_cgm operating point: the current that each ib_* output makes in a receiving unit
     device (sg13_lv_nmos w=2u l=0.26u, drain held at 0.6 V), vref_pk, supply current; the
     same with en low (every output must be off).
  2. bias_cgm start-up: vdd ramps 0 to vdd in 20 ns (600 ns recorded), and in 1 us (2 us
     recorded), with en tied to the supply (en high); the time until every output current
     stays within 2 % of its final value (the last sample; su_*_final_ua, to hold against
     part 1's operating point). Then en rises at 10 ns with the supply up (settling time from
     the en edge, and the largest overshoot above the final value) and falls at 410 ns (the
     largest output current left 50 ns later).
  3. peak_det on a tank stand-in (7.0 GHz anti-phase sinusoids around vdd behind 10 ohm),
     biased from bias_cgm's ib_pk, loaded by the real next stage (sa_cmp clocked at
     109.375 MHz with in_p = pk, in_n = vref_pk): pk against amplitude 0.2 to 0.6 V single-ended
     peak, ripple, slope at 0.45 V, the amplitude at which pk crosses vref_pk, the comparator's
     decisions, and the input capacitance that in_p presents (first harmonic of its current).
  4. inj_dac: current per code (0, 1, 2, 4, 8, 16, 32, 63, and 63 with en low) into a tail
     held at 0.6 V (the weights) and at 0.3 V (near the pair's tail), mirrored from
     bias_cgm's ib_inj.
  5. inj_pair + inj_dac + bias_cgm: the incoming clock (7.0 GHz, 250 mV peak each side around
     0.8 V, 50 ohm each side, 25 ps 20-80 % edges) on the gates, drains on a vdd-referred
     stand-in of the tank (400 ohm per side in parallel with a 100 nH choke, so the drains sit
     at vdd in DC); the first harmonic of i(out_p) - i(out_n) at codes 0 (the gate-drain
     feedthrough alone), 16, 32 and 63, its phase against the gate drive, against a hard switch
     of the mean tail current (4/pi x I_tail), the tail voltage, and the drain capacitance on one tank side (AC at 7 GHz, balanced pair).
  6. bias_cgm supply rejection (part psrr): the relative change of the output current per volt
     of supply, in DC (vdd +- 10 mV around the corner's supply) and at 1, 10, 100 MHz and
     1 GHz (AC on vdd, the output current of the receiving unit on ib_osc).
  7. bias_cgm mismatch (part mm, design runs only): the operating point of part 1 once for
     each fixed seed 1..N (--seeds, default 20) with the kit's mismatch sections (every
     `.lib` section of the corner with `_mismatch`, and `.option seed=N`, as signoff draws a
     sample). Each output feeds two receiving units: one with the kit's mismatch (what a
     one-unit receiver gets) and one with mm_ok=0 (a receiver without mismatch of its own:
     the bias block's part alone). Prints each seed's currents and, per output, the mean,
     the 1 sigma and sigma/mean in percent of both.

Figures are printed as `name = number` (currents in uA or mA as named, voltages in V,
capacitance in fF). Every figure comes from the schematic (the blocks' transistor netlists).
Scratch output goes to $SIGNOFF_DIR under signoff, else /tmp/work/bias/.

Usage: python3 benches/blocks/bias_tb.py [--corner tt slow fast]
         [--part bias startup pk dac pair psrr mm mmsu] [--seeds N]
(parts mm and mmsu are not default parts; they refuse to run under signoff, whose header
carries no seed of the bench's own)
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

BLOCKS = ["bias_cgm", "peak_det", "inj_dac", "inj_pair", "sa_cmp"]
F_CLK = 7.0e9                     # incoming clock and tank frequency
F_CMP = 109.375e6                 # amplitude comparator clock
UNIT = "sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"
OUTPUTS = ["ib_osc", "ib_inj", "ib_cml", "ib_pk", "ib_mon"]
AMPS = [0.2, 0.3, 0.4, 0.45, 0.5, 0.6]
DAC_CODES = [0, 1, 2, 4, 8, 16, 32, 63]
PAIR_CODES = [0, 16, 32, 63]


# ---------------------------------------------------------------- measurement functions
def _clean(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("time and signal must be 1-D arrays of the same length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, y


def first_harmonic(t, y, f, n_cycles, t_end=None, points_per_cycle=200):
    """Complex amplitude (peak phasor) of y at frequency f over the last n_cycles whole
    periods ending at t_end (default: the last sample). y ~ |A| cos(2 pi f t + arg A)."""
    t, y = _clean(t, y)
    if f <= 0 or n_cycles < 1:
        raise ValueError("frequency and cycle count must be positive")
    t_end = t[-1] if t_end is None else float(t_end)
    t0 = t_end - n_cycles / f
    if t0 < t[0] - 1e-18 or t_end > t[-1] + 1e-18:
        raise ValueError("window outside the data")
    n = int(n_cycles * points_per_cycle)
    tu = t0 + np.arange(n) * (t_end - t0) / n
    yu = np.interp(tu, t, y)
    return 2.0 / n * np.sum(yu * np.exp(-2j * math.pi * f * tu))


def window_stats(t, y, t0, t1):
    """(mean, peak-to-peak) of y between t0 and t1 (time-weighted mean)."""
    t, y = _clean(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError("window outside the data")
    tu = np.linspace(t0, t1, 4001)
    yu = np.interp(tu, t, y)
    sel = (t >= t0) & (t <= t1)
    ys = np.concatenate([yu, y[sel]])
    return float(np.mean(yu)), float(ys.max() - ys.min())


def input_capacitance(t, v, i, f, n_cycles, t_end=None):
    """Capacitance that a node shows at f: Im(I1/V1) / (2 pi f), with i the current INTO the
    node and v its voltage (first harmonics over the last n_cycles before t_end)."""
    v1 = first_harmonic(t, v, f, n_cycles, t_end)
    i1 = first_harmonic(t, i, f, n_cycles, t_end)
    if abs(v1) < 1e-9:
        raise ValueError("no signal at f on the voltage")
    return float((i1 / v1).imag / (2 * math.pi * f))


def crossing_amplitude(amps, pk, vref):
    """Amplitude at which pk(amplitude), rising, crosses vref (linear interpolation)."""
    a = np.asarray(amps, dtype=float)
    p = np.asarray(pk, dtype=float)
    if a.ndim != 1 or a.shape != p.shape or a.size < 2:
        raise ValueError("amplitudes and pk must be 1-D and of the same length")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(p)) and math.isfinite(vref)):
        raise ValueError("non-finite input")
    if np.any(np.diff(a) <= 0) or np.any(np.diff(p) <= 0):
        raise ValueError("amplitudes and pk must both rise")
    if not (p[0] <= vref <= p[-1]):
        raise ValueError("vref outside the swept pk range")
    return float(np.interp(vref, p, a))


def slope_mv_per_10mv(amps, pk, at):
    """Local slope of pk against amplitude at `at`, in mV of pk per 10 mV of amplitude
    (central difference on the two sweep points around `at`)."""
    a = np.asarray(amps, dtype=float)
    p = np.asarray(pk, dtype=float)
    if a.ndim != 1 or a.shape != p.shape or a.size < 2 or np.any(np.diff(a) <= 0):
        raise ValueError("amplitudes must rise, one pk per amplitude")
    if not (a[0] <= at <= a[-1]):
        raise ValueError("point outside the sweep")
    k = int(np.clip(np.searchsorted(a, at), 1, a.size - 1))
    lo, hi = (k - 1, k + 1) if (a[k] == at and 0 < k < a.size - 1) else (k - 1, k)
    return float((p[hi] - p[lo]) / (a[hi] - a[lo]) * 10.0)


def settle_time(t, y, tol_rel, final=None):
    """First time after which y stays within tol_rel * |final| of final (final = last value)
    to the end of the record."""
    t, y = _clean(t, y)
    final = y[-1] if final is None else float(final)
    if tol_rel <= 0 or final == 0:
        raise ValueError("tolerance and final value must be non-zero")
    bad = np.abs(y - final) > tol_rel * abs(final)
    if not bad.any():
        return float(t[0])
    last = int(np.nonzero(bad)[0][-1])
    if last == t.size - 1:
        raise ValueError("signal never settles")
    return float(t[last + 1])


def worst_deviation_pct(values, nominal):
    """Largest relative deviation from nominal, in percent, with its sign (the signed value
    whose magnitude is largest)."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)) or nominal == 0:
        raise ValueError("need finite values and a non-zero nominal")
    d = (v - nominal) / nominal * 100.0
    return float(d[int(np.argmax(np.abs(d)))])


def spread(values):
    """(mean, 1 sigma, sigma/mean in percent) of mismatch samples: the sample standard deviation
    (n - 1). Needs two or more finite values and a non-zero mean; samples that are all equal
    mean that mismatch did not act, which is an error."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("need two or more finite samples")
    m = float(np.mean(v))
    if m == 0:
        raise ValueError("zero mean")
    if float(np.ptp(v)) == 0.0:
        raise ValueError("every sample is the same: mismatch did not act")
    sd = float(np.std(v, ddof=1))
    return m, sd, sd / abs(m) * 100.0


def overshoot_pct(y, final=None):
    """Largest excursion of y above its final value (last sample unless given), in percent
    of the final value's magnitude; 0 when y never exceeds it."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2 or not np.all(np.isfinite(y)):
        raise ValueError("need a finite record of two or more samples")
    final = float(y[-1]) if final is None else float(final)
    if final == 0:
        raise ValueError("zero final value")
    return max(0.0, float((np.max(y) - final) / abs(final) * 100.0))


def mismatch_header(model_lines: str, seed: int) -> str:
    """The corner's model lines as one mismatch sample: every `.lib FILE SECTION` of the kit's
    corner files (MOSlv, MOShv, RES, CAP, HBT) takes SECTION_mismatch, and `.option seed=N`
    goes first (as signoff draws a sample; seeds are 1 or more). A header without the lv MOS
    section is an error."""
    if int(seed) != seed or seed < 1:
        raise ValueError(f"seed {seed!r}: a whole number of 1 or more")
    out, found = [], False
    for ln in model_lines.splitlines():
        m = re.match(r"^\.lib\s+(\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib)\s+(\w+?)\s*$", ln)
        if m:
            sec = m.group(3)
            if not sec.endswith("_mismatch"):
                sec += "_mismatch"
            ln = f".lib {m.group(1)} {sec}"
            found = found or m.group(2) == "MOSlv"
        out.append(ln)
    if not found:
        raise ValueError("no cornerMOSlv.lib section in the model lines")
    return f".option seed={int(seed)}\n" + "\n".join(out) + "\n"


def dac_linearity(codes, currents):
    """(lsb, worst INL in LSB) of a DAC: lsb from the full-scale line through code 0 and the
    largest code; INL is the signed deviation with the largest magnitude from that line."""
    c = np.asarray(codes, dtype=float)
    i = np.asarray(currents, dtype=float)
    if c.ndim != 1 or c.shape != i.shape or c.size < 2 or not np.all(np.isfinite(i)):
        raise ValueError("one finite current per code")
    k0, k1 = int(np.argmin(c)), int(np.argmax(c))
    if c[k1] == c[k0]:
        raise ValueError("codes must span a range")
    lsb = (i[k1] - i[k0]) / (c[k1] - c[k0])
    if lsb == 0:
        raise ValueError("DAC does not move")
    inl = (i - (i[k0] + lsb * (c - c[k0]))) / lsb
    return float(lsb), float(inl[int(np.argmax(np.abs(inl)))])


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames:
    returns {'time': array, name: array ...}; of repeated time points (breakpoints) the last
    sample is kept. A missing file or column, or a garbled row, raises."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    head = lines[0].split()
    rows = []
    for ln in lines[1:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            rows.append([float(x) for x in parts])
        except ValueError as exc:
            raise ValueError(f"{path}: garbled row {ln[:60]!r}") from exc
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(head) or data.shape[0] < 2:
        raise ValueError(f"{path}: ragged or too short")
    # ngspice repeats a time point at breakpoints: keep the last sample of each time
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time runs backwards")
    keep = np.append(np.diff(t) > 0, True)
    data = data[keep]
    out = {"time": data[:, 0]}
    low = [h.lower() for h in head]
    for name in names:
        if name.lower() not in low:
            raise ValueError(f"{path}: no column {name}")
        out[name] = data[:, low.index(name.lower())]
    return out


# ---------------------------------------------------------------- decks
def _netlist(workdir: Path) -> str:
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return f".include {env}\n"
    path = workdir / "cells.spice"
    path.write_text("".join((ROOT / "analog" / f"{b}.spice").read_text() + "\n" for b in BLOCKS))
    return f".include {path}\n"


def _header(c: dict | None, workdir: Path) -> str:
    env = os.environ.get("SIGNOFF_HEADER")
    if env:
        return f".include {env}\n"
    return spice.header(c)


def _deck(c, workdir, body, control, header=None):
    return ("* bias_tb\n" + (header or _header(c, workdir)) + _netlist(workdir) + body +
            "\n.control\nset wr_singlescale\nset wr_vecnames\n" + control + "\n.endc\n.end\n")


def _bias_instance(en="en"):
    """bias_cgm with every output loaded by a receiving unit whose drain is a 0.6 V meter."""
    lines = [f"Xbias {en} ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd 0 bias_cgm"]
    return "\n".join(lines)


def _unit_loads(drain_node="dm"):
    lines = [f"Vdm {drain_node} 0 0.6"]
    for k, o in enumerate(OUTPUTS):
        lines.append(f"Vm{k} {drain_node} d{k} 0")
        lines.append(f"Xu{k} d{k} {o} 0 0 {UNIT}")
    return "\n".join(lines)


def run_bias(c, wd):
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads()])
    ctl = ["op"] + [f"let b_{o}_ua = i(vm{k})*1e6" for k, o in enumerate(OUTPUTS)] + [
        "let b_vref_pk = v(vref_pk)", "let b_ib_gate = v(ib_osc)", "let b_idd_ua = -i(vdd)*1e6",
        "print " + " ".join(f"b_{o}_ua" for o in OUTPUTS) + " b_vref_pk b_ib_gate b_idd_ua",
        "alter ven dc = 0", "op"] + [f"let off_{o}_ua = i(vm{k})*1e6" for k, o in enumerate(OUTPUTS)] + [
        "let off_vref_pk = v(vref_pk)", "let off_idd_ua = -i(vdd)*1e6",
        "print " + " ".join(f"off_{o}_ua" for o in OUTPUTS) + " off_vref_pk off_idd_ua"]
    out = spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_op")
    f = spice.figures(out)
    need = [f"b_{o}_ua" for o in OUTPUTS] + [f"off_{o}_ua" for o in OUTPUTS] + [
        "b_vref_pk", "b_idd_ua", "off_idd_ua", "off_vref_pk", "b_ib_gate"]
    return {k: f[k] for k in _need(f, need, "bias_op")}


def _need(f, names, what):
    missing = [n for n in names if n not in f]
    if missing:
        raise spice.SimulationError(f"{what}: ngspice printed no {missing}")
    return names


SU_RAMPS = [(20e-9, 600e-9, "", 50e-12), (1e-6, 2e-6, "_ramp1us", 200e-12)]  # ramp, length, tag, step
T_EN_ON, T_EN_OFF, T_EN_END = 10e-9, 410e-9, 460e-9


def run_startup(c, wd, header=None, ramps=None):
    """Part 2; header: model lines in place of the corner's (a mismatch sample), ramps: a
    subset of SU_RAMPS."""
    vdd = c["vdd"] if c else spice.corner()["vdd"]
    res = {}
    for ramp, t_stop, tag, step in (ramps or SU_RAMPS):
        body = "\n".join([
            f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})", _bias_instance(en="vdd"),
            # receiving units, drains held at 0.6 V through meters (as in the operating point)
            _unit_loads(),
            ".options method=trap", f".tran {step:g} {t_stop:g}"])
        ctl = ["run", "wrdata startup.txt " + " ".join(f"i(vm{k})" for k in range(len(OUTPUTS)))]
        spice.run(_deck(c, wd, body, "\n".join(ctl), header), wd, "bias_startup" + tag)
        d = read_wrdata(wd / "startup.txt", [f"i(vm{k})" for k in range(len(OUTPUTS))])
        ts = []
        for k, o in enumerate(OUTPUTS):
            y = d[f"i(vm{k})"]
            res[f"su{tag}_{o}_final_ua"] = float(y[-1] * 1e6)
            ts.append(settle_time(d["time"], y, 0.02))
        res[f"su{tag}_settle_ns"] = max(ts) * 1e9
    # en rising at T_EN_ON with the supply up: time to settle, and en falling at T_EN_OFF: the
    # outputs' current at T_EN_END
    body = "\n".join([
        "Vdd vdd 0 {vdd}",
        f"Ven en 0 pwl(0 0 {T_EN_ON:g} 0 {T_EN_ON + 0.1e-9:g} {vdd} {T_EN_OFF:g} {vdd} "
        f"{T_EN_OFF + 0.1e-9:g} 0)",
        _bias_instance(), _unit_loads(), ".options method=trap", f".tran 50p {T_EN_END:g}"])
    ctl = ["run", "wrdata enable.txt " + " ".join(f"i(vm{k})" for k in range(len(OUTPUTS)))]
    spice.run(_deck(c, wd, body, "\n".join(ctl), header), wd, "bias_enable")
    d = read_wrdata(wd / "enable.txt", [f"i(vm{k})" for k in range(len(OUTPUTS))])
    t = d["time"]
    on = t <= T_EN_OFF
    ts, off = [], []
    for k in range(len(OUTPUTS)):
        y = d[f"i(vm{k})"]
        ts.append(settle_time(t[on], y[on], 0.02) - T_EN_ON)
        off.append(abs(float(y[-1])))
    res["en_settle_ns"] = max(ts) * 1e9
    res["en_overshoot_pct"] = max(overshoot_pct(d[f"i(vm{k})"][on & (t >= T_EN_ON)])
                                  for k in range(len(OUTPUTS)))
    res["en_off_worst_ua"] = max(off) * 1e6
    return res


PSRR_FREQS = [1e6, 1e7, 1e8, 1e9]


def run_psrr(c, wd):
    """Output current's change per volt of supply, relative to the current: DC (vdd +- 10 mV)
    and AC at PSRR_FREQS (1 V AC on vdd; en held at the corner's DC supply), on ib_osc's
    receiving unit; in percent per volt."""
    vdd = c["vdd"] if c else spice.corner()["vdd"]
    body = "\n".join([
        "Vdd vdd 0 dc {vdd} ac 1", "Ven en 0 {vdd}", _bias_instance(), _unit_loads()])
    ctl = ["op", "let ps_i0_ua = i(vm0)*1e6", "print ps_i0_ua",
           f"alter vdd dc = {vdd + 0.01:.6g}", "op", "let ps_ip_ua = i(vm0)*1e6", "print ps_ip_ua",
           f"alter vdd dc = {vdd - 0.01:.6g}", "op", "let ps_im_ua = i(vm0)*1e6", "print ps_im_ua",
           f"alter vdd dc = {vdd:.6g}",
           f"ac dec 1 {PSRR_FREQS[0]:g} {PSRR_FREQS[-1]:g}", "let ps_mag = mag(i(vm0))*1e6",
           "let ps_n = length(ps_mag)", "print ps_n"]
    names = ["ps_i0_ua", "ps_ip_ua", "ps_im_ua", "ps_n"]
    for k, f in enumerate(PSRR_FREQS):
        ctl += [f"let ps_ac{k}_ua = ps_mag[{k}]", f"print ps_ac{k}_ua"]
        names.append(f"ps_ac{k}_ua")
    out = spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_psrr")
    f = spice.figures(out)
    _need(f, names, "bias_psrr")
    if int(f["ps_n"]) != len(PSRR_FREQS):
        raise spice.SimulationError(f"bias_psrr: {int(f['ps_n'])} AC points, not {len(PSRR_FREQS)}")
    i0 = f["ps_i0_ua"]
    if not i0 > 0:
        raise spice.SimulationError("bias_psrr: no output current")
    res = {"psrr_dc_pct_per_v": (f["ps_ip_ua"] - f["ps_im_ua"]) / 0.02 / i0 * 100.0}
    for k, fr in enumerate(PSRR_FREQS):
        res[f"psrr_{int(fr / 1e6)}mhz_pct_per_v"] = f[f"ps_ac{k}_ua"] / i0 * 100.0
    return res


MM_UNIT_IDEAL = UNIT + " mm_ok=0"


def run_mm(c, wd, seeds):
    """Part 1's operating point at seeds 1..seeds with the kit's mismatch sections: per output,
    the current in a receiving unit with mismatch (rx) and in one without (mm_ok=0: ideal)."""
    if os.environ.get("SIGNOFF_HEADER"):
        raise spice.SimulationError("part mm draws its own mismatch samples and runs outside "
                                    "signoff only")
    if seeds < 2:
        raise spice.SimulationError("part mm needs two or more seeds")
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads(),
        "Vdq dq 0 0.6"] + [f"Vq{k} dq e{k} 0\nXq{k} e{k} {o} 0 0 {MM_UNIT_IDEAL}"
                           for k, o in enumerate(OUTPUTS)])
    # the PMOS devices' own drain currents (bias_cgm's instance names: MP3 the core's mirror
    # into MN1, MPo1..MPo5 the output legs into their diodes)
    probe = "abs(@n.xbias.{}.nsg13_lv_pmos[ids])*1e6"
    ctl = ["op"] + [f"let mm_rx{k}_ua = i(vm{k})*1e6" for k in range(len(OUTPUTS))] + [
        f"let mm_id{k}_ua = i(vq{k})*1e6" for k in range(len(OUTPUTS))] + [
        f"let mm_lg{k}_ua = " + probe.format(f"xmpo{k + 1}") for k in range(len(OUTPUTS))] + [
        "let mm_core_ua = " + probe.format("xmp3"),
        "print " + " ".join(f"mm_rx{k}_ua mm_id{k}_ua mm_lg{k}_ua" for k in range(len(OUTPUTS))),
        "print mm_core_ua"]
    names = [f"mm_{w}{k}_ua" for k in range(len(OUTPUTS)) for w in ("rx", "id", "lg")] + ["mm_core_ua"]
    model = spice.header(c) if c else spice.header(spice.corner())
    samples = {n: [] for n in names}
    res = {}
    for seed in range(1, seeds + 1):
        deck = ("* bias_tb mismatch sample\n" + mismatch_header(model, seed) + _netlist(wd) +
                body + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
        f = spice.figures(spice.run(deck, wd, f"bias_mm{seed}"))
        _need(f, names, f"bias_mm seed {seed}")
        for n in names:
            samples[n].append(f[n])
        for k, o in enumerate(OUTPUTS):
            res[f"mm_seed{seed}_{o}_rx_ua"] = f[f"mm_rx{k}_ua"]
            res[f"mm_seed{seed}_{o}_ideal_ua"] = f[f"mm_id{k}_ua"]
            res[f"mm_seed{seed}_{o}_leg_ua"] = f[f"mm_lg{k}_ua"]
        res[f"mm_seed{seed}_core_ua"] = f["mm_core_ua"]
    groups = [(f"mm_{w}{k}_ua", f"mm_{o}_{tag}") for k, o in enumerate(OUTPUTS)
              for w, tag in (("rx", "rx"), ("id", "ideal"), ("lg", "leg"))] + [("mm_core_ua", "mm_core")]
    for key, tag in groups:
        m, sd, pct = spread(samples[key])
        res[f"{tag}_mean_ua"] = m
        res[f"{tag}_sigma_ua"] = sd
        res[f"{tag}_sigma_pct"] = pct
    res["mm_seeds"] = seeds
    return res


def run_mmsu(c, wd, seeds):
    """Part 2's 20 ns supply ramp and en edge at mismatch seeds 1..seeds (part mm's header):
    per seed the settling times and the smallest output current at the end; then the worst."""
    if os.environ.get("SIGNOFF_HEADER"):
        raise spice.SimulationError("part mmsu draws its own mismatch samples and runs outside "
                                    "signoff only")
    model = spice.header(c) if c else spice.header(spice.corner())
    res, su, en, low = {}, [], [], []
    for seed in range(1, seeds + 1):
        r = run_startup(c, wd, header=mismatch_header(model, seed), ramps=SU_RAMPS[:1])
        fin = min(r[f"su_{o}_final_ua"] for o in OUTPUTS)
        res[f"mmsu_seed{seed}_settle_ns"] = r["su_settle_ns"]
        res[f"mmsu_seed{seed}_en_settle_ns"] = r["en_settle_ns"]
        res[f"mmsu_seed{seed}_min_final_ua"] = fin
        su.append(r["su_settle_ns"]); en.append(r["en_settle_ns"]); low.append(fin)
    res["mmsu_worst_settle_ns"] = max(su)
    res["mmsu_worst_en_settle_ns"] = max(en)
    res["mmsu_min_final_ua"] = min(low)
    res["mmsu_seeds"] = seeds
    return res


def run_pk(c, wd):
    res = {"amps": [], "pk": [], "ripple_mv": [], "decision": []}
    vref = None
    n_cmp = 4
    t_stop = n_cmp / F_CMP
    for a in AMPS:
        body = "\n".join([
            "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads(),
            f"Vtp tp 0 dc {{vdd}} sin({{vdd}} {a} {F_CLK:g} 0 0 0)",
            f"Vtn tn 0 dc {{vdd}} sin({{vdd}} {a} {F_CLK:g} 0 0 180)",
            "Rtp tp tpr 10", "Rtn tn tnr 10",
            "Vip tpr inp 0", "Vin tnr inn 0",
            "Xpk inp inn pk ib_pk vdd 0 peak_det",
            # the next stage: the amplitude comparator, clocked from a CMOS-edged source
            f"Vck ck0 0 pulse(0 {{vdd}} {0.5 / F_CMP:g} 30p 30p {0.5 / F_CMP - 30e-12:g} {1 / F_CMP:g})",
            "Rck ck0 ck 100",
            "Xcmp ck pk vref_pk cp cn vdd 0 sa_cmp",
            "Ccp cp 0 5f", "Ccn cn 0 5f",
            ".options method=trap",
            f".tran {1 / F_CLK / 50:g} {t_stop:g} 0 {1 / F_CLK / 50:g}"])
        ctl = ["run", "wrdata pk.txt v(pk) v(vref_pk) v(inp) i(vip) v(cp) v(ck)"]
        spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_pk")
        d = read_wrdata(wd / "pk.txt", ["v(pk)", "v(vref_pk)", "v(inp)", "i(vip)", "v(cp)", "v(ck)"])
        t = d["time"]
        # the last comparator period: rising clock edge at te, falling edge at the end.
        # Ripple: the 7 GHz ripple between 1 ns after the rising edge and 0.3 ns before
        # the falling one (no comparator kick inside); kick: the largest excursion of pk
        # from that window's mean over the whole period.
        te = (n_cmp - 1 + 0.5) / F_CMP
        t0, t1 = te + 1e-9, t[-1] - 0.3e-9
        m, pp = window_stats(t, d["v(pk)"], t0, t1)
        sel = (t > te - 0.5e-9) & (t < t[-1])
        kick = float(np.max(np.abs(d["v(pk)"][sel] - m)))
        res["amps"].append(a)
        res["pk"].append(m)
        res["ripple_mv"].append(pp * 1e3)
        res.setdefault("kick_mv", []).append(kick * 1e3)
        vref = window_stats(t, d["v(vref_pk)"], t0, t1)[0]
        # comparator decisions: out_p sampled just before the rising clock edges 3 and 4
        vdd = c["vdd"] if c else spice.corner()["vdd"]
        edges = [(k + 0.5) / F_CMP for k in range(2, n_cmp)]
        dec = [float(np.interp(te - 0.2e-9, t, d["v(cp)"]) > vdd / 2) for te in edges]
        res["decision"].append(dec[-1])
        if abs(a - 0.45) < 1e-9:
            # i(vip) flows from the source side into in_p
            res["cin_ff"] = input_capacitance(t, d["v(inp)"], d["i(vip)"], F_CLK, 20,
                                              t_end=t1) * 1e15
    res["vref_pk"] = vref
    return res


def _code_sources(code, en_high=True):
    lines = []
    for b in range(6):
        lvl = "{vdd}" if (code >> b) & 1 else "0"
        lines.append(f"Vg{b} g{b} 0 {lvl}")
    lines.append("Vie ie 0 " + ("{vdd}" if en_high else "0"))
    return "\n".join(lines)


def run_dac(c, wd):
    """DAC current per code into a tail held at 0.6 V (the unit's reference drain voltage: the
    weights) and at 0.3 V (about where the injection pair holds the tail)."""
    vdd = c["vdd"] if c else spice.corner()["vdd"]
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads(),
        _code_sources(0), "Vt tail 0 0.6",
        "Xdac g0 g1 g2 g3 g4 g5 ie ib_inj tail vdd 0 inj_dac"])
    ctl = []
    names = []
    for vt, tag in [(0.6, ""), (0.3, "_t300")]:
        ctl.append(f"alter vt dc = {vt}")
        for code in DAC_CODES:
            for b in range(6):
                ctl.append(f"alter vg{b} dc = " + (str(vdd) if (code >> b) & 1 else "0"))
            ctl += ["op", f"let dac_{code}{tag}_ua = -i(vt)*1e6", f"print dac_{code}{tag}_ua"]
            names.append(f"dac_{code}{tag}_ua")
        ctl += ["alter vie dc = 0", "op", f"let dac_63_off{tag}_ua = -i(vt)*1e6",
                f"print dac_63_off{tag}_ua", f"alter vie dc = {vdd}"]
        names.append(f"dac_63_off{tag}_ua")
    out = spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_dac")
    f = spice.figures(out)
    return {k: f[k] for k in _need(f, names, "bias_dac")}


def run_pair(c, wd):
    res = {}
    T = 1 / F_CLK
    tr = 25e-12 / 0.6                 # 0-100 % edge for 25 ps 20-80 %
    n_meas = 20
    t_stop = 4e-9 + n_meas * T
    for code in PAIR_CODES:
        body = "\n".join([
            "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads(),
            _code_sources(code),
            "Xdac g0 g1 g2 g3 g4 g5 ie ib_inj tail vdd 0 inj_dac",
            f"Vrp rp0 0 pulse(0.55 1.05 0 {tr:g} {tr:g} {T / 2 - tr:g} {T:g})",
            f"Vrn rn0 0 pulse(1.05 0.55 0 {tr:g} {tr:g} {T / 2 - tr:g} {T:g})",
            "Rrp rp0 refp 50", "Rrn rn0 refn 50",
            "Xpair refp refn op on tail ie vdd 0 inj_pair",
            # tank stand-in: 400 ohm per side to vdd, with a 100 nH choke holding DC at vdd
            "Vmp lp op 0", "Vmn ln on 0",
            "Rlp vdd lp 400", "Rln vdd ln 400", "Llp vdd lp 100n", "Lln vdd ln 100n",
            ".options method=trap",
            f".tran {T / 50:g} {t_stop:g} 0 {T / 50:g}"])
        ctl = ["run", "wrdata pair.txt i(vmp) i(vmn) v(tail) v(refp) v(refn)"]
        spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_pair")
        d = read_wrdata(wd / "pair.txt", ["i(vmp)", "i(vmn)", "v(tail)", "v(refp)", "v(refn)"])
        t = d["time"]
        # vmp carries the current from the load into the drain, i.e. the drain current
        idiff = d["i(vmp)"] - d["i(vmn)"]
        i1 = first_harmonic(t, idiff, F_CLK, n_meas)
        v1 = first_harmonic(t, d["v(refp)"] - d["v(refn)"], F_CLK, n_meas)
        # phase of the differential drain current against the gate drive (0 = in phase)
        res[f"pair_{code}_i1_phase_deg"] = math.degrees(np.angle(i1 / v1))
        m_sum, _ = window_stats(t, d["i(vmp)"] + d["i(vmn)"], t[-1] - n_meas * T, t[-1])
        vt_mean, _ = window_stats(t, d["v(tail)"], t[-1] - n_meas * T, t[-1])
        vt_min = float(np.min(d["v(tail)"][t > t[-1] - n_meas * T]))
        res[f"pair_{code}_i1_ma"] = abs(i1) * 1e3
        res[f"pair_{code}_itail_ma"] = m_sum * 1e3
        if m_sum > 1e-6:
            res[f"pair_{code}_i1_over_ideal"] = abs(i1) / (4 / math.pi * m_sum)
        res[f"pair_{code}_vtail_min"] = vt_min
        res[f"pair_{code}_vtail_mean"] = vt_mean
    # small-signal drain capacitance on one tank side at 7 GHz: gates at 0.8 V, code 32,
    # drains at vdd through AC meters (operating point of the balanced pair)
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", _bias_instance(), _unit_loads(),
        _code_sources(32),
        "Xdac g0 g1 g2 g3 g4 g5 ie ib_inj tail vdd 0 inj_dac",
        "Vrp refp 0 0.8", "Vrn refn 0 0.8",
        "Xpair refp refn op on tail ie vdd 0 inj_pair",
        "Vap op vdd dc 0 ac 1", "Van on vdd dc 0"])
    ctl = [f"ac lin 1 {F_CLK:g} {F_CLK:g}",
           f"let pair_cdrain_ff = -imag(i(vap))/(2*pi*{F_CLK:g})*1e15",  # into op
           "print pair_cdrain_ff"]
    out = spice.run(_deck(c, wd, body, "\n".join(ctl)), wd, "bias_pair_ac")
    f = spice.figures(out)
    res["pair_cdrain_ff"] = f[_need(f, ["pair_cdrain_ff"], "bias_pair_ac")[0]]
    return res


# ---------------------------------------------------------------- main
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--part", nargs="+", default=["bias", "startup", "pk", "dac", "pair"],
                    choices=["bias", "startup", "pk", "dac", "pair", "psrr", "mm", "mmsu"])
    ap.add_argument("--seeds", type=int, default=20, help="mismatch seeds 1..N of parts mm, mmsu")
    args = ap.parse_args(argv)
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    base = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/bias")
    corners = [None] if signoff else args.corner
    for cn in corners:
        c = None if cn is None else dict(spice.CORNERS[cn], name=cn)
        name = cn or spice.corner()["name"]
        wd = base / name
        wd.mkdir(parents=True, exist_ok=True)
        print(f"# corner {name} (schematic)")
        figs = {}
        if "bias" in args.part:
            figs.update(run_bias(c, wd))
            figs["bias_worst_dev_pct"] = worst_deviation_pct([figs[f"b_{o}_ua"] for o in OUTPUTS], 50.0)
        if "startup" in args.part:
            figs.update(run_startup(c, wd))
        if "pk" in args.part:
            r = run_pk(c, wd)
            for a, p, rp, kk, dcs in zip(r["amps"], r["pk"], r["ripple_mv"], r["kick_mv"],
                                         r["decision"]):
                tag = f"{int(round(a * 1000)):03d}"
                figs[f"pk_a{tag}"] = p
                figs[f"pk_ripple_a{tag}_mv"] = rp
                figs[f"pk_kick_a{tag}_mv"] = kk
                figs[f"pk_high_a{tag}"] = dcs
            figs["pk_vref_pk"] = r["vref_pk"]
            figs["pk_slope_mv_per_10mv"] = slope_mv_per_10mv(r["amps"], r["pk"], 0.45)
            figs["pk_trip_amplitude"] = crossing_amplitude(r["amps"], r["pk"], r["vref_pk"])
            figs["pk_cin_ff"] = r["cin_ff"]
        if "dac" in args.part:
            figs.update(run_dac(c, wd))
            for tag in ["", "_t300"]:
                lsb, inl = dac_linearity(DAC_CODES, [figs[f"dac_{k}{tag}_ua"] for k in DAC_CODES])
                figs[f"dac_lsb{tag}_ua"] = lsb
                figs[f"dac_inl{tag}_lsb"] = inl
        if "pair" in args.part:
            figs.update(run_pair(c, wd))
        if "psrr" in args.part:
            figs.update(run_psrr(c, wd))
        if "mm" in args.part:
            figs.update(run_mm(c, wd, args.seeds))
        if "mmsu" in args.part:
            figs.update(run_mmsu(c, wd, args.seeds))
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
        sys.stdout.flush()


if __name__ == "__main__":
    main()
