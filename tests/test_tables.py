"""Known-answer tests of the sizing-table helpers (benches/tables/extract.py, sweep.py)."""
import math

import numpy as np
import pytest

from tables import extract as ex
from tables import sweep

F = 7.0e9
T = 1 / F


def test_ft_is_gm_over_two_pi_cgg():
    assert ex.ft_hz(190.4e-6, 1.6033e-15) == pytest.approx(18.90e9, rel=1e-3)
    assert ex.ft_hz(2e-3, 1e-15) == pytest.approx(2e-3 / (2 * math.pi * 1e-15))
    for gm, c in ((1e-4, 0.0), (1e-4, -1e-15), (float("nan"), 1e-15), (-1e-4, 1e-15)):
        with pytest.raises(ValueError):
            ex.ft_hz(gm, c)


def test_diffusion_single_finger_and_shared_fingers():
    d = ex.diffusion(1.0, 1)                      # W=1u: 0.34u ends, both sides
    assert d["as_"] == pytest.approx(0.34e-12) and d["ad"] == pytest.approx(0.34e-12)
    assert d["ps"] == pytest.approx(2.68e-6) and d["pd"] == pytest.approx(2.68e-6)
    d = ex.diffusion(4.0, 2)                      # 2u fingers: source at both ends, drain shared
    assert d["as_"] == pytest.approx(2 * 2.0 * 0.34e-12)
    assert d["ad"] == pytest.approx(2.0 * 0.38e-12)
    assert d["pd"] == pytest.approx(2 * (2.0 + 0.38) * 1e-6)
    with pytest.raises(ValueError):
        ex.diffusion(1.0, 0)
    with pytest.raises(ValueError):
        ex.diffusion(-1.0, 1)


def test_crossings_of_a_sine_rising_and_falling():
    t = np.linspace(0, 2 * T, 4001)
    v = np.sin(2 * np.pi * F * t + 0.3)
    r = ex.crossings(t, v, 0.0, +1)
    f = ex.crossings(t, v, 0.0, -1)
    assert r[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * F), abs=1e-15)
    assert f[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * F), abs=1e-15)
    with pytest.raises(ValueError):
        ex.crossings(t, v, 0.0, 0)


def test_edge_delay_of_a_shifted_copy_and_of_an_inverted_copy():
    t = np.linspace(0, 10 * T, 20001)
    vin = np.sin(2 * np.pi * F * t)
    vout = 0.4 * np.sin(2 * np.pi * F * (t - 12e-12))
    assert np.mean(ex.edge_delays(t, vin, vout, direction=+1)) == pytest.approx(12e-12, abs=1e-14)
    assert np.mean(ex.edge_delays(t, vin, vout, direction=-1)) == pytest.approx(12e-12, abs=1e-14)
    # the other order gives the rest of the period, not the same number
    assert np.mean(ex.edge_delays(t, vout, vin, direction=+1)) == pytest.approx(T - 12e-12, abs=1e-14)
    # an inverting stage: output falls 12 ps after the input rises
    assert np.mean(ex.edge_delays(t, vin, -vout, direction=+1, invert=True)) == pytest.approx(12e-12, abs=1e-14)
    with pytest.raises(ValueError):
        ex.edge_delays(t, vin, np.zeros_like(t))


def test_fundamental_amplitude_and_phase():
    t = np.linspace(0, 10 * T, 5001)
    v = 0.3 * np.cos(2 * np.pi * F * t - 0.5) + 0.1 * np.cos(2 * np.pi * 3 * F * t) + 0.8
    a = ex.fundamental(t, v, F, 2 * T, 6)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(a) == pytest.approx(-0.5, abs=1e-3)
    with pytest.raises(ValueError):
        ex.fundamental(t, v, F, 8 * T, 6)          # window runs past the end
    with pytest.raises(ValueError):
        ex.fundamental(t, v[:-1], F, 0, 2)         # garbled: lengths differ


def test_peak_to_peak_of_a_sine():
    t = np.linspace(0, 10 * T, 20001)
    assert ex.peak_to_peak(t, 0.25 * np.sin(2 * np.pi * F * t), F, T, 5) == pytest.approx(0.5, rel=1e-3)


def _square(t, period, vdd, delay=0.0, edge=10e-12):
    """A trapezoid square wave, high in the first half of each period (after delay)."""
    ph = ((t - delay) % period) / period
    v = np.clip(np.minimum(ph, 0.5 - ph) * period / edge + 0.5, 0, 1)
    v[(ph >= 0.5)] = 0.0
    return vdd * v


def test_divide_by_two_true_and_false():
    vdd = 1.2
    tc = 200e-12
    t = np.arange(0, 80 * tc, 0.5e-12)
    clk = _square(t, tc, vdd)
    good = _square(t, 2 * tc, vdd, delay=60e-12)          # toggles 60 ps after each rising clk
    assert ex.divides_by_two(t, clk, good, vdd, 4 * tc, 64)
    assert not ex.divides_by_two(t, clk, clk, vdd, 4 * tc, 64)                 # no division
    assert not ex.divides_by_two(t, clk, _square(t, 4 * tc, vdd), vdd, 4 * tc, 64)   # /4
    weak = 0.5 * vdd + 0.25 * (good - 0.5 * vdd)          # divides but swings only 35-65 %
    assert not ex.divides_by_two(t, clk, weak, vdd, 4 * tc, 64)
    with pytest.raises(ValueError):
        ex.divides_by_two(t, clk, good, vdd, 70 * tc, 64)  # not 64 clock cycles left


def test_clock_to_output_rise_and_fall_are_not_swapped():
    vdd = 1.2
    tc = 200e-12
    t = np.arange(0, 40 * tc, 0.25e-12)
    clk = _square(t, tc, vdd, edge=20e-12)
    # output rises 70 ps after a clock edge and falls 40 ps after the next one
    ph = (t % (2 * tc))
    out = np.where((ph >= 70e-12) & (ph < tc + 40e-12), vdd, 0.0)
    r, f = ex.clock_to_output(t, clk, out, vdd, 4 * tc)
    assert r == pytest.approx(70e-12, abs=0.5e-12)
    assert f == pytest.approx(40e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        ex.clock_to_output(t, clk, np.zeros_like(t), vdd, 4 * tc)


def test_transitions_need_a_full_swing():
    t = np.linspace(0, 1, 1001)
    v = np.where(t < 0.5, 0.0, 1.0)
    tr = ex.transitions(t, v, 0.2, 0.8)
    assert len(tr) == 1 and tr[0][1] == +1 and tr[0][0] == pytest.approx(0.4995, abs=1e-3)
    assert ex.transitions(t, 0.5 + 0.2 * np.sin(20 * t), 0.2, 0.8) == []
    with pytest.raises(ValueError):
        ex.transitions(t, v, 0.8, 0.2)
    with pytest.raises(ValueError):
        ex.transitions(t, np.where(t < 0.5, np.nan, 1.0), 0.2, 0.8)


def test_density_at_gmid_interpolates_between_rows_and_raises_outside():
    rows = [[0.13, 0, 0.1, 10.0, 12.0, 0, 0, 0], [0.13, 0, 0.2, 40.0, 8.0, 0, 0, 0],
            [0.26, 0, 0.1, 99.0, 10.0, 0, 0, 0]]
    # gm/ID 10 halfway between 12 and 8: geometric mean of 10 and 40 uA/um
    assert sweep.density_at_gmid(rows, 0.13, 10.0) == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(ValueError):
        sweep.density_at_gmid(rows, 0.13, 20.0)


def test_tran_data_reads_names_and_rejects_a_garbled_file(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    d = sweep.tran_data(p)
    assert list(d) == ["time", "v(a)", "v(b)"] and d["v(b)"][1] == 4
    p.write_text(" time v(a) v(b)\n 0 1\n 1e-12 3\n")
    with pytest.raises(sweep.spice.SimulationError):
        sweep.tran_data(p)
