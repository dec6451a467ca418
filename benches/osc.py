"""Oscillator start-up bench (signoff bench `osc`) and its measurements.

Prints, at the corner that signoff (or $IRESCLK_CORNER) names:
  coupling_ratio = x      the coupling pairs' tail current over the cross-coupled pairs', read
                          from the tail devices' drain currents at the reset amplitude code
  wrong_mode_starts = n   start-ups (of eight) that settle with I lagging Q
  failed_starts = n       start-ups that do not reach 90% of the settled amplitude of a good
                          start within 200 ns (or that settle in no mode at all)

The eight start-ups differ in their initial condition: kicks of either polarity on the I
tank, the Q tank, both at once, and both in the wanted and in the unwanted order (a quarter
period apart), with the tanks, tail DAC and bias stand-in of benches/blocks/qosc_tb.py.

Measurement functions here (each with a known-answer test in tests/test_osc_measure.py):
frequency from crossings, I-to-Q phase, per-cycle amplitude and the time to reach a fraction
of the settled amplitude.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402,F401


def phase_lead_deg(t, v_a, v_b, t_from: float | None = None, min_cycles: int = 4) -> float:
    """How far v_a leads v_b, in degrees in (-180, 180], from their rising zero crossings.

    Each rising crossing of v_b after t_from is paired with the last rising crossing of v_a
    before it; the lead is 360 * (t_b - t_a) / T with T the local period of v_a.  The result
    is the circular mean.  Positive: v_a leads (its edge comes first by less than half a
    period).  Raises MeasureError with fewer than min_cycles pairs.
    """
    ta = crossings(t, v_a, 0.0, rising=True)
    tb = crossings(t, v_b, 0.0, rising=True)
    if t_from is not None:
        ta = ta[ta >= t_from]
        tb = tb[tb >= t_from]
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
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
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


def classify_start(t, vi, vq, good_amplitude: float, t_limit: float, fraction: float = 0.9,
                   settle_cycles: int = 20) -> dict:
    """One start-up: its mode (+1 wanted: I leads Q; -1 unwanted), time to fraction x
    good_amplitude, and whether it failed (no oscillation, or not there by t_limit)."""
    res = {"mode": 0, "t_full": float("inf"), "failed": True, "phase": float("nan")}
    try:
        amp_end = settled_amplitude(t, vi, settle_cycles)
        tail_from = t[-1] - settle_cycles / frequency(t, vi, t_from=t[-1] * 0.7)
        ph = phase_lead_deg(t, vi, vq, t_from=tail_from)
    except MeasureError:
        return res
    res["phase"] = ph
    res["mode"] = 1 if ph > 0 else -1
    res["amplitude"] = amp_end
    try:
        res["t_full"] = time_to_amplitude(t, vi, fraction * good_amplitude)
    except MeasureError:
        return res
    res["failed"] = res["t_full"] > t_limit
    return res


# ---------------------------------------------------------------------------------------------
# the signoff bench

KICK_CASES = [
    # (name, I polarity, Q polarity, Q delay in periods after I, burst cycles, amplitude V)
    ("i_step_pos", +1, 0, 0.0, 0, 0.5),
    ("q_step_neg", 0, -1, 0.0, 0, 0.5),
    ("iq_step_same", +1, +1, 0.0, 0, 0.5),
    ("iq_step_opposite", +1, -1, 0.0, 0, 0.5),
    ("iq_step_wanted_order", +1, +1, 0.25, 0, 0.5),
    ("iq_step_unwanted_order", +1, +1, -0.25, 0, 0.5),
    ("iq_burst_wanted_order", +1, +1, 0.25, 10, 1.5),
    ("iq_burst_unwanted_order", +1, +1, -0.25, 10, 1.5),
]
T_LIMIT = 200e-9       # the specification's start-up limit
T_SHORT = 60e-9        # first run; a start that is not clearly good there is rerun to T_LONG
T_LONG = 240e-9


def main() -> int:
    from blocks import qosc_tb
    import spice

    c = spice.corner()
    workdir = Path(qosc_tb.RUN_DIR) / f"osc_{c['name']}"
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = spice.netlist_path(workdir)
    code = qosc_tb.RESET_AMP_CODE
    print(f"# corner {c['name']}, reset amp_code {code}, bank code {qosc_tb.BANK_MID}")

    def run(k, case, tstop):
        name, ki, kq, dq, burst, kv = case
        return qosc_tb.simulate(c, workdir, code=code, kick=(ki, kq, dq, burst), kick_v=kv,
                                tstop=tstop, netlist=netlist, name=f"start{k}_{name}")

    results = [run(k, case, T_SHORT) for k, case in enumerate(KICK_CASES)]
    ratio = results[0]["coupling_ratio"]
    good = [r["amp_i"] for r in results if r.get("phase", -1) > 0 and np.isfinite(r["amp_i"])]
    if not good:
        # no start settled in the wanted mode in the short window: judge all on the long one
        results = [run(k, case, T_LONG) for k, case in enumerate(KICK_CASES)]
        good = [r["amp_i"] for r in results if r.get("phase", -1) > 0 and np.isfinite(r["amp_i"])]
    good_amp = max(good) if good else float("nan")
    wrong = failed = 0
    for k, case in enumerate(KICK_CASES):
        r = results[k]
        cls = classify_start(r["t"], r["vi"], r["vq"], good_amp, T_LIMIT) if good else \
            {"mode": 0, "failed": True, "t_full": float("inf"), "phase": float("nan")}
        if (cls["mode"] <= 0 or cls["failed"]) and r["t"][-1] < T_LONG * 0.999:
            r = run(k, case, T_LONG)          # not clearly good at 60 ns: judge it at 240 ns
            cls = classify_start(r["t"], r["vi"], r["vq"], good_amp, T_LIMIT) if good else cls
        if cls["mode"] < 0:
            wrong += 1
        if cls["failed"] or cls["mode"] == 0:
            failed += 1
        print(f"# {case[0]}: I leads Q by {cls['phase']:.2f} deg, 90% amplitude at "
              f"{cls['t_full'] * 1e9:.2f} ns, f {r['freq'] / 1e9:.4f} GHz, "
              f"amplitude {r['amp_i']:.3f} V peak differential, run {r['t'][-1] * 1e9:.0f} ns")
    if not np.isfinite(ratio):
        raise MeasureError("no coupling ratio was measured")
    print(f"# qosc supply {results[0]['i_qosc'] * 1e3:.3f} mA, tail_dac {results[0]['i_dac'] * 1e3:.3f} mA")
    print(f"coupling_ratio = {ratio:.4f}")
    print(f"wrong_mode_starts = {wrong}")
    print(f"failed_starts = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
