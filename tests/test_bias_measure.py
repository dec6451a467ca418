"""Tests of the measurement functions of benches/blocks/bias_tb.py on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import bias_tb as tb  # noqa: E402

F = 7.0e9


def _t(n_cycles=30, ppc=50, jitter=False):
    t = np.arange(int(n_cycles * ppc) + 1) / (F * ppc)
    if jitter:  # non-uniform steps, as a transient writes them
        rng = np.random.default_rng(1)
        t = t + rng.uniform(-0.2, 0.2, t.size) / (F * ppc)
        t[0] = 0.0
        t = np.sort(t)
    return t


# ---------------------------------------------------------------- first_harmonic
def test_first_harmonic_amplitude_and_phase():
    t = _t(jitter=True)
    y = 0.3 + 1.5e-3 * np.cos(2 * math.pi * F * t + 0.7) + 0.2e-3 * np.cos(2 * math.pi * 3 * F * t)
    a = tb.first_harmonic(t, y, F, 20)
    assert abs(a) == pytest.approx(1.5e-3, rel=2e-3)
    assert np.angle(a) == pytest.approx(0.7, abs=5e-3)


def test_first_harmonic_of_square_is_four_over_pi():
    t = _t(ppc=400)
    y = np.sign(np.cos(2 * math.pi * F * t))
    assert abs(tb.first_harmonic(t, y, F, 20)) == pytest.approx(4 / math.pi, rel=1e-2)


def test_first_harmonic_sign_of_inverted_signal():
    t = _t()
    y = np.cos(2 * math.pi * F * t)
    a, b = tb.first_harmonic(t, y, F, 10), tb.first_harmonic(t, -y, F, 10)
    assert a.real > 0.99 and b.real < -0.99


def test_first_harmonic_rejects_bad_input():
    t = _t()
    with pytest.raises(ValueError):
        tb.first_harmonic(t, np.ones(t.size - 1), F, 5)
    with pytest.raises(ValueError):
        tb.first_harmonic(t, np.ones(t.size), F, 100)       # window longer than the data
    y = np.ones(t.size)
    y[5] = np.nan
    with pytest.raises(ValueError):
        tb.first_harmonic(t, y, F, 5)
    with pytest.raises(ValueError):
        tb.first_harmonic(t[::-1], np.ones(t.size), F, 5)


# ---------------------------------------------------------------- window_stats
def test_window_stats_mean_and_pp():
    t = _t()
    y = 0.8 + 2e-3 * np.sin(2 * math.pi * F * t)
    m, pp = tb.window_stats(t, y, t[50], t[-50])
    assert m == pytest.approx(0.8, abs=1e-5)
    assert pp == pytest.approx(4e-3, rel=1e-2)


def test_window_stats_outside_raises():
    t = _t()
    with pytest.raises(ValueError):
        tb.window_stats(t, np.ones(t.size), t[10], t[-1] + 1e-9)


# ---------------------------------------------------------------- input_capacitance
def test_input_capacitance_of_a_capacitor_with_loss():
    t = _t(jitter=True)
    c, g = 6e-15, 1e-5
    w = 2 * math.pi * F
    v = 1.2 + 0.45 * np.sin(w * t)
    i = c * 0.45 * w * np.cos(w * t) + g * 0.45 * np.sin(w * t)
    assert tb.input_capacitance(t, v, i, F, 20) == pytest.approx(c, rel=1e-2)
    # a current of the wrong sign (out of the node) gives a negative value, not a silent abs
    assert tb.input_capacitance(t, v, -i, F, 20) == pytest.approx(-c, rel=1e-2)


def test_input_capacitance_without_signal_raises():
    t = _t()
    with pytest.raises(ValueError):
        tb.input_capacitance(t, np.full(t.size, 1.2), np.zeros(t.size), F, 10)


# ---------------------------------------------------------------- crossing_amplitude
def test_crossing_amplitude_interpolates():
    amps = [0.2, 0.3, 0.4, 0.5]
    pk = [0.70, 0.77, 0.84, 0.91]
    assert tb.crossing_amplitude(amps, pk, 0.875) == pytest.approx(0.45, abs=1e-9)


def test_crossing_amplitude_rejects():
    with pytest.raises(ValueError):
        tb.crossing_amplitude([0.2, 0.3], [0.7, 0.8], 0.9)        # outside the range
    with pytest.raises(ValueError):
        tb.crossing_amplitude([0.2, 0.3, 0.4], [0.8, 0.7, 0.9], 0.75)  # not monotonic
    with pytest.raises(ValueError):
        tb.crossing_amplitude([0.2, 0.3], [0.7], 0.7)
    with pytest.raises(ValueError):
        tb.crossing_amplitude([0.2, 0.3], [0.7, float("nan")], 0.7)


# ---------------------------------------------------------------- slope_mv_per_10mv
def test_slope_per_10mv():
    amps = [0.2, 0.3, 0.4, 0.45, 0.5, 0.6]
    pk = [0.5 + 0.7 * a for a in amps]
    assert tb.slope_mv_per_10mv(amps, pk, 0.45) == pytest.approx(7.0, rel=1e-9)
    # a falling detector gives a negative slope
    assert tb.slope_mv_per_10mv(amps, [-p for p in pk], 0.45) == pytest.approx(-7.0, rel=1e-9)
    # between points
    assert tb.slope_mv_per_10mv(amps, pk, 0.35) == pytest.approx(7.0, rel=1e-9)


def test_slope_rejects():
    with pytest.raises(ValueError):
        tb.slope_mv_per_10mv([0.2, 0.3], [0.7, 0.8], 0.7)
    with pytest.raises(ValueError):
        tb.slope_mv_per_10mv([0.3, 0.2], [0.7, 0.8], 0.25)


# ---------------------------------------------------------------- settle_time
def test_settle_time_of_exponential():
    t = np.linspace(0, 100e-9, 10001)
    y = 50e-6 * (1 - np.exp(-t / 10e-9))
    # within 2 % of the final value after ln(50) time constants (final is 1-e^-10 of 50 uA)
    assert tb.settle_time(t, y, 0.02) == pytest.approx(10e-9 * math.log(50), rel=2e-3)


def test_settle_time_with_late_glitch():
    t = np.linspace(0, 100e-9, 1001)
    y = np.ones(t.size)
    y[700] = 0.5
    assert tb.settle_time(t, y, 0.02) == pytest.approx(t[701])


def test_settle_time_never_settles_raises():
    t = np.linspace(0, 1, 11)
    y = np.ones(11)
    y[-2] = 3.0
    y[-1] = 1.0
    tb.settle_time(t, y, 0.02)           # settles at the last sample: allowed
    with pytest.raises(ValueError):
        tb.settle_time(t, np.arange(11.0) + 1, 0.02, final=100.0)


# ---------------------------------------------------------------- worst_deviation_pct
def test_worst_deviation_both_orders():
    assert tb.worst_deviation_pct([49.0, 54.0], 50.0) == pytest.approx(8.0)
    assert tb.worst_deviation_pct([54.0, 49.0], 50.0) == pytest.approx(8.0)
    assert tb.worst_deviation_pct([45.0, 51.0], 50.0) == pytest.approx(-10.0)
    assert tb.worst_deviation_pct([51.0, 45.0], 50.0) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        tb.worst_deviation_pct([], 50.0)
    with pytest.raises(ValueError):
        tb.worst_deviation_pct([1.0, float("inf")], 50.0)


# ---------------------------------------------------------------- dac_linearity
def test_dac_linearity_ideal_and_error_both_orders():
    codes = [0, 1, 2, 4, 8, 16, 32, 63]
    ideal = [25.0 * c for c in codes]
    lsb, inl = tb.dac_linearity(codes, ideal)
    assert lsb == pytest.approx(25.0) and inl == pytest.approx(0.0, abs=1e-12)
    bad = list(ideal)
    bad[6] += 12.5          # code 32 half an LSB high
    bad[2] -= 25.0          # code 2 one LSB low: the worst
    assert tb.dac_linearity(codes, bad)[1] == pytest.approx(-1.0)
    assert tb.dac_linearity(codes[::-1], bad[::-1])[1] == pytest.approx(-1.0)
    # a sink measured with the other sign gives a negative LSB, not a silent abs
    assert tb.dac_linearity(codes, [-x for x in ideal])[0] == pytest.approx(-25.0)


def test_dac_linearity_rejects():
    with pytest.raises(ValueError):
        tb.dac_linearity([0, 1], [0.0])
    with pytest.raises(ValueError):
        tb.dac_linearity([3, 3], [1.0, 2.0])
    with pytest.raises(ValueError):
        tb.dac_linearity([0, 63], [5.0, 5.0])


# ---------------------------------------------------------------- read_wrdata
def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(pk) i(vip)\n 0 0.1 1e-6\n 1e-12 0.2 2e-6\n 1e-12 0.25 2.5e-6\n 2e-12 0.3 3e-6\n")
    d = tb.read_wrdata(p, ["v(pk)", "i(vip)"])
    assert list(d["time"]) == [0, 1e-12, 2e-12]
    assert list(d["v(pk)"]) == [0.1, 0.25, 0.3]       # the repeated time keeps its last sample
    with pytest.raises(ValueError):
        tb.read_wrdata(p, ["v(nothere)"])


def test_read_wrdata_garbled(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text(" time v(pk)\n 0 0.1\n 1e-12 oops\n")
    with pytest.raises(ValueError):
        tb.read_wrdata(p, ["v(pk)"])
    p.write_text(" time v(pk)\n 0 0.1\n 1e-12\n")
    with pytest.raises(ValueError):
        tb.read_wrdata(p, ["v(pk)"])
    p.write_text("")
    with pytest.raises(ValueError):
        tb.read_wrdata(p, ["v(pk)"])
    p.write_text(" time v(pk)\n 2e-12 0.1\n 1e-12 0.2\n")
    with pytest.raises(ValueError):
        tb.read_wrdata(p, ["v(pk)"])
    with pytest.raises(FileNotFoundError):
        tb.read_wrdata(tmp_path / "missing.txt", ["v(pk)"])


# ---------------------------------------------------------------- spread (mismatch samples)
def test_spread_known_samples():
    m, sd, pct = tb.spread([49.0, 50.0, 51.0])
    assert m == pytest.approx(50.0)
    assert sd == pytest.approx(1.0)          # sample deviation, n - 1
    assert pct == pytest.approx(2.0)


def test_spread_of_gaussian_draws():
    v = np.random.default_rng(7).normal(50.0, 1.5, 4000)
    m, sd, pct = tb.spread(v)
    assert m == pytest.approx(50.0, abs=0.1)
    assert sd == pytest.approx(1.5, rel=0.05)
    assert pct == pytest.approx(3.0, rel=0.05)


def test_spread_rejects():
    with pytest.raises(ValueError):
        tb.spread([50.0])                    # one sample
    with pytest.raises(ValueError):
        tb.spread([50.0, float("nan")])
    with pytest.raises(ValueError):
        tb.spread([50.0, 50.0, 50.0])        # mismatch did not act
    with pytest.raises(ValueError):
        tb.spread([-1.0, 1.0])               # zero mean


# ---------------------------------------------------------------- overshoot_pct
def test_overshoot_of_damped_step():
    t = np.linspace(0, 10, 2001)
    y = 50.0 * (1 - np.exp(-t) * np.cos(3 * t))
    assert tb.overshoot_pct(y) == pytest.approx(
        (y.max() - y[-1]) / y[-1] * 100, rel=1e-9)
    assert tb.overshoot_pct(y) > 10


def test_overshoot_monotonic_is_zero_and_rejects():
    assert tb.overshoot_pct(np.linspace(0, 50, 100)) == 0.0
    with pytest.raises(ValueError):
        tb.overshoot_pct([0.0, 0.0])
    with pytest.raises(ValueError):
        tb.overshoot_pct([1.0])


# ---------------------------------------------------------------- mismatch_header
HEAD = """* tt
.lib /k/cornerMOSlv.lib mos_tt
.lib /k/cornerMOShv.lib mos_tt
.lib /k/cornerRES.lib res_typ
.lib /k/cornerCAP.lib cap_typ
.lib /k/cornerHBT.lib hbt_typ
.lib /k/cornerDIO.lib dio_tt
.temp 27
"""


def test_mismatch_header_sections_and_seed():
    h = tb.mismatch_header(HEAD, 5)
    lines = h.splitlines()
    assert lines[0] == ".option seed=5"
    for sec in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert sec in h
    assert ".lib /k/cornerDIO.lib dio_tt" in lines      # the diode file has no mismatch section
    assert "_mismatch_mismatch" not in tb.mismatch_header(h, 5)


def test_mismatch_header_rejects():
    with pytest.raises(ValueError):
        tb.mismatch_header(HEAD, 0)
    with pytest.raises(ValueError):
        tb.mismatch_header(HEAD, 1.5)
    with pytest.raises(ValueError):
        tb.mismatch_header("* nothing\n.temp 27\n", 1)
