"""Known-answer tests of the quadrature monitor bench's measurements (benches/blocks/qmon_tb.py)."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("qmon_tb", ROOT / "benches" / "blocks" / "qmon_tb.py")
q = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(q)
MeasureError = q.MeasureError

F0 = 7.0e9


def _square_product(phase_deg, n_cycles=8, per_cycle=7200):
    """sign(cos(wt)) x sign(cos(wt - phase)): two ideal square waves phase degrees apart."""
    t = np.arange(n_cycles * per_cycle + 1) / (F0 * per_cycle)
    lo = np.sign(np.cos(2 * np.pi * F0 * t))
    rf = np.sign(np.cos(2 * np.pi * F0 * t - np.radians(phase_deg)))
    return t, lo * rf


@pytest.mark.parametrize("phase_deg", [84.0, 90.0, 96.0, 30.0, 150.0])
def test_mixer_average_of_two_square_waves(phase_deg):
    # analytic: the product of two +-1 square waves phi apart averages to 1 - 2 phi / pi
    t, y = _square_product(phase_deg)
    expect = 1 - 2 * np.radians(phase_deg) / np.pi
    got = q.window_mean(t, y, t[0], t[-1])
    assert got == pytest.approx(expect, abs=2e-3)


def test_square_wave_quadrature_error_sign_and_size():
    # Q lagging by 90 + e: average -2 e / pi (e in radians); +6 and -6 degrees give opposite signs
    _, y_pos = _square_product(96.0)
    _, y_neg = _square_product(84.0)
    t, _ = _square_product(90.0)
    m_pos = q.window_mean(t, y_pos, t[0], t[-1])
    m_neg = q.window_mean(t, y_neg, t[0], t[-1])
    assert m_pos == pytest.approx(-2 * np.radians(6) / np.pi, abs=2e-3)
    assert m_neg == pytest.approx(+2 * np.radians(6) / np.pi, abs=2e-3)


def test_window_mean_of_a_ramp_and_partial_window():
    t = np.linspace(0, 1, 101)
    assert q.window_mean(t, 3 * t, 0.2, 0.6) == pytest.approx(1.2, rel=1e-9)
    assert q.window_mean(t, 3 * t, 0.205, 0.6) == pytest.approx(3 * 0.4025, rel=1e-9)


def test_window_mean_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        q.window_mean(t, t, 0.6, 0.2)            # reversed
    with pytest.raises(MeasureError):
        q.window_mean(t, t, 0.5, 1.5)            # outside
    with pytest.raises(MeasureError):
        q.window_mean(t, t[:-1], 0.1, 0.2)       # unequal lengths
    y = t.copy()
    y[3] = np.nan
    with pytest.raises(MeasureError):
        q.window_mean(t, y, 0.1, 0.9)
    with pytest.raises(MeasureError):
        q.window_mean(t[::-1], t, 0.1, 0.9)      # time decreasing


def test_line_fit_slope_and_offset_both_signs():
    e = np.array([-6, -3, 0, 3, 6.0])
    assert q.line_fit(e, 0.5e-3 * e - 15e-3) == pytest.approx((0.5e-3, -15e-3))
    assert q.line_fit(e, -0.5e-3 * e + 2e-3) == pytest.approx((-0.5e-3, 2e-3))
    with pytest.raises(MeasureError):
        q.line_fit([1.0], [2.0])
    with pytest.raises(MeasureError):
        q.line_fit([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(MeasureError):
        q.line_fit([1.0, 2.0], [2.0])


def test_balance_code_on_a_falling_and_a_rising_dac():
    codes = np.arange(64)
    falling = -(codes - 32) * 0.7e-3          # the DAC's part at the comparator, V
    # a signal of +2.1 mV is cancelled 3 codes above 32
    assert q.balance_code(2.1e-3, falling) == pytest.approx(35.0)
    assert q.balance_code(-1.05e-3, falling) == pytest.approx(30.5)
    rising = -falling
    assert q.balance_code(2.1e-3, rising) == pytest.approx(29.0)


def test_balance_code_rejects_out_of_range_and_garbled():
    falling = -(np.arange(64) - 32) * 0.7e-3
    with pytest.raises(MeasureError):
        q.balance_code(30e-3, falling)           # beyond the DAC's reach
    bent = falling.copy()
    bent[10] = bent[12]
    with pytest.raises(MeasureError):
        q.balance_code(0.0, bent)                # not monotonic
    with pytest.raises(MeasureError):
        q.balance_code(np.nan, falling)
    with pytest.raises(MeasureError):
        q.balance_code(0.0, [1.0])


def test_dac_lsb_and_inl():
    codes = np.arange(64)
    d = -(codes - 32) * 0.7e-3
    lsb, inl = q.dac_lsb_and_inl(d)
    assert lsb == pytest.approx(-0.7e-3)
    assert inl == pytest.approx(0.0, abs=1e-9)
    d2 = d.copy()
    d2[20] += 0.35e-3                            # half an LSB off at one code
    assert q.dac_lsb_and_inl(d2)[1] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        q.dac_lsb_and_inl(np.zeros(64))


def test_reading_is_half_the_code_difference():
    # swap 0 reads +G e + off, swap 1 reads -G e + off: the offset cancels
    off, per_deg = -20.0, 0.65                   # codes, codes per degree
    for e in (-6.0, 3.0, 6.0):
        c0 = 32 + off + per_deg * e
        c1 = 32 + off - per_deg * e
        assert q.reading_deg(c0, c1, 1 / per_deg) == pytest.approx(e)
    # swapping the two readings flips the sign (a swapped-state mistake shows)
    assert q.reading_deg(30.0, 34.0, 1.0) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        q.reading_deg(30.0, 34.0, 0.0)
    with pytest.raises(MeasureError):
        q.reading_deg(np.nan, 34.0, 1.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_of_an_exponential_step(sign):
    tau, amp, tol = 5e-9, 20e-3, 0.1e-3
    t = np.linspace(0, 100e-9, 200001)
    t_step = 10e-9
    y = np.where(t < t_step, 0.0, sign * amp * (1 - np.exp(-(t - t_step) / tau)))
    got = q.settling_time(t, y, t_step, sign * amp, tol)
    assert got == pytest.approx(tau * np.log(amp / tol), rel=1e-3)


def test_settling_time_rejects_unsettled_and_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    y = t / 10e-9
    with pytest.raises(MeasureError):
        q.settling_time(t, y, 1e-9, 0.0, 0.01)   # still moving at the end
    with pytest.raises(MeasureError):
        q.settling_time(t, y, 1e-9, 1.0, 0.0)    # zero tolerance
    with pytest.raises(MeasureError):
        q.settling_time(t, y, 20e-9, 1.0, 0.1)   # step outside
    assert q.settling_time(t, np.ones_like(t), 1e-9, 1.0, 0.1) == 0.0


def test_running_mean_removes_a_whole_cycle_ripple():
    t = np.linspace(0, 10e-9, 70001)
    y = 0.3 + 0.1 * np.sin(2 * np.pi * F0 * t)
    tk, m = q.running_mean(t, y, 1 / F0 * 7)
    assert tk[0] == pytest.approx(1e-9, abs=1e-12)
    assert np.max(np.abs(m - 0.3)) < 1e-5
    with pytest.raises(MeasureError):
        q.running_mean(t, y, 0.0)
    with pytest.raises(MeasureError):
        q.running_mean(t, y, 20e-9)


def test_worst_abs_in_both_orders():
    assert q.worst_abs([0.2, -0.9, 0.5]) == pytest.approx(0.9)
    assert q.worst_abs([0.5, -0.9, 0.2][::-1]) == pytest.approx(0.9)
    assert q.worst_abs([-0.1, 0.7]) == pytest.approx(0.7)
    assert q.worst_abs([0.7, -0.1]) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        q.worst_abs([])
    with pytest.raises(MeasureError):
        q.worst_abs([0.1, np.nan])


def test_read_dac_rejects_a_short_or_garbled_sweep(tmp_path):
    with pytest.raises(MeasureError):
        q.read_dac(tmp_path / "missing.txt")
    p = tmp_path / "short.txt"
    p.write_text("0 0.45 0.45\n1 0.44 0.46\n")
    with pytest.raises(MeasureError):
        q.read_dac(p)
    p.write_text("".join(f"{k} 0.45 x\n" for k in range(64)))
    with pytest.raises(MeasureError):
        q.read_dac(p)
    p.write_text("".join(f"{k} {0.45 - 1e-3 * (k - 32)} {0.45 + 1e-3 * (k - 32)}\n" for k in range(64)))
    d, cm = q.read_dac(p)
    assert d[32] == 0.0
    assert d[33] == pytest.approx(-2e-3)
    assert cm[0] == pytest.approx(0.45)
