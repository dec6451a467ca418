"""Measurement functions of benches/blocks/pfd_tb.py on signals with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import pfd_tb as m  # noqa: E402


def ramp_wave():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    return t, v


def test_crossings_rise_and_fall():
    t = np.linspace(0, 4, 4001)
    v = np.sin(2 * np.pi * t)               # rises through 0.5 at 1/12 + k, falls at 5/12 + k
    r = m.crossings(t, v, 0.5, "rise")
    f = m.crossings(t, v, 0.5, "fall")
    assert np.allclose(r, np.arange(4) + 1 / 12, atol=1e-4)
    assert np.allclose(f, np.arange(4) + 5 / 12, atol=1e-4)


def test_crossings_garbled_raises():
    with pytest.raises(ValueError):
        m.crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(ValueError):
        m.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        m.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        m.crossings([0, 1, 2], [0, 1, 2], 0.5, "up")


def test_sample_and_logic_levels():
    t, v = ramp_wave()
    s = m.sample(t, v, [1e-9, 4e-9, 8e-9])
    assert list(m.logic_levels(s, 1.2)) == [0, 1, 0]
    with pytest.raises(ValueError):
        m.sample(t, v, [11e-9])
    with pytest.raises(ValueError):
        m.logic_levels([0.0, 0.6, 1.2], 1.2)     # 0.6 V is no CMOS level
    with pytest.raises(ValueError):
        m.logic_levels([], 1.2)


def test_switch_point_known_answer_and_order():
    x = np.array([-4.0, -2.0, -1.0, 1.0, 2.0, 4.0]) + 0.5
    d = (x > 0.0).astype(int)
    r = m.switch_point(x, d)
    assert r["lo"] == pytest.approx(-0.5) and r["hi"] == pytest.approx(1.5)
    assert r["point"] == pytest.approx(0.5) and r["mixed"] == 0.0
    # the same data in reverse order gives the same answer
    r2 = m.switch_point(x[::-1], d[::-1])
    assert r2 == r


def test_switch_point_mixed_region():
    x = [-3, -2, -1, 0, 1, 2, 3]
    d = [0, 0, 1, 0, 1, 1, 1]               # non-monotonic between -1 and 0
    r = m.switch_point(x, d)
    assert r["mixed"] == pytest.approx(1.0)
    assert r["point"] == pytest.approx(-0.5)


def test_switch_point_sign_swap_and_garbage_raise():
    x = [-2, -1, 1, 2]
    with pytest.raises(ValueError):
        m.switch_point(x, [1, 1, 0, 0])      # reversed sign is caught
    with pytest.raises(ValueError):
        m.switch_point(x, [0, 0, 0, 0])      # never switches
    with pytest.raises(ValueError):
        m.switch_point(x, [0, 2, 1, 1])
    with pytest.raises(ValueError):
        m.switch_point(x, [0, 1, 1])


def test_delays_known_and_missing():
    d = m.delays([1.0, 5.0], [1.3, 2.0, 5.7], window=1.0)
    assert np.allclose(d, [0.3, 0.7])
    with pytest.raises(ValueError):
        m.delays([1.0, 5.0], [1.3], window=1.0)  # no edge after 5.0
    with pytest.raises(ValueError):
        m.delays([1.0], [3.0], window=1.0)       # edge outside the window


def test_regen_fit_and_metastable_width():
    tau, a = 30e-12, 200e-12
    od = np.array([1e-2, 1e-3, 1e-4])
    tr = a - tau * np.log(od)
    ft, fa = m.regen_fit(od, tr)
    assert ft == pytest.approx(tau, rel=1e-9) and fa == pytest.approx(a, rel=1e-9)
    # reversed order gives the same fit; a doubled tau is not accepted as the answer
    ft2, _ = m.regen_fit(od[::-1], tr[::-1])
    assert ft2 == pytest.approx(tau, rel=1e-9)
    assert not math.isclose(m.regen_fit(od, a - 2 * tau * np.log(od))[0], tau, rel_tol=0.1)
    # width where t_res exceeds t_avail: |x| < exp((a - t_avail)/tau), full width twice that
    w = m.metastable_width(tau, a, a + tau * 5)
    assert w == pytest.approx(2 * math.exp(-5))
    with pytest.raises(ValueError):
        m.regen_fit([1e-3, 1e-3], [1e-10, 2e-10])
    with pytest.raises(ValueError):
        m.regen_fit([1e-3, -1e-3], [1e-10, 2e-10])
    with pytest.raises(ValueError):
        m.metastable_width(-1e-12, a, a)


def test_count_signs_both_orders():
    e = [1, 1, 0, 1, 0, 0]
    la = [0, 0, 1, 0, 1, 1]
    assert m.count_signs(e, la) == dict(early=3, late=3, invalid=0)
    assert m.count_signs(la, e) == dict(early=3, late=3, invalid=0)
    r = m.count_signs([1, 1, 1, 0], [0, 0, 1, 0])
    assert r == dict(early=2, late=0, invalid=2)
    r = m.count_signs([0, 0, 0, 1], [1, 1, 1, 0])
    assert r == dict(early=1, late=3, invalid=0)
    with pytest.raises(ValueError):
        m.count_signs([1, 0], [0])
    with pytest.raises(ValueError):
        m.count_signs([1, 2], [0, 0])


def test_kickback_and_charge():
    t = np.linspace(0, 10e-9, 100001)
    # a 30 mV dip lasting 0.2 ns after the edge at 2 ns, and a 10 mV one after 6 ns
    v = 0.6 - 0.03 * ((t > 2.1e-9) & (t < 2.3e-9)) - 0.01 * ((t > 6.1e-9) & (t < 6.3e-9))
    assert m.kickback(t, v, [2e-9, 6e-9], 1e-9) == pytest.approx(0.03, rel=1e-6)
    assert m.kickback(t, v, [6e-9, 2e-9], 1e-9) == pytest.approx(0.03, rel=1e-6)
    # 50 uA for 0.2 ns = 10 fC out, then returned: the largest running charge is 10 fC
    i = 50e-6 * ((t > 2.1e-9) & (t < 2.3e-9)) - 50e-6 * ((t > 2.5e-9) & (t < 2.7e-9))
    assert m.kick_charge(t, i, [2e-9], 1e-9) == pytest.approx(10e-15, rel=2e-3)
    assert m.kick_charge(t, -i, [2e-9], 1e-9) == pytest.approx(10e-15, rel=2e-3)
    with pytest.raises(ValueError):
        m.kickback(t, v, [9.5e-9], 1e-9)
    with pytest.raises(ValueError):
        m.kick_charge(t, i, [], 1e-9)


def test_square_pwl_edges():
    vdd = 1.2
    T = 1 / 218.75e6
    text = m.square_pwl([1e-9, 1e-9 + T], T, vdd, t_end=1e-9 + 2 * T)
    vals = np.array(text.split(), dtype=float).reshape(-1, 2)
    t, v = vals[:, 0], vals[:, 1]
    r = m.crossings(t, v, vdd / 2, "rise")
    f = m.crossings(t, v, vdd / 2, "fall")
    assert np.allclose(r, [1e-9, 1e-9 + T], atol=1e-15)
    assert np.allclose(f - r, T / 2, atol=1e-15)
    # 20-80 % edge time
    r20 = m.crossings(t, v, 0.2 * vdd, "rise")[0]
    r80 = m.crossings(t, v, 0.8 * vdd, "rise")[0]
    assert r80 - r20 == pytest.approx(m.EDGE_2080, rel=1e-6)
    inv = np.array(m.square_pwl([1e-9], T, vdd, invert=True).split(), dtype=float).reshape(-1, 2)
    assert inv[0, 1] == vdd


def test_count_devices_flattens_and_joins_continuations():
    text = """* two levels of subcircuits, one with a continuation line
.subckt inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=1u l=0.13u
XMp y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends inv
.subckt blk a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
XR y r vss rppd w=0.5u l=4u b=0
XC r vss cap_cmim w=3u l=3u
Cw_y y vss 1f
.ends blk
"""
    assert m.count_devices(text, "blk") == dict(mos=4, res=1, cap=1)
    assert m.count_devices(text, "INV") == dict(mos=2, res=0, cap=0)
    with pytest.raises(ValueError):
        m.count_devices(text, "nokit")


def test_rusage_figures_reads_ngspice_lines():
    out = """Total analysis time (seconds) = 12.345
Transient timepoints = 31502 
Transient iterations = 98765
Transient load time = 10.5
Total iterations = 99001
Transient iterations for the last time point* = 3
"""
    r = m.rusage_figures(out)
    assert r == dict(cpu_s=12.345, tran_points=31502, tran_iterations=98765, iterations=99001,
                     load_s=10.5)
    assert m.rusage_figures("nothing here") == {}
