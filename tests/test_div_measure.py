"""Tests of the measurement functions of benches/blocks/div_tb.py on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np

import measure
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import div_tb as tb  # noqa: E402

F = 7.0e9
T = 1.0 / F


def _t(n_cycles=70, ppc=50, jitter=True):
    t = np.arange(int(n_cycles * ppc) + 1) / (F * ppc)
    if jitter:  # non-uniform steps, as a transient writes them
        rng = np.random.default_rng(3)
        t = t + rng.uniform(-0.2, 0.2, t.size) / (F * ppc)
        t[0] = 0.0
        t = np.sort(t)
    return t


def _square(t, period, duty=0.5, delay=0.0, lo=0.0, hi=1.2):
    ph = ((t - delay) / period) % 1.0
    return np.where(ph < duty, hi, lo)


# ---------------------------------------------------------------- crossings
def test_crossings_rise_and_fall_of_a_sine():
    t = _t(10)
    v = np.sin(2 * math.pi * F * t)
    r = tb.crossings(t, v, 0.0, "rise")
    f = tb.crossings(t, v, 0.0, "fall")
    assert r[0] == pytest.approx(1 * T, abs=T / 500)
    assert r[1] == pytest.approx(2 * T, abs=T / 500)
    assert f[0] == pytest.approx(0.5 * T, abs=T / 500)
    assert len(tb.crossings(t, v, 0.0, "both")) == len(r) + len(f)


def test_crossings_rejects_garbled_input():
    t = _t(5)
    v = np.sin(2 * math.pi * F * t)
    with pytest.raises(ValueError):
        tb.crossings(t, v[:-1], 0.0)
    with pytest.raises(ValueError):
        tb.crossings(t[::-1], v, 0.0)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        tb.crossings(t, bad, 0.0)
    with pytest.raises(ValueError):
        tb.crossings(t, v, 0.0, "up")
    with pytest.raises(ValueError):
        tb.crossings([], [], 0.0)


# ---------------------------------------------------------------- division ratio
@pytest.mark.parametrize("n", [2, 4, 32])
def test_division_ratio_counts_input_cycles(n):
    t = _t(4 * n + 2)
    vin = np.sin(2 * math.pi * F * t)
    vout = _square(t, n * T, delay=0.3 * T)
    assert tb.division_ratio(t, vin, vout, 0.0, 0.6) == n


def test_division_ratio_factor_two_is_seen():
    t = _t(70)
    vin = np.sin(2 * math.pi * F * t)
    assert tb.division_ratio(t, vin, _square(t, 16 * T, delay=0.3 * T), 0.0, 0.6) == 16
    assert tb.division_ratio(t, vin, _square(t, 32 * T, delay=0.3 * T), 0.0, 0.6) == 32


def test_division_ratio_raises_on_a_skipped_cycle():
    t = _t(70)
    vin = np.sin(2 * math.pi * F * t)
    # periods of 2, 2, 3, 2, ... input cycles: a divider that slips
    edges = np.cumsum([0.3, 2, 2, 3, 2, 2, 2, 2, 2, 2]) * T
    vout = np.zeros_like(t)
    for a in edges:
        vout[(t >= a) & (t < a + T)] = 1.2
    with pytest.raises(ValueError):
        tb.division_ratio(t, vin, vout, 0.0, 0.6)


def test_division_ratio_raises_without_output():
    t = _t(20)
    vin = np.sin(2 * math.pi * F * t)
    with pytest.raises(ValueError):
        tb.division_ratio(t, vin, np.zeros_like(t), 0.0, 0.6)


def test_cycles_per_period_starts_after_t0():
    t = _t(40)
    vin = np.sin(2 * math.pi * F * t)
    vout = _square(t, 4 * T, delay=0.3 * T)
    n = tb.cycles_per_period(t, vin, vout, 0.0, 0.6, t0=20 * T)
    assert np.all(n == 4) and 3 <= n.size <= 5


# ---------------------------------------------------------------- duty cycle
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_cycle_known(duty):
    t = _t(40)
    v = _square(t, 2 * T, duty=duty, delay=0.1 * T)
    assert tb.duty_cycle(t, v, 0.6) == pytest.approx(duty, abs=0.01)


def test_duty_cycle_sees_inverted_signal():
    t = _t(40)
    v = _square(t, 2 * T, duty=0.3, delay=0.1 * T)
    assert tb.duty_cycle(t, 1.2 - v, 0.6) == pytest.approx(0.7, abs=0.01)


def test_duty_cycle_raises_on_flat_signal():
    t = _t(10)
    with pytest.raises(ValueError):
        tb.duty_cycle(t, np.full_like(t, 1.2), 0.6)


# ---------------------------------------------------------------- delay
def test_edge_delay_known_shift():
    t = _t(40)
    vin = _square(t, 2 * T, delay=0.0)
    vout = _square(t, 2 * T, delay=0.37 * T)
    assert tb.edge_delay(t, vin, vout, 0.6, 0.6, t0=T) == pytest.approx(0.37 * T, abs=T / 100)


def test_edge_delay_rise_versus_fall_is_not_swapped():
    t = _t(40)
    vin = _square(t, 2 * T, duty=0.5, delay=0.0)
    # output rises 0.2 T after the input falls (an inverting stage)
    vout = 1.2 - _square(t, 2 * T, duty=0.5, delay=0.2 * T)
    fall_to_rise = tb.edge_delay(t, vin, vout, 0.6, 0.6, "fall", "rise", t0=T)
    rise_to_rise = tb.edge_delay(t, vin, vout, 0.6, 0.6, "rise", "rise", t0=T)
    assert fall_to_rise == pytest.approx(0.2 * T, abs=T / 100)
    assert rise_to_rise == pytest.approx(1.2 * T, abs=T / 100)


def test_edge_delay_twice_the_shift_is_seen():
    t = _t(40)
    vin = _square(t, 4 * T)
    d1 = tb.edge_delay(t, vin, _square(t, 4 * T, delay=0.4 * T), 0.6, 0.6, t0=T)
    d2 = tb.edge_delay(t, vin, _square(t, 4 * T, delay=0.8 * T), 0.6, 0.6, t0=T)
    assert d2 / d1 == pytest.approx(2.0, rel=0.03)


def test_edge_delay_raises_without_edges():
    t = _t(10)
    with pytest.raises(ValueError):
        tb.edge_delay(t, np.zeros_like(t), _square(t, 2 * T), 0.6, 0.6)


# ---------------------------------------------------------------- fundamental
def test_fundamental_amplitude_and_gain_ratio():
    t = _t(30)
    vin = 0.9 * np.cos(2 * math.pi * F * t)
    vout = 0.3 * np.cos(2 * math.pi * F * t - 0.5) + 0.1 * np.cos(2 * math.pi * 3 * F * t)
    a_in = tb.fundamental(t, vin, F, 20)
    a_out = tb.fundamental(t, vout, F, 20)
    assert abs(a_in) == pytest.approx(0.9, rel=3e-3)
    assert abs(a_out) / abs(a_in) == pytest.approx(1 / 3, rel=3e-3)
    assert np.angle(a_out / a_in) == pytest.approx(-0.5, abs=0.01)


def test_fundamental_raises_on_short_record():
    t = _t(5)
    with pytest.raises(ValueError):
        tb.fundamental(t, np.cos(2 * math.pi * F * t), F, 20)


# ---------------------------------------------------------------- chain counts
def _chain_waves(n_cycles=600, ratios=None):
    ratios = ratios or {"oo": 32, "clk_ctl": 64, "ro": 32, "ref_tick": 256}
    t = _t(n_cycles, ppc=20)
    w = {}
    for pre in ("o", "r"):
        w[pre + "i_p"] = 1.2 + 0.45 * np.sin(2 * math.pi * F * t)
        w[pre + "i_n"] = 1.2 - 0.45 * np.sin(2 * math.pi * F * t)
    for node, n in ratios.items():
        w[node] = _square(t, n * T, delay=0.3 * T) if n else np.zeros_like(t)
    return t, w


def test_chain_counts_right_ratios():
    t, w = _chain_waves()
    got = tb.chain_counts(t, w, 1.2, t0=10 * T)
    assert got == {"osc_fb": (32, True), "osc_clk_ctl": (64, True),
                   "ref_ref": (32, True), "ref_tick": (256, True)}


def test_chain_counts_sees_a_wrong_ratio_and_a_dead_output():
    t, w = _chain_waves(ratios={"oo": 32, "clk_ctl": 32, "ro": 16, "ref_tick": 0})
    got = tb.chain_counts(t, w, 1.2, t0=10 * T)
    assert got["osc_fb"] == (32, True)
    assert got["osc_clk_ctl"] == (32, False)
    assert got["ref_ref"] == (16, False)
    assert got["ref_tick"] == (0, False)


def test_chain_counts_sees_a_slip():
    t, w = _chain_waves()
    # one fb period of 33 input cycles: every later edge moves by one cycle
    edges = 0.3 * T + np.concatenate([np.arange(0, 8) * 32, 8 * 32 + 1 + np.arange(0, 10) * 32]) * T
    v = np.zeros_like(t)
    for a in edges:
        v[(t >= a) & (t < a + 16 * T)] = 1.2
    w["oo"] = v
    assert tb.chain_counts(t, w, 1.2, t0=0.0)["osc_fb"] == (0, False)


def test_margin_points_cover_the_target():
    for cn in ("tt", "slow", "fast"):
        assert tb.F_MARGIN[cn] >= tb.MARGIN_FACTOR * tb.F_FREE_MAX[cn]
    assert tb.F_LOW < 6.111e9


# ---------------------------------------------------------------- phase sampler
GRAY = [(0, 0), (0, 1), (1, 1), (1, 0)]      # (bit 1, bit 0) for states 0..3


def test_gray_steps_sees_up_down_and_two():
    assert tb.gray_steps([(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]) == [1, 1, 1, 1]
    assert tb.gray_steps([(0, 0), (1, 0), (1, 1)]) == [-1, -1]
    assert tb.gray_steps([(0, 0), (1, 1), (1, 1)]) == [2, 0]
    assert tb.gray_steps([(0, 1), (1, 0)]) == [2]


def test_gray_order_is_lock_dets():
    # rtl/lock_det.sv: 00 -> 01 -> 11 -> 10 -> 00 is +1 each
    assert [tb.GRAY_STATE[c] for c in GRAY] == [0, 1, 2, 3]


def test_walk_span():
    assert measure.walk_span([0, 0, 0]) == 0
    assert measure.walk_span([1, -1, 1, -1]) == 1
    assert measure.walk_span([1, 1, -1]) == 2
    assert measure.walk_span([2, 2]) == 0


def _samples(thetas, t0=0.0):
    """Samples one clk_ctl period apart whose codes are the states floor(theta) mod 4."""
    return [(t0 + i * tb.T_CTL, GRAY[int(math.floor(th)) % 4]) for i, th in enumerate(thetas)]


def _run_schedule(offset=0.3, flip=None):
    pts, segs = tb.ph_schedule(0.0)
    times = np.arange(0.5, segs[-1][2] / tb.T_CTL - 0.5) * tb.T_CTL
    samples = [(ts, GRAY[int(math.floor(tb.theta_at(pts, ts) + offset)) % 4]) for ts in times]
    if flip:
        samples = [(ts, flip(c)) for ts, c in samples]
    return tb.judge_phase(samples, segs)


def test_judge_phase_passes_a_right_walk():
    r = _run_schedule()
    assert r["steps_two"] == 0 and r["up_steps_up"] >= 4 and r["up_steps_down"] == 0
    assert r["down_steps_down"] >= 1 and r["down_steps_up"] == 0 and r["up_states"] == 4
    for h in ("hold_a", "hold_b", "hold_c"):
        assert r[f"{h}_samples"] >= 2 and r[f"{h}_span"] == 0
    assert tb.phase_ok(r) == 1


def test_judge_phase_fails_swapped_bits():
    # bits swapped: the walk runs the other way
    r = _run_schedule(flip=lambda c: (c[1], c[0]))
    assert r["up_steps_down"] >= 4 and tb.phase_ok(r) == 0


def test_judge_phase_fails_one_inverted_bit():
    r = _run_schedule(flip=lambda c: (c[0], 1 - c[1]))
    assert tb.phase_ok(r) == 0


def test_judge_phase_both_bits_inverted_only_shifts():
    r = _run_schedule(flip=lambda c: (1 - c[0], 1 - c[1]))
    assert tb.phase_ok(r) == 1


def test_judge_phase_sees_a_jump_and_a_drifting_hold():
    pts, segs = tb.ph_schedule(0.0)
    times = np.arange(0.5, segs[-1][2] / tb.T_CTL - 0.5) * tb.T_CTL
    th = [tb.theta_at(pts, ts) + 0.3 for ts in times]
    # a hold that drifts by two states: the sampler lost the phase
    a = next(i for i, ts in enumerate(times) if segs[0][1] <= ts < segs[0][2])
    th2 = list(th)
    th2[a + 1] += 1.0
    th2[a + 2] += 2.0
    r = tb.judge_phase([(ts, GRAY[int(math.floor(x)) % 4]) for ts, x in zip(times, th2)], segs)
    assert r["hold_a_span"] >= 2 and tb.phase_ok(r) == 0
    th3 = list(th)
    th3[a + 1] += 2.0
    r = tb.judge_phase([(ts, GRAY[int(math.floor(x)) % 4]) for ts, x in zip(times, th3)], segs)
    assert r["steps_two"] >= 1 and tb.phase_ok(r) == 0


def test_sampled_codes_reads_the_flops_and_their_sampling_edge():
    vdd = 1.2
    t = np.linspace(0, 40e-9, 40001)
    clk = _square(t, tb.T_CTL, delay=1e-9, hi=vdd)
    ref = _square(t, tb.T_CTL / 2, delay=1e-9, hi=vdd)
    w = {"clk_ctl": clk, "ro": ref, "osc_ph0": np.full_like(t, vdd), "osc_ph1": np.zeros_like(t)}
    out = tb.sampled_codes(t, w, vdd, 0.0)
    assert all(c == (0, 1) for _, c in out) and len(out) >= 2
    # each sampling edge is a falling edge of ref half a ref period before a clk_ctl edge
    for ts, _ in out:
        k = (ts - 1e-9 - tb.T_CTL / 4) / (tb.T_CTL / 2)
        assert k == pytest.approx(round(k), abs=1e-3)
    w["osc_ph0"] = np.full_like(t, 0.6)
    with pytest.raises(ValueError):
        tb.sampled_codes(t, w, vdd, 0.0)
