"""Tests of the margin search of benches/blocks/div_margin.py on predicates and signals with
known answers (no simulation)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import div_margin as dm  # noqa: E402
import div_tb as tb  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "div_margin"
G = 1e9


def _below(edge):
    """A chain that divides below edge (Hz) and not at or above it, counting its calls."""
    calls = []

    def ok(f):
        calls.append(f)
        return f < edge
    return ok, calls


# ------------------------------------------------------------------ bisect_edge
def test_bisect_edge_finds_a_known_edge_to_the_resolution():
    ok, calls = _below(8.73 * G)
    lo, hi, steps = dm.bisect_edge(ok, 7.0 * G, 13.4 * G, 50e6)
    assert (lo, hi) == (pytest.approx(8.70 * G), pytest.approx(8.75 * G))
    assert steps == 7 and len(calls) == 7          # 6.4 GHz / 128 = 50 MHz: seven halvings
    assert all(abs(f / 50e6 - round(f / 50e6)) < 1e-9 for f in calls)   # on the grid


def test_bisect_edge_downward_for_a_low_edge():
    # divides above 5.33 GHz: the passing end is the upper one
    lo, hi, _ = dm.bisect_edge(lambda f: f > 5.33 * G, 7.0 * G, 5.0 * G, 50e6)
    assert lo == pytest.approx(5.35 * G) and hi == pytest.approx(5.30 * G)


def test_bisect_edge_at_a_grid_point_and_in_both_orders_of_a_step_away():
    # an edge exactly on a grid point: that point fails (f < edge passes)
    lo, hi, _ = dm.bisect_edge(lambda f: f < 8.0 * G - 1.0, 7.0 * G, 9.0 * G, 50e6)
    assert hi == pytest.approx(8.0 * G) and lo == pytest.approx(7.95 * G)
    # a bracket one step wide asks nothing
    ok, calls = _below(1e12)
    assert dm.bisect_edge(ok, 7.0 * G, 7.05 * G, 50e6)[2] == 0 and calls == []


def test_bisect_edge_odd_bracket_ends_and_resolution_factor():
    # 150 MHz wide: three grid steps, at most two asks
    lo, hi, steps = dm.bisect_edge(lambda f: f < 7.12 * G, 7.0 * G, 7.15 * G, 50e6)
    assert (lo, hi) == (pytest.approx(7.10 * G), pytest.approx(7.15 * G)) and 1 <= steps <= 2
    # a factor of 2 in the resolution is seen
    lo2, hi2, _ = dm.bisect_edge(lambda f: f < 8.73 * G, 7.0 * G, 13.4 * G, 100e6)
    assert hi2 - lo2 == pytest.approx(100e6)


def test_bisect_edge_bad_input_and_step_count_limit():
    with pytest.raises(ValueError):
        dm.bisect_edge(lambda f: True, 7.0 * G, 7.01 * G, 50e6)     # the ends coincide on the grid
    with pytest.raises(ValueError):
        dm.bisect_edge(lambda f: True, 7.0 * G, 8.0 * G, 0.0)
    with pytest.raises(ValueError):
        dm.bisect_edge(lambda f: True, float("nan"), 8.0 * G, 50e6)
    with pytest.raises(dm.SearchError):
        dm.bisect_edge(lambda f: f < 8.73 * G, 7.0 * G, 13.4 * G, 50e6, max_steps=3)


# ----------------------------------------------------------------------- search
def test_search_cases_from_file():
    cases = json.loads((CASES / "search_cases.json").read_text())
    assert len(cases) >= 5
    for c in cases:
        fe_edge, ch_edge = c["fe_edge_ghz"] * G, c["chain_edge_ghz"] * G
        s = dm.search(lambda f: f < fe_edge, lambda f: f < ch_edge, 7.0 * G, c["top_ghz"] * G, 50e6)
        assert s["pass_f"] / G == pytest.approx(c["pass_ghz"]), c["name"]
        want_fail = c["fail_ghz"]
        assert (s["fail_f"] or 0.0) / G == pytest.approx(want_fail), c["name"]
        # the whole chain was run at both ends of the edge it reports
        runs = dict(s["chain_runs"])
        assert runs[s["pass_f"]] is True, c["name"]
        if s["fail_f"] is not None:
            assert runs[s["fail_f"]] is False, c["name"]
        assert dm.contradictions(s["chain_runs"], s["pass_f"], s["fail_f"] or math.inf) == []


def test_search_front_end_failing_at_the_lower_bracket_fails():
    with pytest.raises(dm.SearchError):
        dm.search(lambda f: False, lambda f: True)


def test_search_whole_chain_failing_at_the_lower_bracket_fails():
    with pytest.raises(dm.SearchError):
        dm.search(lambda f: f < 8.73 * G, lambda f: False)


def test_search_low():
    s = dm.search_low(lambda f: f > 5.33 * G)
    assert s["pass_f"] == pytest.approx(5.35 * G) and s["fail_f"] == pytest.approx(5.30 * G)
    s = dm.search_low(lambda f: True)
    assert s["fail_f"] is None and s["pass_f"] == pytest.approx(dm.F_BOTTOM) and len(s["chain_runs"]) == 1
    with pytest.raises(dm.SearchError):
        dm.search_low(lambda f: False)


def test_contradictions_both_sides_and_directions():
    runs = [(7.0 * G, True), (8.0 * G, False), (8.5 * G, True), (9.0 * G, False), (8.45 * G, True)]
    bad = dm.contradictions(runs, 8.45 * G, 8.5 * G)
    assert bad == [(8.0 * G, False), (8.5 * G, True)]
    # a low edge: passing above, failing below
    runs = [(7.0 * G, True), (5.0 * G, False), (5.5 * G, False), (6.0 * G, True)]
    assert dm.contradictions(runs, 5.6 * G, 5.55 * G) == []
    assert dm.contradictions(runs, 5.2 * G, 5.15 * G) == [(5.5 * G, False)]


def test_margin_pct():
    assert dm.margin_pct(8.0 * G, 7.90218 * G) == pytest.approx(1.2379, abs=1e-3)
    assert dm.margin_pct(7.5 * G, 8.0 * G) == pytest.approx(-6.25)
    with pytest.raises(ValueError):
        dm.margin_pct(8.0 * G, 0.0)


def test_swing_side_is_half_the_peak_differential():
    assert dm.swing_side("slow", "osc") == pytest.approx(1.1302 / 2)
    assert dm.swing_side("fast", "osc_low") == pytest.approx(0.8581 / 2)
    assert dm.swing_side("tt", "ref") is None
    for cn in ("tt", "slow", "fast"):      # the lowest swing is the lowest
        assert dm.TANK_SWING[cn]["lowest"] < dm.TANK_SWING[cn]["code0"]
    with pytest.raises(ValueError):
        dm.swing_side("typ", "osc")
    with pytest.raises(ValueError):
        dm.swing_side("tt", "fb")


def test_the_deck_carries_the_swing():
    c = tb.corner_dict("slow")
    deck = tb.chain_deck(c, None, 8.0e9, 120, 640, "x", ("osc",), amp=0.5651)
    assert "sin(1.14 0.5651 8000000000.0 0 0 0)" in deck
    assert "sin(1.14 0.5651 8000000000.0 0 0 180)" in deck
    deck = tb.chain_deck(c, None, 8.0e9, 120, 640, "x", ("osc",))
    assert "sin(1.14 0.45 " in deck                          # div_tb's own figures unchanged


def test_clock_source_refuses_a_period_without_a_flat_top():
    assert "pulse(" in tb.clock_source(11.8e9)
    with pytest.raises(ValueError):
        tb.clock_source(12.5e9)


# ------------------------------------------------------------ front_end_divides
def _front_end_waves(f=8.0e9, n=dm.FE_CYCLES, skip_at=None, ppc=50):
    """Waves of an ideal front end: a differential sine in, square waves at /2, /4, /8 (d, t1,
    t2) with their edges after the input's rising crossings; skip_at swallows one input cycle
    in the divider from that time on (a /2 that drops a cycle)."""
    T = 1.0 / f
    t = np.arange(int(n * ppc) + 1) * T / ppc
    vin = 0.5 * np.sin(2 * math.pi * f * (t - 0.1 * T))
    cyc = np.floor((t - 0.1 * T) / T + 0.05)       # input rising edges counted
    if skip_at is not None:
        cyc = np.where(t > skip_at, cyc + 1, cyc)
    d = np.where((cyc // 1) % 2 < 1, 0.3, -0.3)
    c = np.where(d > 0, 1.14, 0.0)
    t1 = np.where((cyc // 2) % 2 < 1, 1.14, 0.0)
    t2 = np.where((cyc // 4) % 2 < 1, 1.14, 0.0)
    w = {"in_p": 1.14 + vin / 2, "in_n": 1.14 - vin / 2, "d_p": 0.9 + d / 2, "d_n": 0.9 - d / 2,
         "c": c, "t1": t1, "t2": t2}
    return t, w


def test_fe_divides_known_chain_and_a_skipped_cycle():
    f = 8.0e9
    t, w = _front_end_waves(f)
    t0 = tb.N_START / f
    assert tb.front_end_divides(t, w, 1.14, t0) is True
    t, w = _front_end_waves(f, skip_at=t[-1] - 20 / f)
    assert tb.front_end_divides(t, w, 1.14, t0) is False


def test_fe_divides_fails_on_missing_or_garbled_waves():
    f = 8.0e9
    t, w = _front_end_waves(f)
    t0 = tb.N_START / f
    bad = dict(w, t1=np.full_like(w["t1"], 1.14))      # a stage that never toggles
    assert tb.front_end_divides(t, bad, 1.14, t0) is False
    bad = dict(w, t2=w["t2"][:-5])                     # a column of the wrong length
    assert tb.front_end_divides(t, bad, 1.14, t0) is False
    with pytest.raises(KeyError):
        tb.front_end_divides(t, {k: v for k, v in w.items() if k != "c"}, 1.14, t0)


def test_main_refuses_bad_arguments(tmp_path):
    for argv in (["--corners", "typ"], ["--chains", "fb"], ["--only", "middle"], ["--res-mhz", "0"]):
        with pytest.raises(SystemExit) as e:
            dm.main(argv + ["--workdir", str(tmp_path)])
        assert e.value.code != 0
