"""Oscillator start-up bench (signoff bench `osc`): rows coupling_ratio, stable_mode, startup.

Prints, at the corner of $SIGNOFF_HEADER (or $IRESCLK_CORNER outside signoff):
  coupling_ratio = x      the coupling pairs' tail current over the cross-coupled pairs', from
                          the tail devices' drain currents over the last cycles of a start-up
                          at the amplitude code in use (AMP_IN_USE: the code the amplitude
                          loop settles to at this corner, docs/results/osc.md)
  wrong_mode_starts = n   start-ups (of eight, at the reset codes: amplitude 28, bank 16)
                          that settle with I lagging Q
  failed_starts = n       start-ups that do not reach 90 % of the settled amplitude of a good
                          start within 200 ns (or that settle in no mode at all)

The deck is benches/blocks/qosc_tb.py's: qosc, both real tanks (coil, cap_bank, two
clk_wire each), tail_dac, bias_cgm, and the injection path gated off (inj_pair on I with
inj_dac, the dummy on Q, the incoming clock at its common mode), all from $SIGNOFF_NETLIST;
a missing block is an error.  The tanks' other loads (peak detectors, buffers; the same on
both tanks) are left out to keep the bench within its cost.
The eight start-ups differ in their initial condition: kicks of either polarity on the I
tank, the Q tank, both at once, and both in the wanted and in the unwanted order (a quarter
period apart), and sine bursts in either order.  Each runs T_SHORT; a start that is not
clearly good there (wrong mode, or below 90 % of the good amplitude at its end) runs again
for T_LONG, and is judged on that.
Measurement functions: benches/measure.py (tests in tests/test_osc_measure.py).
Exits non-zero when a simulation fails or no start gives a measurable oscillation.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))

import qosc_tb  # noqa: E402
import spice  # noqa: E402
from measure import (MeasureError, frequency, phase_lead_deg, settled_amplitude,  # noqa: E402
                     time_to_amplitude)

AMP_IN_USE = qosc_tb.AMP_IN_USE


def classify_start(t, vi, vq, good_amplitude: float, t_limit: float, fraction: float = 0.9,
                   settle_cycles: int = 10) -> dict:
    """One start-up: its mode (+1 wanted: I leads Q; -1 unwanted), time to fraction x
    good_amplitude, and whether it failed (no oscillation, or not there by t_limit)."""
    res = {"mode": 0, "t_full": float("inf"), "failed": True, "phase": float("nan")}
    try:
        amp_end = settled_amplitude(t, vi, settle_cycles)
        tail_from = t[-1] - settle_cycles / frequency(t, vi, t_from=t[-1] * 0.6)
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
T_SHORT = 5e-9         # first run of each start
T_LONG = 15e-9         # rerun of a start that is not clearly good at T_SHORT
T_RATIO = 5e-9         # the coupling-ratio run at the amplitude code in use


def main() -> int:
    c = spice.corner()
    workdir = Path(qosc_tb.RUN_DIR) / f"osc_{c['name']}"
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = spice.netlist_path(workdir)
    code = qosc_tb.RESET_AMP_CODE
    print(f"# corner {c['name']}, reset amp_code {code}, bank code {qosc_tb.BANK_MID}; "
          f"coupling ratio at amp_code {AMP_IN_USE[c['name']]}; {spice.netlist_source(netlist)}")

    def run(k, case, tstop):
        name, ki, kq, dq, burst, kv = case
        return qosc_tb.simulate(c, workdir, code=code, kick=(ki, kq, dq, burst), kick_v=kv,
                                tstop=tstop, netlist=netlist, name=f"start{k}_{name}",
                                loads=False, injection=True, window_cycles=10)

    r_ratio = qosc_tb.simulate(c, workdir, code=AMP_IN_USE[c["name"]], kick=(1, 0, 0.0),
                               tstop=T_RATIO, netlist=netlist, name="ratio", loads=False,
                               injection=True, window_cycles=10)
    ratio = r_ratio["coupling_ratio"]
    results = [run(k, case, T_SHORT) for k, case in enumerate(KICK_CASES)]
    good = [r["amp_i"] for r in results if r.get("phase", -1) > 0 and np.isfinite(r["amp_i"])]
    if not good:
        results = [run(k, case, T_LONG) for k, case in enumerate(KICK_CASES)]
        good = [r["amp_i"] for r in results if r.get("phase", -1) > 0 and np.isfinite(r["amp_i"])]
    good_amp = max(good) if good else float("nan")
    wrong = failed = 0
    for k, case in enumerate(KICK_CASES):
        r = results[k]
        cls = classify_start(r["t"], r["vi"], r["vq"], good_amp, T_LIMIT) if good else \
            {"mode": 0, "failed": True, "t_full": float("inf"), "phase": float("nan")}
        if (cls["mode"] <= 0 or cls["failed"]) and r["t"][-1] < T_LONG * 0.999:
            r = run(k, case, T_LONG)          # not clearly good at T_SHORT: judge it longer
            cls = classify_start(r["t"], r["vi"], r["vq"], good_amp, T_LIMIT) if good else cls
            if cls["mode"] > 0 and cls["failed"] and not np.isfinite(cls["t_full"]):
                # still below 90 % at T_LONG: judge it on the specification's whole 200 ns
                r = run(k, case, T_LIMIT)
                cls = classify_start(r["t"], r["vi"], r["vq"], good_amp, T_LIMIT)
        if cls["mode"] < 0:
            wrong += 1
        if cls["failed"] or cls["mode"] == 0:
            failed += 1
        print(f"# {case[0]}: I leads Q by {cls['phase']:.2f} deg, 90% amplitude at "
              f"{cls['t_full'] * 1e9:.2f} ns, f {r['freq'] / 1e9:.4f} GHz, "
              f"amplitude {r['amp_i']:.3f} V peak differential, run {r['t'][-1] * 1e9:.0f} ns")
    if not np.isfinite(ratio):
        raise MeasureError("no coupling ratio was measured")
    print(f"# at amp_code {AMP_IN_USE[c['name']]}: qosc supply {r_ratio['i_qosc'] * 1e3:.3f} mA, "
          f"tail_dac {r_ratio['i_dac'] * 1e3:.3f} mA, amplitude {r_ratio['amp_i']:.3f} V")
    print(f"coupling_ratio = {ratio:.4f}")
    print(f"wrong_mode_starts = {wrong}")
    print(f"failed_starts = {failed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, qosc_tb.DeckError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        sys.exit(1)
