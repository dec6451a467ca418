"""Measurement helpers for the sizing tables (benches/tables/sweep.py).

Pure functions on arrays: no simulator here, so tests/test_tables.py checks each one on a
signal with a known answer.  Every helper raises ValueError on an input it cannot measure
(too short, not finite, no crossings) rather than returning a guess.
"""
from __future__ import annotations

import math

import numpy as np

# Diffusion lengths of a finger layout: 0.34 um at the two ends, 0.38 um (the kit's own
# shared-diffusion length) for each diffusion shared between two fingers.
END_DIFF_UM = 0.34
SHARED_DIFF_UM = 0.38


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 3:
        raise ValueError("need two 1-D arrays of equal length, at least 3 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase strictly")
    return t, v


def diffusion(w_um: float, ng: int) -> dict[str, float]:
    """Junction areas (m^2) and perimeters (m) of a MOS of total width w_um in ng fingers.

    Regions alternate source/drain starting with source; the two end regions are
    END_DIFF_UM long, the shared ones SHARED_DIFF_UM.  A perimeter is the full outline
    of each region, 2*(wf + length), summed over the regions of that terminal.
    """
    if ng < 1 or int(ng) != ng or not w_um > 0:
        raise ValueError(f"bad device: w={w_um} ng={ng}")
    ng = int(ng)
    wf = w_um / ng
    lengths = [END_DIFF_UM] + [SHARED_DIFF_UM] * (ng - 1) + [END_DIFF_UM]
    src = lengths[0::2]
    drn = lengths[1::2]
    um2, um = 1e-12, 1e-6
    return dict(
        as_=wf * sum(src) * um2, ad=wf * sum(drn) * um2,
        ps=sum(2 * (wf + x) for x in src) * um, pd=sum(2 * (wf + x) for x in drn) * um,
    )


def mos_geometry(w_um: float, ng: int = 1) -> str:
    """Instance parameters w= ng= ad= as= pd= ps= (no l=) for a kit MOS line."""
    d = diffusion(w_um, ng)
    return (f"w={w_um:.4g}u ng={ng} ad={d['ad']:.4e} as={d['as_']:.4e} "
            f"pd={d['pd']:.4e} ps={d['ps']:.4e}")


def ft_hz(gm: float, cgg_total: float) -> float:
    """Transit frequency gm / (2 pi Cgg), Cgg the total gate capacitance (F)."""
    if not (math.isfinite(gm) and math.isfinite(cgg_total)) or cgg_total <= 0 or gm < 0:
        raise ValueError(f"bad gm={gm} or cgg={cgg_total}")
    return gm / (2 * math.pi * cgg_total)


def crossings(t, v, level: float = 0.0, direction: int = +1) -> np.ndarray:
    """Times where v crosses level (direction +1 rising, -1 falling), linearly interpolated.

    A sample sitting exactly on the level counts with the sample after it."""
    t, v = _series(t, v)
    if direction not in (+1, -1):
        raise ValueError("direction is +1 or -1")
    s = (v - level) * direction
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    t0, t1, s0, s1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 + (t1 - t0) * (-s0) / (s1 - s0)


def edge_delays(t, vin, vout, level_in: float = 0.0, level_out: float = 0.0,
                direction: int = +1, invert: bool = False) -> np.ndarray:
    """Delay from each input edge (direction) to the first output edge after it.

    invert=True pairs an input edge with the opposite output edge (an inverting stage).
    The last input edge without a following output edge is dropped; raises when no pair."""
    tin = crossings(t, vin, level_in, direction)
    tout = crossings(t, vout, level_out, -direction if invert else direction)
    if tin.size == 0 or tout.size == 0:
        raise ValueError("no edges to pair")
    j = np.searchsorted(tout, tin, side="left")
    ok = j < tout.size
    if not np.any(ok):
        raise ValueError("no output edge follows an input edge")
    d = tout[j[ok]] - tin[ok]
    # a later input edge must not come before the output edge it is paired with
    nxt = np.append(tin[1:], np.inf)[ok]
    d = d[tout[j[ok]] <= nxt]
    if d.size == 0:
        raise ValueError("output edges do not follow input edges one for one")
    return d


def fundamental(t, v, f: float, t_start: float, n_cycles: int, points_per_cycle: int = 256) -> complex:
    """Complex amplitude of v at frequency f over n_cycles whole cycles from t_start.

    v ~ Re(A exp(j 2 pi f t)) returns A (so |A| is the peak amplitude)."""
    t, v = _series(t, v)
    if not f > 0 or n_cycles < 1 or int(n_cycles) != n_cycles:
        raise ValueError("need f > 0 and a whole number of cycles")
    t_end = t_start + n_cycles / f
    if t_start < t[0] or t_end > t[-1] * (1 + 1e-12):
        raise ValueError("window outside the waveform")
    n = int(n_cycles) * points_per_cycle
    tu = t_start + np.arange(n) / (points_per_cycle * f)
    vu = np.interp(tu, t, v)
    return complex(2 * np.mean(vu * np.exp(-2j * np.pi * f * tu)))


def peak_to_peak(t, v, f: float, t_start: float, n_cycles: int) -> float:
    """Mean over whole cycles of each cycle's (max - min)."""
    t, v = _series(t, v)
    if not f > 0 or n_cycles < 1:
        raise ValueError("need f > 0 and at least one cycle")
    if t_start < t[0] or t_start + n_cycles / f > t[-1] * (1 + 1e-12):
        raise ValueError("window outside the waveform")
    pp = []
    for k in range(int(n_cycles)):
        a, b = t_start + k / f, t_start + (k + 1) / f
        m = (t >= a) & (t <= b)
        if np.count_nonzero(m) < 4:
            raise ValueError("too few samples in a cycle")
        pp.append(v[m].max() - v[m].min())
    return float(np.mean(pp))


def transitions(t, v, lo: float, hi: float) -> list[tuple[float, int]]:
    """Full logic transitions with hysteresis: (time, +1/-1) each time v goes from below lo
    to above hi (or back).  The time is the last crossing of (lo+hi)/2 before the far
    threshold is reached.  The state starts from the first sample outside (lo, hi)."""
    t, v = _series(t, v)
    if not lo < hi:
        raise ValueError("need lo < hi")
    mid = 0.5 * (lo + hi)
    out = []
    state = 0
    last_mid = None
    for i in range(1, t.size):
        if (v[i - 1] - mid) * (v[i] - mid) < 0 or (v[i] == mid):
            last_mid = t[i - 1] + (t[i] - t[i - 1]) * (mid - v[i - 1]) / (v[i] - v[i - 1]) \
                if v[i] != v[i - 1] else t[i]
        if state == 0:
            if v[i] >= hi:
                state = 1
            elif v[i] <= lo:
                state = -1
        elif state == -1 and v[i] >= hi:
            out.append((last_mid if last_mid is not None else t[i], +1))
            state = 1
        elif state == 1 and v[i] <= lo:
            out.append((last_mid if last_mid is not None else t[i], -1))
            state = -1
    return out


def divides_by_two(t, clk, out, vdd: float, t_start: float, n_cycles: int) -> bool:
    """True when, over n_cycles clock periods from the first rising clock edge after t_start,
    the output makes exactly one full transition (20% to 80% of vdd or back) in each
    period, alternating in direction: a divide-by-2.  Raises if the clock itself does not
    give n_cycles + 1 rising edges there."""
    t, clk = _series(t, clk)
    _, out = _series(t, out)
    edges = crossings(t, clk, 0.5 * vdd, +1)
    edges = edges[edges >= t_start]
    if edges.size < n_cycles + 1:
        raise ValueError(f"clock gives {edges.size} rising edges after t_start, need {n_cycles + 1}")
    edges = edges[: n_cycles + 1]
    tr = transitions(t, out, 0.2 * vdd, 0.8 * vdd)
    times = np.array([x[0] for x in tr])
    dirs = np.array([x[1] for x in tr])
    sel = (times >= edges[0]) & (times < edges[-1])
    times, dirs = times[sel], dirs[sel]
    if times.size != n_cycles:
        return False
    per = np.searchsorted(edges, times, side="right") - 1
    if not np.array_equal(per, np.arange(n_cycles)):
        return False
    return bool(np.all(dirs[1:] == -dirs[:-1]))


def clock_to_output(t, clk, out, vdd: float, t_start: float) -> tuple[float, float]:
    """Mean delay from a rising clock edge (vdd/2) to the output's rising and its falling
    full transitions (vdd/2), over the transitions after t_start; (rise, fall) in s."""
    t, clk = _series(t, clk)
    _, out = _series(t, out)
    edges = crossings(t, clk, 0.5 * vdd, +1)
    tr = [x for x in transitions(t, out, 0.2 * vdd, 0.8 * vdd) if x[0] >= t_start]
    rise, fall = [], []
    for tt, d in tr:
        k = np.searchsorted(edges, tt, side="right") - 1
        if k < 0:
            continue
        (rise if d > 0 else fall).append(tt - edges[k])
    if not rise or not fall:
        raise ValueError("output has no rising or no falling transition after t_start")
    return float(np.mean(rise)), float(np.mean(fall))
