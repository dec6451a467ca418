"""Known-answer tests of the tail_dac bench's measurements (benches/blocks/dac_tail_tb.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import dac_tail_tb as tb  # noqa: E402
from measure import MeasureError  # noqa: E402

NET = """* x
.subckt tail_dac a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u m=32
XM2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1 a vss cap_cmim w=10u l=10u
Cw_a a vss 1f
Rw_a a b 2
.ends tail_dac
.subckt other a
XM9 a a 0 0 sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_count_instances_counts_kit_devices_once_each():
    assert tb.count_instances(NET) == {"mos": 2, "passive": 1, "total": 3}
    assert tb.count_instances(NET, "other")["total"] == 1


def test_count_instances_missing_or_open_raises():
    with pytest.raises(ValueError):
        tb.count_instances(NET, "nosuch")
    with pytest.raises(ValueError):
        tb.count_instances(".subckt tail_dac a\nXM1 a a 0 0 sg13_lv_nmos w=1u l=1u\n")


def test_rename_subckt():
    out = tb.rename_subckt(NET, "tail_dac", "tail_dac_ref")
    assert ".subckt tail_dac_ref a b" in out and ".ends tail_dac_ref" in out
    assert ".subckt other" in out
    with pytest.raises(ValueError):
        tb.rename_subckt(NET, "nosuch", "x")


def test_worst_relative_picks_the_worst_in_both_orders():
    ref = {0: 2.0, 1: 4.0, 2: 8.0}
    new = {0: 2.2, 1: 4.0, 2: 7.6}        # +10% at 0, -5% at 2
    assert tb.worst_relative(ref, new) == (pytest.approx(0.10), 0)
    assert tb.worst_relative(new, ref)[1] == 0
    new2 = {0: 2.02, 1: 4.0, 2: 6.0}      # -25% at 2 is the worst
    assert tb.worst_relative(ref, new2) == (pytest.approx(0.25), 2)


def test_worst_relative_bad_input_raises():
    with pytest.raises(ValueError):
        tb.worst_relative({0: 1.0}, {1: 1.0})
    with pytest.raises(ValueError):
        tb.worst_relative({0: 0.0}, {0: 1.0})
    with pytest.raises(ValueError):
        tb.worst_relative({}, {})


T = np.linspace(0, 20e-9, 4001)


def first_order(t, t0, x0, x1, tau):
    return np.where(t < t0, x0, x1 + (x0 - x1) * np.exp(-(t - t0) / tau))


def test_step_settling_first_order_known_time():
    x = first_order(T, 2e-9, 40e-6, 50e-6, 1e-9)
    r = tb.step_settling(T, x, 2e-9, 20e-9, tol=0.01)
    # |x - x1| / x1 = 0.2 exp(-t / tau) falls to 1% at tau * ln(20)
    assert r["settle"] == pytest.approx(1e-9 * np.log(20), rel=0.02)
    assert r["step"] == pytest.approx(10e-6, rel=1e-3)
    assert r["low"] == pytest.approx(0.2, rel=0.01) and r["high"] == pytest.approx(0, abs=1e-6)
    down = tb.step_settling(T, first_order(T, 2e-9, 50e-6, 40e-6, 1e-9), 2e-9, 20e-9)
    assert down["step"] < 0 and down["high"] == pytest.approx(0.25, rel=0.01)


def test_step_settling_glitch_counts_below_the_final_value():
    x = np.full_like(T, 40e-6)
    x[(T > 3e-9) & (T < 4e-9)] = 10e-6     # a dip to a quarter for 1 ns
    r = tb.step_settling(T, x, 2e-9, 20e-9)
    assert r["low"] == pytest.approx(0.75, rel=1e-6)
    assert r["settle"] == pytest.approx(2e-9, abs=1e-11)


def test_step_settling_bad_input_raises():
    x = first_order(T, 2e-9, 1.0, 2.0, 1e-9)
    with pytest.raises(MeasureError):
        tb.step_settling(T, x[:-1], 2e-9, 20e-9)
    with pytest.raises(MeasureError):
        tb.step_settling(T, x, 1e-9, 20e-9)          # no window before the step
    with pytest.raises(MeasureError):
        tb.step_settling(T, np.zeros_like(T), 2e-9, 20e-9)
    y = x.copy()
    y[100] = np.nan
    with pytest.raises(MeasureError):
        tb.step_settling(T, y, 2e-9, 20e-9)


def test_peak_to_peak_known_and_window():
    v = 0.5 + 0.01 * np.sin(2 * np.pi * 14e9 * T)
    v[T < 5e-9] += 0.3                               # start-up excursion outside the window
    assert tb.peak_to_peak(T, v, 5e-9) == pytest.approx(0.02, rel=0.01)
    assert tb.peak_to_peak(T, v, 0.0) > 0.3
    with pytest.raises(MeasureError):
        tb.peak_to_peak(T, v[:-1], 5e-9)
    with pytest.raises(MeasureError):
        tb.peak_to_peak(T, v, 30e-9)
