"""Measurements on simulated waveforms: the project's own, each with a pytest on a known answer.

Every function raises MeasureError on input it cannot judge (too short, unequal lengths, NaN,
no edges), never returns a silent zero.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure asked for."""


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns {'time': t, name: values, ...} for the requested names (lower case, as ngspice
    writes them). Raises MeasureError when the file is missing, a column is absent, or a
    value does not parse.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: holds {len(lines)} lines, not a waveform")
    head = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as exc:
        raise MeasureError(f"{path}: a line does not parse ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: {len(head)} names in the header, rows do not match")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinite values")
    cols = {h.lower(): data[:, i] for i, h in enumerate(head)}
    out = {"time": cols.get("time", data[:, 0])}
    for name in names:
        key = name.lower()
        if key not in cols:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(head)})")
        out[key] = cols[key]
    t = out["time"]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return out


def _check(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and value differ in shape: {t.shape} against {v.shape}")
    if t.size < 3:
        raise MeasureError("fewer than three samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level: float = 0.0, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (rising or falling), linearly interpolated."""
    t, v = _check(t, v)
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level: float = 0.0, t_from: float | None = None, t_to: float | None = None,
              min_cycles: int = 4) -> float:
    """Mean frequency from the rising crossings of v between t_from and t_to."""
    tc = crossings(t, v, level, rising=True)
    if t_from is not None:
        tc = tc[tc >= t_from]
    if t_to is not None:
        tc = tc[tc <= t_to]
    if tc.size < min_cycles + 1:
        raise MeasureError(f"{tc.size} rising crossings: fewer than {min_cycles + 1}")
    return (tc.size - 1) / (tc[-1] - tc[0])


class CyclePhase(np.ndarray):
    """The phase series of phase_per_cycle (degrees, unwrapped, positive = oscillator lags),
    with per-cycle arrays beside it: .edges (oscillator rising crossings in the cycle),
    .periods (oscillator periods in a comparison cycle at the cycle's own mean period),
    .coherence (|mean of exp(j phase)| over the crossings, 1 for a constant phase), and .ok,
    the cycles that can be locked ones (round(periods) the expected count, coherence at least
    the bound)."""

    def __new__(cls, phase, edges, periods, coherence, ok):
        obj = np.asarray(phase, dtype=float).view(cls)
        obj.edges = np.asarray(edges, dtype=int)
        obj.periods = np.asarray(periods, dtype=float)
        obj.coherence = np.asarray(coherence, dtype=float)
        obj.ok = np.asarray(ok, dtype=bool)
        return obj

    def __array_finalize__(self, obj):
        if obj is None:
            return
        for name in ("edges", "periods", "coherence", "ok"):
            setattr(self, name, getattr(obj, name, None))


EDGES_PER_CYCLE = 32      # oscillator periods in a comparison cycle (the chain divides by 32)
MIN_COHERENCE = 0.9       # |mean exp(j phase)| of a locked cycle's edges


def phase_per_cycle(t, v_osc, t_ref_rise: np.ndarray, t_start: float, period: float,
                    n_cycles: int, edges: int = EDGES_PER_CYCLE,
                    min_coherence: float = MIN_COHERENCE) -> CyclePhase:
    """Phase of an oscillator against a reference clock, one value per comparison cycle.

    v_osc is the differential oscillator voltage; t_ref_rise the reference's rising crossings.
    The phase of each oscillator rising crossing is 360 * (t_osc - t_ref) / T_ref against the
    last reference rising crossing before it, taken in (-180, 180]. Cycle k covers
    [t_start + k*period, t_start + (k+1)*period); its value is the circular mean of the
    crossings in it. The series is unwrapped, in degrees: positive = oscillator lags.

    A circular mean alone cannot tell a beat: an oscillator k x 218.75 MHz off the reference
    gains k whole periods a comparison cycle, so every cycle's mean comes out the same. So
    each cycle also carries its oscillator periods (period over the cycle's mean oscillator
    period, from its first and last crossings) and its coherence (|mean exp(j phase)|), and
    is marked ok only when the periods round to `edges` and the coherence is at least
    min_coherence. A beat k x 218.75 MHz off turns the phase k times round within the cycle
    (coherence near 0) and holds 32 + k periods; one 100 MHz off turns it by 165 degrees
    (coherence 0.69). The periods, not the raw count of crossings, are compared, so that a
    locked edge on a cycle's boundary (counted in one cycle or the next by a femtosecond)
    does not mark two locked cycles. cycles_to_settle counts a cycle that is not ok as off
    its settled value.
    """
    t_ref = np.asarray(t_ref_rise, dtype=float)
    if t_ref.size < 3 or np.any(np.diff(t_ref) <= 0):
        raise MeasureError("the reference has fewer than three rising edges, or they do not increase")
    t_osc = crossings(t, v_osc, 0.0, rising=True)
    if period <= 0 or n_cycles < 1:
        raise MeasureError("period and cycle count must be positive")
    if edges < 2 or not 0.0 < min_coherence <= 1.0:
        raise MeasureError(f"edges {edges} and coherence bound {min_coherence}: out of range")
    t_osc = t_osc[(t_osc > t_ref[0]) & (t_osc < t_ref[-1])]
    k = np.searchsorted(t_ref, t_osc, side="right") - 1
    t_period = t_ref[k + 1] - t_ref[k]
    ph = 2 * np.pi * (t_osc - t_ref[k]) / t_period
    out = np.empty(n_cycles)
    count = np.empty(n_cycles, dtype=int)
    periods = np.empty(n_cycles)
    coh = np.empty(n_cycles)
    for c in range(n_cycles):
        lo, hi = t_start + c * period, t_start + (c + 1) * period
        if hi > t_ref[-1]:
            raise MeasureError(f"comparison cycle {c} ends after the reference's last edge")
        sel = (t_osc >= lo) & (t_osc < hi)
        count[c] = np.count_nonzero(sel)
        if count[c] < 2:
            raise MeasureError(f"comparison cycle {c} holds {count[c]} oscillator edges")
        tc = t_osc[sel]
        periods[c] = period * (count[c] - 1) / (tc[-1] - tc[0])
        z = np.mean(np.exp(1j * ph[sel]))
        out[c] = np.angle(z)
        coh[c] = abs(z)
    ok = (np.rint(periods).astype(int) == edges) & (coh >= min_coherence)
    return CyclePhase(np.degrees(np.unwrap(out)), count, periods, coh, ok)


def cycles_to_settle(phase_deg, tol_deg: float = 5.0, tail_cycles: int = 20,
                     final_cycles: int = 10) -> int:
    """Cycles until the phase stays within tol_deg of its settled value to the end.

    The settled value is the mean of the last final_cycles values. Returns k, the first cycle
    from which every later value is within tol_deg; the run must go on at least tail_cycles
    after k, else MeasureError (the run is too short to call it settled). A series from
    phase_per_cycle also carries .ok: a cycle that is not ok (wrong edge count, incoherent: a
    beat) counts as off, and one among the last final_cycles leaves no settled value at all.
    """
    p = np.asarray(phase_deg, dtype=float)
    if p.ndim != 1 or p.size < final_cycles + 1 or not np.all(np.isfinite(p)):
        raise MeasureError(f"a phase series of {p.size} finite values is too short")
    ok = getattr(phase_deg, "ok", None)
    ok = np.ones(p.size, dtype=bool) if ok is None else np.asarray(ok, dtype=bool)
    if ok.shape != p.shape:
        raise MeasureError("the series' per-cycle marks differ from it in length")
    if not np.all(ok[-final_cycles:]):
        bad = [int(i) for i in np.nonzero(~ok)[0] if i >= p.size - final_cycles]
        raise MeasureError(f"cycles {bad} of the last {final_cycles} are not locked ones (edge "
                           "count or coherence): no settled phase")
    settled = p[-final_cycles:].mean()
    off = (np.abs(p - settled) > tol_deg) | ~ok
    bad = np.nonzero(off)[0]
    k = 0 if bad.size == 0 else int(bad[-1]) + 1
    if p.size - k < tail_cycles:
        raise MeasureError(f"settled at cycle {k} of {p.size}: fewer than {tail_cycles} cycles after it")
    return k


def cycles_to_flag(t, flag, t_start: float, period: float, threshold: float) -> int:
    """Comparison cycles from t_start until flag rises above threshold and stays up to the end.

    Returns ceil((t_rise - t_start) / period), counting the cycle in which it rose. Raises
    MeasureError when the flag is low at the end of the run.
    """
    t, f = _check(t, flag)
    if period <= 0:
        raise MeasureError("period must be positive")
    high = f > threshold
    if not high[-1]:
        raise MeasureError("the flag is low at the end of the run")
    low = np.nonzero(~high)[0]
    if low.size == 0:
        t_rise = t[0]
    else:
        i = low[-1]
        t_rise = t[i] + (threshold - f[i]) / (f[i + 1] - f[i]) * (t[i + 1] - t[i])
    return max(0, int(np.ceil((t_rise - t_start) / period - 1e-9)))


def rise_time_of(t, v, threshold: float, after: float = 0.0) -> float:
    """First time after `after` that v crosses threshold upward (e.g. an enable signal)."""
    tc = crossings(t, v, threshold, rising=True)
    tc = tc[tc >= after]
    if tc.size == 0:
        raise MeasureError(f"no rising crossing of {threshold} after {after}")
    return float(tc[0])


# ---------------------------------------------------------------------------------------------
# Oscillator and quadrature measurements (used by benches/osc.py, benches/blocks/qosc_tb.py and
# benches/quadrature.py; known-answer tests in tests/test_osc_measure.py and
# tests/test_quadrature_measure.py)

def phase_lead_deg(t, v_a, v_b, t_from: float | None = None, min_cycles: int = 4,
                   t_to: float | None = None) -> float:
    """How far v_a leads v_b, in degrees in (-180, 180], from their rising zero crossings.

    Each rising crossing of v_b in [t_from, t_to] is paired with the last rising crossing of
    v_a before it; the lead is 360 * (t_b - t_a) / T with T the local period of v_a.  The
    result is the circular mean.  Positive: v_a leads (its edge comes first by less than
    half a period).  Raises MeasureError with fewer than min_cycles pairs.
    """
    ta = crossings(t, v_a, 0.0, rising=True)
    tb = crossings(t, v_b, 0.0, rising=True)
    if t_from is not None:
        ta = ta[ta >= t_from]
        tb = tb[tb >= t_from]
    if t_to is not None:
        ta = ta[ta <= t_to]
        tb = tb[tb <= t_to]
    if ta.size < 2 or tb.size < 1:
        raise MeasureError(f"too few rising crossings ({ta.size} and {tb.size}) for a phase")
    tb = tb[(tb > ta[0]) & (tb < ta[-1])]
    if tb.size < min_cycles:
        raise MeasureError(f"{tb.size} paired crossings: fewer than {min_cycles}")
    k = np.searchsorted(ta, tb, side="right") - 1
    period = ta[k + 1] - ta[k]
    ph = 2 * np.pi * (tb - ta[k]) / period
    return float(np.degrees(np.angle(np.mean(np.exp(1j * ph)))))


def cycle_amplitude(t, v, min_cycles: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitude of v per cycle: ((max - min) / 2, cycle mid time) between rising crossings."""
    t, v = _check(t, v)
    tc = crossings(t, v, 0.0, rising=True)
    if tc.size < min_cycles + 1:
        raise MeasureError(f"{tc.size} rising crossings: fewer than {min_cycles + 1} for an amplitude")
    idx = np.searchsorted(t, tc)
    amp = np.empty(tc.size - 1)
    for i in range(tc.size - 1):
        seg = v[idx[i]:idx[i + 1] + 1]
        if seg.size < 3:
            raise MeasureError("a cycle holds fewer than three samples")
        amp[i] = 0.5 * (seg.max() - seg.min())
    return amp, 0.5 * (tc[:-1] + tc[1:])


def settled_amplitude(t, v, last_cycles: int = 20) -> float:
    """Mean per-cycle amplitude over the last last_cycles cycles."""
    amp, _ = cycle_amplitude(t, v, min_cycles=last_cycles)
    return float(amp[-last_cycles:].mean())


def time_to_amplitude(t, v, target: float) -> float:
    """First cycle-mid time from which the per-cycle amplitude stays at or above target.

    Raises MeasureError if the amplitude is below target at the end (never reached), or if
    target is not positive.
    """
    if not target > 0:
        raise MeasureError(f"target amplitude {target} is not positive")
    amp, tm = cycle_amplitude(t, v)
    low = np.nonzero(amp < target)[0]
    if low.size and low[-1] == amp.size - 1:
        raise MeasureError(f"amplitude {amp[-1]:.4g} at the end is below {target:.4g}")
    return float(tm[0] if low.size == 0 else tm[low[-1] + 1])


QUADRATURE_ORDER = ("i_p", "q_p", "i_n", "q_n")   # each leads the next by 90 degrees


def whole_cycle_mean(t, v, t_from: float, t_to: float) -> float:
    """Mean of a periodic v over the whole cycles that fit in [t_from, t_to]: between its
    first and last rising crossing of the window's mean there (a window mean over a part
    cycle is off by up to amplitude / (pi N) for N cycles).  Two passes."""
    t, v = _check(t, v)
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("fewer than ten samples in the window")
    level = float(v[sel].mean())
    for _ in range(2):
        tc = crossings(t, v, level, rising=True)
        tc = tc[(tc >= t_from) & (tc <= t_to)]
        if tc.size < 3:
            raise MeasureError(f"{tc.size} rising crossings in the window: fewer than 3")
        fine = np.linspace(tc[0], tc[-1], 64 * (tc.size - 1) + 1)
        level = float(np.trapezoid(np.interp(fine, t, v), fine) / (tc[-1] - tc[0]))
    return level


def neighbour_phase_errors(t, waves: dict, t_from: float, t_to: float,
                           min_cycles: int = 4) -> np.ndarray:
    """Deviation from 90 degrees of each neighbouring pair of the four single-ended phases.

    waves holds i_p, q_p, i_n, q_n (single-ended, any common mode).  Each is taken about its
    own mean over the whole cycles in [t_from, t_to] (whole_cycle_mean); the lead of each phase over the next in the order
    I+, Q+, I-, Q-, I+ (I+ leads Q+ by 90 in the wanted mode) is measured by phase_lead_deg
    over the window.  Returns the four deviations (lead - 90) in that order.  Raises
    MeasureError on a missing phase or too few cycles.
    """
    t = np.asarray(t, dtype=float)
    if not t_to > t_from:
        raise MeasureError("the window is empty")
    centred = {}
    for name in QUADRATURE_ORDER:
        if name not in waves:
            raise MeasureError(f"no waveform {name!r}")
        v = np.asarray(waves[name], dtype=float)
        _check(t, v)
        centred[name] = v - whole_cycle_mean(t, v, t_from, t_to)
    dev = []
    for a, b in zip(QUADRATURE_ORDER, QUADRATURE_ORDER[1:] + QUADRATURE_ORDER[:1]):
        dev.append(phase_lead_deg(t, centred[a], centred[b], t_from=t_from, t_to=t_to,
                                  min_cycles=min_cycles) - 90.0)
    return np.array(dev)


def worst_abs(values) -> float:
    """The value of largest magnitude, as its magnitude; raises on an empty or non-finite set."""
    v = np.asarray(values, dtype=float).ravel()
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite values to take the worst of")
    return float(np.max(np.abs(v)))


# ---------------------------------------------------------------------------------------------
# The phase sampler's code (osc_ph; rtl/lock_det.sv's header gives its meaning)

GRAY = (0b00, 0b01, 0b11, 0b10)   # osc_ph for the divide-by-2 state k = 0, 1, 2, 3


def sampled_codes(t, clk, bit0, bit1, threshold: float, t_from: float = 0.0,
                  before: float = 50e-12) -> list[tuple[float, int]]:
    """The phase sampler's 2-bit code as the logic's input register takes it: at each rising
    crossing of clk (after t_from) the bits' levels `before` seconds ahead of the edge.
    Returns [(edge time, code)], code = bit1 * 2 + bit0."""
    t, c = _check(t, clk)
    _, b0 = _check(t, bit0)
    _, b1 = _check(t, bit1)
    edges = crossings(t, c, threshold, rising=True)
    edges = edges[(edges > t_from) & (edges - before > t[0])]
    out = []
    for e in edges:
        v0 = float(np.interp(e - before, t, b0)) > threshold
        v1 = float(np.interp(e - before, t, b1)) > threshold
        out.append((float(e), int(v1) * 2 + int(v0)))
    return out


def gray_steps(codes) -> list[int]:
    """Each step between consecutive osc_ph codes (bit 1 * 2 + bit 0) as a state change: 0,
    +1 (the oscillator gains half a cycle), -1, or 2 (both bits changed: a jump of two
    states, whose direction is unknown)."""
    states = []
    for c in codes:
        if c not in GRAY:
            raise MeasureError(f"osc_ph code {c!r} is not a 2-bit code")
        states.append(GRAY.index(c))
    return [{0: 0, 1: 1, 3: -1, 2: 2}[(b - a) % 4] for a, b in zip(states[:-1], states[1:])]


def walk_span(steps) -> int:
    """The largest less the smallest of the running sum of the +-1 steps (jumps of 2 apart):
    a net travel of 2 or more states is a beat."""
    pos, lo, hi = 0, 0, 0
    for d in steps:
        if d in (1, -1):
            pos += d
            lo, hi = min(lo, pos), max(hi, pos)
    return hi - lo


def code_travel(codes) -> dict:
    """The Gray walk of a sequence of osc_ph codes: jumps (both bits changed), span
    (walk_span of the steps) and holds (no jump and a span of at most 1: the code keeps one
    value or dithers between two neighbours)."""
    steps = gray_steps(codes)
    jumps, span = steps.count(2), walk_span(steps)
    return dict(steps=steps, jumps=jumps, span=span, holds=jumps == 0 and span <= 1)


# ---------------------------------------------------------------------------------------------
# The two divider chains' edges (the bang-bang detector's inputs)

def edge_offset(t, ref, fb, threshold: float, t_from: float, t_to: float, period: float,
                min_edges: int = 8, tol: float = 0.02, max_spread: float = 0.1) -> dict:
    """The time from each rising edge of ref to fb's, over [t_from, t_to], as the circular
    mean modulo ref's period: in [0, period), so that an offset near 0 whose edges jitter
    across ref's edge reads near 0, not as a mean of 0 and a period.

    ref, fb: CMOS waveforms on t; threshold: the crossing level (vdd/2); period: the expected
    edge period (the comparison period), which ref's mean period must match within tol (one
    edge a period, every interval within tol of it, and fb the same); at least min_edges
    rising edges of ref in the window. max_spread: the largest distance (in periods) of a
    single offset from the mean; beyond it the two edges do not hold a fixed offset (not
    locked). Returns {'offset_s', 'spread_s' (the largest distance from the mean), 'edges',
    'period_s' (ref's mean period)}."""
    t, r = _check(t, ref)
    _, f = _check(t, fb)
    if not (period > 0 and t_to > t_from):
        raise MeasureError(f"period {period!r} or window [{t_from}, {t_to}] is not usable")
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window [{t_from:.4e}, {t_to:.4e}] s is not inside the waveform")
    tr = crossings(t, r, threshold, rising=True)
    tr = tr[(tr >= t_from) & (tr <= t_to)]
    tf = crossings(t, f, threshold, rising=True)
    tf = tf[(tf >= t_from - period) & (tf <= t_to + period)]
    if tr.size < min_edges:
        raise MeasureError(f"{tr.size} rising edges of ref in the window, fewer than {min_edges}")
    for name, e in (("ref", tr), ("fb", tf)):
        if e.size < 2 or np.any(np.abs(np.diff(e) / period - 1.0) > tol):
            raise MeasureError(f"{name}'s rising edges are not one a period of "
                               f"{period * 1e9:.4f} ns within {tol:.0%} in the window")
    per = float((tr[-1] - tr[0]) / (tr.size - 1))
    if abs(per / period - 1.0) > tol:
        raise MeasureError(f"ref's mean period {per * 1e9:.4f} ns is not {period * 1e9:.4f} ns")
    # the nearest fb edge to each ref edge, its delay modulo the period
    k = np.clip(np.searchsorted(tf, tr), 1, tf.size - 1)
    near = np.where(np.abs(tf[k] - tr) < np.abs(tf[k - 1] - tr), tf[k], tf[k - 1])
    ang = 2 * np.pi * np.mod(near - tr, per) / per
    m = np.mean(np.exp(1j * ang))
    if abs(m) < 1e-9:
        raise MeasureError("the offsets spread over the whole period: no mean")
    mean_ang = float(np.angle(m)) % (2 * np.pi)
    dev = np.abs((ang - mean_ang + np.pi) % (2 * np.pi) - np.pi) / (2 * np.pi)
    if np.max(dev) > max_spread:
        raise MeasureError(f"an offset lies {np.max(dev):.3f} periods from the mean (more than "
                           f"{max_spread}): the edges hold no fixed offset")
    return dict(offset_s=mean_ang / (2 * np.pi) * per, spread_s=float(np.max(dev) * per),
                edges=int(tr.size), period_s=per)


def sidebands(t, v, t0: float, t1: float, f_c: float, f_m: float, min_periods: int = 2) -> dict:
    """The sidebands of v at f_c - f_m and f_c + f_m against its carrier at f_c, in dBc, over
    the window [t0, t1] (both ends interpolated in), Hann-windowed as the lock bench's spur.

    The window must hold a whole number of periods of f_m (within 1e-6 of one), at least
    min_periods of them: then both sidebands and, when f_c is a whole multiple of f_m, the
    carrier fall on bins of the window, and the Hann window's side lobes take nothing of the
    carrier into the sidebands. Each line's amplitude is the windowed Fourier integral of the
    samples as they come (any time step, no resampling; the trapezoid rule), with the
    window's mean taken out first and the window's coherent gain of 1/2 divided out, so that
    a cosine of amplitude A at one of the three frequencies reads A. The rule's own floor
    follows the time step: a clean carrier reads some -82 to -91 dBc on a random uneven grid
    of about 40 points a carrier period (the closed loop's finest), about -106 at 100.
    Returns {'lower_dbc',
    'upper_dbc', 'worst_dbc' (the larger), 'carrier_v', 'lower_v', 'upper_v', 'periods'}."""
    t, v = _check(t, v)
    if not (f_c > f_m > 0):
        raise MeasureError(f"f_c {f_c!r} and f_m {f_m!r}: need f_c > f_m > 0")
    periods = (t1 - t0) * f_m
    if not (t1 > t0) or abs(periods - round(periods)) > 1e-6 or round(periods) < min_periods:
        raise MeasureError(f"sideband window of {periods:.6f} periods of {f_m / 1e6:.4f} MHz: "
                           f"not a whole number of at least {min_periods}")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window [{t0:.4e}, {t1:.4e}] s is not inside the waveform")
    t1 = min(t1, float(t[-1]))
    inner = (t > t0) & (t < t1)
    tw = np.r_[t0, t[inner], t1]
    vw = np.r_[np.interp(t0, t, v), v[inner], np.interp(t1, t, v)]
    span = t1 - t0
    hann = np.sin(np.pi * (tw - t0) / span) ** 2
    ac = vw - np.trapezoid(vw, tw) / span
    freqs = np.array([f_c - f_m, f_c, f_c + f_m])
    kernel = np.exp(-2j * np.pi * np.outer(freqs, tw - t0))
    lo, car, hi = np.abs(np.trapezoid(kernel * (hann * ac), tw, axis=1)) * 4.0 / span
    if not car > 0:
        raise MeasureError("no carrier in the sideband window")
    def dbc(a: float) -> float:
        return float(20.0 * np.log10(max(a, 1e-30) / car))
    return dict(lower_dbc=dbc(lo), upper_dbc=dbc(hi), worst_dbc=max(dbc(lo), dbc(hi)),
                carrier_v=float(car), lower_v=float(lo), upper_v=float(hi),
                periods=int(round(periods)))
