"""The reference-stop bench's own measurements (benches/ref_stop.py) on signals with known
answers, and bad inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import ref_stop  # noqa: E402
import spice  # noqa: E402

VDD = 1.2


def square(t, period, t_stop=None, t0=0.0):
    """A rail-to-rail square wave of `period` from t0, held at its level from t_stop on."""
    tt = t if t_stop is None else np.minimum(t, t_stop)
    return VDD * (np.floor((tt - t0) / (period / 2)) % 2)


def test_level_changes_counts_both_ways_in_the_window():
    t = np.linspace(0, 100e-9, 20001)
    v = square(t, 20e-9)                         # a change every 10 ns: 10, 20, ... 90 ns
    assert ref_stop.level_changes(t, v, VDD / 2, 0.0, 95e-9) == 9
    assert ref_stop.level_changes(t, v, VDD / 2, 25e-9, 65e-9) == 4     # 30, 40, 50, 60
    # twice the rate gives twice the count (a factor of 2 is caught)
    assert ref_stop.level_changes(t, square(t, 10e-9), VDD / 2, 25e-9, 65e-9) == 8
    held = square(t, 20e-9, t_stop=45e-9)
    assert ref_stop.level_changes(t, held, VDD / 2, 45e-9 + 1e-12, 100e-9) == 0


def test_level_changes_rejects_an_empty_window_and_garbled_input():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        ref_stop.level_changes(t, square(t, 2e-9), VDD / 2, 5e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        ref_stop.level_changes(t, square(t, 2e-9)[:-1], VDD / 2, 0.0, 10e-9)
    bad = square(t, 2e-9)
    bad[3] = np.nan
    with pytest.raises(measure.MeasureError):
        ref_stop.level_changes(t, bad, VDD / 2, 0.0, 10e-9)


@pytest.mark.parametrize("text,want", [("0", "common"), ("1", "held"), ("0.0", "common"),
                                       (" held ", "held"), ("COMMON", "common")])
def test_stop_mode_reads_numbers_and_names(text, want):
    assert ref_stop.stop_mode(text) == want


@pytest.mark.parametrize("text", [None, "", "2", "-1", "0.5", "stopped"])
def test_stop_mode_rejects_anything_else(text):
    with pytest.raises(spice.SimulationError):
        ref_stop.stop_mode(text)


def test_clock_points_stop_to_the_common_mode_and_held():
    p, n = ref_stop.clock_points(1e-9, "common", f=7e9)
    assert p[-1] == pytest.approx((7 / 7e9 + 25e-12 / 0.6 / 2, 0.8))
    assert n[-1][1] == pytest.approx(0.8)
    # the trapezoid's levels and its 20-80 % edge: 0 to 100 % in 25 ps / 0.6
    assert p[0] == (0.0, pytest.approx(0.55)) and p[1] == (pytest.approx(25e-12 / 0.6), pytest.approx(1.05))
    ph, nh = ref_stop.clock_points(1e-9, "held", f=7e9)
    assert ph[-1] == (pytest.approx(1e-9), pytest.approx(0.55))
    assert nh[-1] == (pytest.approx(1e-9), pytest.approx(1.05))
    # 7 whole cycles: 4 points each after the first
    assert len(ph) == 1 + 4 * 7 and len(p) == len(ph) + 1
    times = [x for x, _ in p]
    assert all(b > a for a, b in zip(times, times[1:]))
    with pytest.raises(ValueError):
        ref_stop.clock_points(1.07e-9, "held", f=7e9)       # not the end of a whole cycle


def waves(t_stop=45e-9, t_after=80e-9, runs_on=False, tick_period=None, gate_s=1.5e-9):
    """Waves of a chain that divides by 32 and 256 until t_stop, then holds (or runs on at
    twice the rate), on a 1 ps grid of the bench's length."""
    t = np.arange(0.0, t_stop + t_after + 1e-12, 2e-12)
    f_in = ref_stop.F_IN
    vin = np.sin(2 * np.pi * f_in * t)
    stop = None if runs_on else t_stop
    # ref: a rising edge every 32 input cycles (its rises at the input's rising zero crossings)
    tr = t + 1e-13
    ref = square(tr, 32 / f_in, t_stop=stop, t0=-16 / f_in + 0.25 / f_in)
    tick = square(tr, tick_period or 256 / f_in, t_stop=stop, t0=-128 / f_in + 1e-9)
    if runs_on:
        after = t > t_stop
        ref = np.where(after, square(t, 16 / f_in), ref)
        tick = np.where(after, square(t, 128 / f_in), tick)
    dd = 0.3 * np.sin(2 * np.pi * 3.5e9 * t)
    ok = np.where((t > 1e-9) & (t < t_stop + gate_s), VDD, 0.0)
    return {"time": t, "v(ref_p)": 0.8 + 0.25 * vin, "v(ref_n)": 0.8 - 0.25 * vin,
            "v(ref)": ref, "v(ref_tick)": tick, "v(xrchain.d_p)": 1.0 + dd / 2,
            "v(xrchain.d_n)": 1.0 - dd / 2, "v(xrchain.ok)": ok}


def test_analyse_a_chain_that_holds_and_one_that_runs_on():
    held = ref_stop.analyse(waves(), VDD)
    assert held["tick_changes"] == 0 and held["ref_edges_after"] == 0
    assert held["gate_ns"] == pytest.approx(1.5, abs=0.01)
    assert ref_stop.analyse(waves(gate_s=3e-9), VDD)["gate_ns"] == pytest.approx(3.0, abs=0.01)
    assert held["tick_changes_before"] >= 2
    assert held["div_swing_after_v"] == pytest.approx(0.6, abs=0.01)
    on = ref_stop.analyse(waves(runs_on=True), VDD)
    # running on at twice the rate: a level change every 128 / 14 GHz = 9.14 ns over 60 ns
    assert on["tick_changes"] in (6, 7) and on["ref_edges_after"] in (26, 27)


def test_analyse_refuses_a_run_cut_short_or_a_chain_that_did_not_run():
    w = waves()
    cut = {k: v[: len(v) // 2] for k, v in w.items()}
    with pytest.raises(measure.MeasureError):
        ref_stop.analyse(cut, VDD)
    still = dict(w, **{"v(ref_tick)": np.zeros_like(w["time"])})
    with pytest.raises(measure.MeasureError):
        ref_stop.analyse(still, VDD)
    # ref_det's ok never up, or never down after the stop
    for ok in (np.zeros_like(w["time"]), np.full_like(w["time"], VDD)):
        with pytest.raises(measure.MeasureError):
            ref_stop.analyse(dict(w, **{"v(xrchain.ok)": ok}), VDD)
    # a ref that divides by 16 before the stop: not the chain's 32
    bad = dict(w, **{"v(ref)": square(w["time"] + 1e-13, 16 / ref_stop.F_IN, t_stop=45e-9,
                                      t0=-8 / ref_stop.F_IN)})
    with pytest.raises(measure.MeasureError):
        ref_stop.analyse(bad, VDD)


def test_deck_holds_the_chain_its_loads_and_the_stopping_clock(tmp_path):
    text = ref_stop.deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.2, "held")
    assert "xrchain ref_p ref_n ref ref_tick" in text and "bias_cgm" in text
    assert " bbpfd" in text and " osc_ph" in text and "sg13g2_inv_1" in text
    assert "rsrc_p src_p ref_p 50" in text and "rsrc_n src_n ref_n 50" in text
    assert ".tran" in text and "wrdata stop.txt" in text
