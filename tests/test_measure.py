"""Known-answer tests of benches/measure.py."""
import numpy as np
import pytest

import measure as m

F0 = 7.0e9
T_CMP = 32 / F0


def sine(f, t, phase_deg=0.0):
    return np.sin(2 * np.pi * f * t + np.radians(phase_deg))


def test_frequency_of_a_sinusoid_and_its_double():
    t = np.linspace(0, 10e-9, 20001)
    assert m.frequency(t, sine(F0, t)) == pytest.approx(F0, rel=1e-4)
    assert m.frequency(t, sine(2 * F0, t)) == pytest.approx(2 * F0, rel=1e-4)


def test_crossings_rising_and_falling_are_half_a_period_apart():
    t = np.linspace(0, 2e-9, 40001)
    r = m.crossings(t, sine(1e9, t), rising=True)
    f = m.crossings(t, sine(1e9, t), rising=False)
    assert r[0] == pytest.approx(1e-9, abs=1e-13)      # t=0 sits on the level: not a crossing
    assert f[0] == pytest.approx(0.5e-9, abs=1e-13)


def _phase_run(phi0, phi_inf, tau, n_cycles=60, f=F0):
    """An oscillator whose phase against a 7 GHz reference settles exponentially."""
    t = np.arange(0, n_cycles * T_CMP, 1 / (f * 60))
    lag = phi_inf + (phi0 - phi_inf) * np.exp(-t / tau)      # degrees, positive = lags
    v = np.sin(2 * np.pi * f * t - np.radians(lag))
    t_ref = np.arange(0, n_cycles * T_CMP + 2 / f, 1 / f)
    return t, v, t_ref


@pytest.mark.parametrize("phi0", [120.0, -120.0])
def test_phase_series_sign_and_settling(phi0):
    tau = 3 * T_CMP
    t, v, t_ref = _phase_run(phi0, 10.0, tau)
    p = m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 59)
    assert p[-1] == pytest.approx(10.0, abs=0.5)
    assert np.sign(p[0] - 10.0) == np.sign(phi0 - 10.0)
    k = m.cycles_to_settle(p, tol_deg=5.0, tail_cycles=20)
    # analytic: |phi0-10|*exp(-t/tau) <= 5 at t = tau*ln(|phi0-10|/5); the per-cycle mean
    # centres each cycle half a cycle later than its start
    t_settle = tau * np.log(abs(phi0 - 10.0) / 5.0)
    assert abs(k - t_settle / T_CMP) <= 1.0


def test_settling_time_doubles_with_tau():
    t, v, t_ref = _phase_run(100.0, 0.0, 2 * T_CMP, n_cycles=80)
    k1 = m.cycles_to_settle(m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 79))
    t, v, t_ref = _phase_run(100.0, 0.0, 4 * T_CMP, n_cycles=80)
    k2 = m.cycles_to_settle(m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 79))
    assert 1.7 < k2 / k1 < 2.3


def test_unsettled_run_raises():
    p = np.linspace(0, 100, 40)          # still moving at the end
    with pytest.raises(m.MeasureError):
        m.cycles_to_settle(p, tail_cycles=20)


def test_cycles_to_flag_counts_from_start_and_needs_the_flag_up_at_the_end():
    t = np.linspace(0, 40 * T_CMP, 4001)
    flag = np.where(t > 10.5 * T_CMP, 1.2, 0.0)
    assert m.cycles_to_flag(t, flag, 0.0, T_CMP, 0.6) == 11
    assert m.cycles_to_flag(t, flag, 5 * T_CMP, T_CMP, 0.6) == 6
    glitch = flag.copy()
    glitch[(t > 20 * T_CMP) & (t < 21 * T_CMP)] = 0.0     # falls again: counts from the last rise
    assert m.cycles_to_flag(t, glitch, 0.0, T_CMP, 0.6) == 21
    with pytest.raises(m.MeasureError):
        m.cycles_to_flag(t, np.where(t > 30 * T_CMP, 0.0, 1.2), 0.0, T_CMP, 0.6)


def test_garbled_inputs_raise(tmp_path):
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros(99))
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.full(100, np.nan))
    with pytest.raises(m.MeasureError):
        m.frequency(t, np.zeros(100))               # no edges
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "missing.txt", ["v(a)"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, ["v(a)"])
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1e-12 2\n2e-12 3\n")
    assert m.read_wrdata(good, ["v(a)"])["v(a)"][2] == 3
    with pytest.raises(m.MeasureError):
        m.read_wrdata(good, ["v(b)"])


# --- a beat cannot read as settled ---------------------------------------------------------------

F_CMP = F0 / 32                         # 218.75 MHz


def _beat_run(offset_hz, n_cycles=40, phase_deg=30.0):
    """An oscillator offset_hz away from a 7 GHz reference, free-running (no pull)."""
    f = F0 + offset_hz
    t = np.arange(0, n_cycles * T_CMP, 1 / (F0 * 60))
    v = np.sin(2 * np.pi * f * t - np.radians(phase_deg))
    t_ref = np.arange(0, n_cycles * T_CMP + 2 / F0, 1 / F0)
    return t, v, t_ref


@pytest.mark.parametrize("k", [1, 2, -1, -2])
def test_a_beat_k_times_the_comparison_rate_off_is_never_settled(k):
    # each comparison cycle the oscillator gains k whole periods, so the phases of a cycle's
    # crossings spread round the circle: its circular mean says nothing, its coherence and
    # its period count do
    t, v, t_ref = _beat_run(k * F_CMP)
    p = m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 38)
    assert not p.ok.any()
    assert np.all(np.abs(p.periods - (32 + k)) < 0.05)
    assert np.all(p.coherence < 0.2)
    with pytest.raises(m.MeasureError):
        m.cycles_to_settle(p, tol_deg=5.0, tail_cycles=20)


def test_a_beat_100_mhz_off_is_incoherent():
    t, v, t_ref = _beat_run(100e6)
    p = m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 38)
    # the phase turns by 360 x 100 MHz x 4.571 ns = 165 degrees a cycle: coherence 0.69
    assert np.all(np.abs(p.coherence - 0.69) < 0.03)
    assert not p.ok.any()


def test_a_locked_wave_is_ok_every_cycle_also_with_edges_on_the_boundaries():
    for phase in (30.0, 0.0):          # 0: every oscillator crossing on a reference edge
        t, v, t_ref = _beat_run(0.0, phase_deg=phase)
        p = m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 38)
        assert p.ok.all() and np.all(p.coherence > 0.999)
        assert np.all(np.abs(p.periods - 32) < 1e-6)
        assert m.cycles_to_settle(p, tol_deg=5.0, tail_cycles=20) == 0


def test_settle_counts_a_cycle_that_is_not_ok_as_off():
    t, v, t_ref = _beat_run(0.0)
    p = m.phase_per_cycle(t, v, t_ref, 0.0, T_CMP, 38)
    p.ok[12] = False                   # one incoherent cycle inside the held tail
    assert m.cycles_to_settle(p, tol_deg=5.0, tail_cycles=20) == 13
    p.ok[35] = False                   # one among the last ten: no settled value
    with pytest.raises(m.MeasureError):
        m.cycles_to_settle(p, tol_deg=5.0, tail_cycles=20)


# --- the phase sampler's code --------------------------------------------------------------------

def test_code_travel_tells_a_hold_a_dither_a_walk_and_a_jump():
    hold = m.code_travel([0b11] * 10)
    assert hold["holds"] and hold["span"] == 0 and hold["jumps"] == 0
    dither = m.code_travel([0b01, 0b11, 0b01, 0b11, 0b11, 0b01])
    assert dither["holds"] and dither["span"] == 1
    walk = m.code_travel([0b00, 0b01, 0b11, 0b10, 0b00])          # gains two cycles' states
    assert not walk["holds"] and walk["span"] == 4 and walk["jumps"] == 0
    back = m.code_travel([0b00, 0b10, 0b11])                      # -1, -1: a net travel of 2
    assert not back["holds"] and back["span"] == 2
    jump = m.code_travel([0b00, 0b11])
    assert not jump["holds"] and jump["jumps"] == 1
    with pytest.raises(m.MeasureError):
        m.code_travel([0b00, 4])


def test_sampled_codes_read_the_bits_just_before_each_clock_edge():
    t = np.linspace(0, 100e-9, 100001)
    per = 9.142857e-9
    clk = np.where((t % per) < per / 2, 1.2, 0.0)
    # bit 0 changes 0.3 ns after each edge (the kit flop's clock-to-output), from the 2nd on
    k = np.floor((t - 0.3e-9) / per)
    b0 = np.where(k % 2 == 1, 1.2, 0.0)
    b1 = np.zeros_like(t)
    codes = m.sampled_codes(t, clk, b0, b1, 0.6)
    assert [c for _, c in codes][:4] == [0, 1, 0, 1]
    assert codes[0][0] == pytest.approx(per, abs=1e-12)


# --- the two chains' divided edges ----------------------------------------------------------------

T_CMP = 32 / 7.0e9


def _square(t, first_rise, period, edge=40e-12, vdd=1.2, jitter=None):
    """A CMOS square wave rising at first_rise + k period (+ jitter[k]), half a period high,
    with linear edges of `edge` (0 to 100 %)."""
    n = int((t[-1] - first_rise) / period) + 1
    jit = np.zeros(n) if jitter is None else np.resize(np.asarray(jitter, dtype=float), n)
    v = np.zeros_like(t)
    for k in range(n):
        r = first_rise + k * period + jit[k]
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - period / 2) / edge + 0.5, 0, 1)
    return vdd * v


@pytest.mark.parametrize("offset", [2.78e-9, 0.22e-9, 4.23e-9])
def test_edge_offset_reads_a_known_delay(offset):
    t = np.arange(0, 40 * T_CMP, 1e-12)
    ref = _square(t, 0.5e-9, T_CMP)
    fb = _square(t, 0.5e-9 + offset, T_CMP)
    e = m.edge_offset(t, ref, fb, 0.6, 5 * T_CMP, 35 * T_CMP, T_CMP)
    assert e["offset_s"] == pytest.approx(offset, abs=1e-12)
    assert e["spread_s"] < 1e-12 and e["edges"] == 30
    assert e["period_s"] == pytest.approx(T_CMP, rel=1e-6)


def test_edge_offset_near_zero_stays_near_zero_when_the_edges_jitter_across():
    # fb 5 ps after ref with +-20 ps of alternating jitter: half its edges come before ref's,
    # whose naive delays would be a period less; the circular mean reads 5 ps
    t = np.arange(0, 40 * T_CMP, 1e-12)
    jit = [20e-12 if k % 2 else -20e-12 for k in range(40)]
    ref = _square(t, 0.5e-9, T_CMP)
    fb = _square(t, 0.5e-9 + 5e-12, T_CMP, jitter=jit)
    e = m.edge_offset(t, ref, fb, 0.6, 5 * T_CMP, 35 * T_CMP, T_CMP)
    assert e["offset_s"] == pytest.approx(5e-12, abs=1.5e-12)
    assert e["spread_s"] == pytest.approx(20e-12, abs=2e-12)


def test_edge_offset_refuses_chains_that_do_not_hold_an_offset():
    t = np.arange(0, 40 * T_CMP, 1e-12)
    ref = _square(t, 0.5e-9, T_CMP)
    # fb 1 % slow: every edge within the period check, but the offset drifts 0.3 periods
    with pytest.raises(m.MeasureError, match="no fixed offset"):
        m.edge_offset(t, ref, _square(t, 0.5e-9, 1.01 * T_CMP), 0.6, 5 * T_CMP, 35 * T_CMP, T_CMP)
    # fb at half the rate (a chain that miscounts): not one edge a period
    with pytest.raises(m.MeasureError, match="one a period"):
        m.edge_offset(t, ref, _square(t, 0.5e-9, 2 * T_CMP), 0.6, 5 * T_CMP, 35 * T_CMP, T_CMP)
    # too few edges, a window outside the waveform, flat waveforms
    with pytest.raises(m.MeasureError, match="fewer than"):
        m.edge_offset(t, ref, ref, 0.6, 5 * T_CMP, 9 * T_CMP, T_CMP)
    with pytest.raises(m.MeasureError, match="not inside"):
        m.edge_offset(t, ref, ref, 0.6, 5 * T_CMP, 45 * T_CMP, T_CMP)
    with pytest.raises(m.MeasureError):
        m.edge_offset(t, np.zeros_like(t), ref, 0.6, 5 * T_CMP, 35 * T_CMP, T_CMP)


# --- sidebands ------------------------------------------------------------------------------

F_M = F0 / 64                       # 109.375 MHz, half the comparison rate


def _am_pm(t, car=0.3, lo_db=-60.0, hi_db=-70.0, extra=None):
    """A 7 GHz carrier with lines at F0 - F_M and F0 + F_M of known size (dBc), and optional
    further lines {f: (dBc)}."""
    v = 0.9 + car * np.cos(2 * np.pi * F0 * t)
    v += car * 10 ** (lo_db / 20) * np.cos(2 * np.pi * (F0 - F_M) * t + 0.7)
    v += car * 10 ** (hi_db / 20) * np.cos(2 * np.pi * (F0 + F_M) * t - 1.1)
    for f, db in (extra or {}).items():
        v += car * 10 ** (db / 20) * np.cos(2 * np.pi * f * t + 0.3)
    return v


def test_sidebands_read_known_lines_on_an_uneven_time_step():
    rng = np.random.default_rng(1)
    # about 100 points a carrier period, uneven: the trapezoid rule's own floor on such a
    # grid is near -106 dBc (about -91 at 40 points, the closed loop's finest step), so it
    # moves a -60 dBc line by under 0.05 dB
    t = np.cumsum(rng.uniform(0.5, 1.5, 1000000)) / (F0 * 100)
    v = _am_pm(t, extra={F0 - 2 * F_M: -40.0, F0 + 2 * F_M: -45.0})  # the 218.75 MHz spur
    t0 = 2e-9
    t1 = t0 + 8 / F_M                                                 # 8 periods of 109.375 MHz
    s = m.sidebands(t, v, t0, t1, F0, F_M)
    assert s["periods"] == 8
    assert s["carrier_v"] == pytest.approx(0.3, rel=1e-3)
    assert s["lower_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert s["upper_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert s["worst_dbc"] == s["lower_dbc"]
    # the same window at 218.75 MHz offset reads the spur lines, as lock.spur_dbc does
    s2 = m.sidebands(t, v, t0, t1, F0, 2 * F_M)
    assert s2["lower_dbc"] == pytest.approx(-40.0, abs=0.02)
    assert s2["upper_dbc"] == pytest.approx(-45.0, abs=0.02)


def test_sidebands_of_a_clean_carrier_sit_far_down():
    t = np.linspace(0, 200e-9, 1200001)
    v = 0.9 + 0.3 * np.cos(2 * np.pi * F0 * t)
    s = m.sidebands(t, v, 10e-9, 10e-9 + 16 / F_M, F0, F_M)
    assert s["worst_dbc"] < -100.0
    # on a random uneven grid of about 40 points a period the rule's floor stays near -80 to
    # -90 dBc (seed 2: -82.5)
    rng = np.random.default_rng(2)
    tu = np.cumsum(rng.uniform(0.5, 1.5, 400000)) / (F0 * 40)
    vu = 0.9 + 0.3 * np.cos(2 * np.pi * F0 * tu)
    assert m.sidebands(tu, vu, 2e-9, 2e-9 + 8 / F_M, F0, F_M)["worst_dbc"] < -78.0


def test_sidebands_of_phase_modulation_are_half_the_index():
    t = np.linspace(0, 120e-9, 900001)
    beta = 2e-3                                   # each sideband beta/2: -60 dBc
    v = np.cos(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * F_M * t))
    s = m.sidebands(t, v, 5e-9, 5e-9 + 10 / F_M, F0, F_M)
    assert s["lower_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert s["upper_dbc"] == pytest.approx(-60.0, abs=0.05)


def test_sidebands_refuse_windows_they_cannot_judge():
    t = np.linspace(0, 100e-9, 600001)
    v = _am_pm(t)
    with pytest.raises(m.MeasureError):
        m.sidebands(t, v, 1e-9, 1e-9 + 7.5 / F_M, F0, F_M)      # not whole periods
    with pytest.raises(m.MeasureError):
        m.sidebands(t, v, 1e-9, 1e-9 + 1 / F_M, F0, F_M)        # under min_periods
    with pytest.raises(m.MeasureError):
        m.sidebands(t, v, 50e-9, 50e-9 + 8 / F_M, F0, F_M)      # past the waveform's end
    with pytest.raises(m.MeasureError):
        m.sidebands(t, v, 1e-9, 1e-9 + 4 / F_M, F_M, F0)        # f_m above f_c
    with pytest.raises(m.MeasureError):
        m.sidebands(t, np.zeros_like(t), 1e-9, 1e-9 + 4 / F_M, F0, F_M)   # no carrier
