"""benches/chains.py: the period count of the chains' row and its deck."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import chains  # noqa: E402
import measure  # noqa: E402

T_IN = 1.0 / chains.F_IN


def edges_every(ratio: int, n: int, t_first: float) -> np.ndarray:
    return t_first + np.arange(n) * ratio * T_IN


def test_right_divider_has_no_wrong_period():
    t0, t1 = 0.0, 192 * T_IN
    e = edges_every(4, 48, 0.3 * T_IN)
    assert chains.period_errors(e, 4, t0, t1, T_IN) == (0, 48)


def test_edge_next_to_an_input_crossing_is_not_a_wrong_period():
    # jitter of a few ps around a multiple of the input period: lengths stay within half a period
    t0, t1 = 0.0, 192 * T_IN
    e = edges_every(4, 48, 1e-15) + np.resize([0.0, 2e-12], 48)
    assert chains.period_errors(e, 4, t0, t1, T_IN)[0] == 0


def test_dropped_edges_count_as_wrong_or_missing():
    t0, t1 = 0.0, 192 * T_IN
    e = edges_every(4, 48, 0.3 * T_IN)
    kept = np.delete(e, [10, 20, 30])            # three edges lost: three periods of 8
    wrong, due = chains.period_errors(kept, 4, t0, t1, T_IN)
    assert due == 48 and wrong == 3 + 3


def test_no_edge_at_all_is_every_period_wrong():
    assert chains.period_errors(np.array([]), 32, 0.0, 192 * T_IN, T_IN) == (6, 6)


def test_divide_by_three_is_wrong():
    e = edges_every(3, 64, 0.2 * T_IN)
    wrong, _ = chains.period_errors(e, 4, 0.0, 192 * T_IN, T_IN)
    assert wrong > 40


def test_deck_holds_the_bias_both_chains_and_their_loads(tmp_path):
    text = chains.deck(tmp_path / "h.spice", tmp_path / "c.spice", 1.14)
    for part in ("bias_cgm", "osc_chain", "ref_chain", "bbpfd", "osc_ph", "peak_det", "sa_cmp",
                 "qmon_gate", "sg13g2_inv_1", "lbond_d", "xcdd"):
        assert part in text, part
    assert "ib_cml vddd 0 osc_chain" in text and "ib_cml vddd 0 ref_chain" in text


def waves(vdd=1.14, ib_end=0.590):
    t = np.linspace(0, (chains.N_START + chains.N_COUNT) * T_IN, 20000)
    w = {"time": t,
         "v(i_p)": vdd + 0.45 * np.sin(2 * np.pi * chains.F_IN * t + 0.1),
         "v(i_n)": vdd - 0.45 * np.sin(2 * np.pi * chains.F_IN * t + 0.1),
         "v(ref_p)": 0.8 + 0.25 * np.sin(2 * np.pi * chains.F_IN * t + 0.2),
         "v(ref_n)": 0.8 - 0.25 * np.sin(2 * np.pi * chains.F_IN * t + 0.2),
         "v(ib_cml)": np.linspace(0.590, ib_end, t.size), "v(vddd)": np.full(t.size, vdd)}
    for pre in ("xochain", "xrchain"):
        w[f"v({pre}.d_p)"] = 0.8 + 0.2 * np.sin(np.pi * chains.F_IN * t)
        w[f"v({pre}.d_n)"] = 0.8 - 0.2 * np.sin(np.pi * chains.F_IN * t)
    for _, net, _, ratio in chains.OUTPUTS:
        w[f"v({net})"] = vdd / 2 + vdd / 2 * np.sign(np.sin(2 * np.pi * chains.F_IN / ratio * t + 0.05))
    return w


def test_analyse_right_chains():
    figs = chains.analyse(waves(), 1.14)
    assert figs["wrong_periods"] == 0
    assert figs["ref_ref_due"] == chains.N_COUNT // 32


def test_analyse_fails_when_the_bias_moves():
    with pytest.raises(measure.MeasureError, match="bias"):
        chains.analyse(waves(ib_end=0.60), 1.14)


def test_analyse_fails_on_a_short_run():
    w = waves()
    keep = w["time"] < 0.5 * w["time"][-1]
    with pytest.raises(measure.MeasureError, match="short"):
        chains.analyse({k: v[keep] for k, v in w.items()}, 1.14)


def test_decoupling_comes_from_the_top_level():
    lines = chains.decoupling_lines()
    assert [ln.split()[0] for ln in lines] == list(chains.DECOUPLING_NAMES)
    assert all(" vss" not in ln for ln in lines)
    with pytest.raises(chains.spice.SimulationError, match="xrdd"):
        chains.decoupling_lines("xcda vdd vss cap_cmim\nxcdb vdd d vss cap_cmim\nxrda d vss vss rsil\n"
                                "xcdd vddd vss cap_cmim\nxcde vddd e cap_cmim\n")
