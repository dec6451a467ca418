"""Adler's equation, the phase domain response and the settling measurement (model/adler.py)."""
import math

import numpy as np
import pytest

from model import adler

F0 = 7.0e9


def test_locked_phase_and_rate():
    wl = adler.omega_l(180e6)                     # one-sided w_L = pi x full range
    assert wl == pytest.approx(math.pi * 180e6)
    dw = 0.5 * wl
    assert adler.locked_phase(dw, wl) == pytest.approx(math.pi / 6)
    assert adler.locked_phase(-dw, wl) == pytest.approx(-math.pi / 6)
    assert adler.locking_rate(dw, wl) == pytest.approx(wl * math.sqrt(3) / 2)
    with pytest.raises(adler.AdlerError):
        adler.locked_phase(1.01 * wl, wl)
    with pytest.raises(adler.AdlerError):
        adler.omega_l(0.0)


@pytest.mark.parametrize("before,after", [(0.0, 0.3), (0.3, 0.0), (-0.2, 0.25)])
def test_small_step_settles_like_first_order(before, after):
    wl = adler.omega_l(180e6)
    r = adler.step_response(before * wl, after * wl, wl)
    assert r["shift_rad"] == pytest.approx(math.asin(after) - math.asin(before))
    # linearised: tau = 1 / (w_L cos psi); within 10 % after ln(10) tau (the large steps a
    # little off the linear figure)
    rate = adler.locking_rate(after * wl, wl)
    assert r["t_settle_s"] == pytest.approx(math.log(10) / rate, rel=0.12)


def second_order(t, s, zeta, wn):
    wd = wn * math.sqrt(1 - zeta ** 2)
    return s * (1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t)))


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("s", [1.0, -2.0])
def test_second_order_step_settling(zeta, s):
    wn = 2 * math.pi * 50e6
    fine = np.linspace(0, 200e-9, 2_000_001)
    x = second_order(fine, s, zeta, wn)
    exact = fine[np.nonzero(np.abs(x - s) > 0.1 * abs(s))[0][-1]]
    coarse = np.arange(0, 200e-9, 0.25e-9)
    got = adler.settle_time(coarse, second_order(coarse, s, zeta, wn), s)
    assert got == pytest.approx(exact, rel=0.02)


def test_settle_time_fails_on_bad_input():
    t = np.linspace(0, 1e-8, 50)
    with pytest.raises(adler.AdlerError):
        adler.settle_time(t, np.where(t < 5e-9, 0.0, 1.0) * 0.5, 1.0)     # ends outside the band
    with pytest.raises(adler.AdlerError):
        adler.settle_time(t, np.full_like(t, np.nan), 1.0)
    with pytest.raises(adler.AdlerError):
        adler.settle_time(t, np.zeros_like(t), 0.0)


def synthetic_beat(wl, dw, psi0, n_cycles):
    """psi once a cycle from (A1), exactly integrated in small steps."""
    t, psi = adler.integrate(0.3, dw, wl, n_cycles / F0, 0.02 / F0, psi0=psi0)
    return psi[::50]


@pytest.mark.parametrize("side", [+1, -1])
def test_pdr_from_beat_gives_the_lock_range(side):
    wl = adler.omega_l(180e6)
    dw = side * 1.7 * wl
    psi = synthetic_beat(wl, dw, 0.8, 600)
    r = adler.pdr_from_beat(psi, dw / F0)
    assert adler.lock_range_from_pdr(r["p"], F0) == pytest.approx(180e6, rel=0.01)
    assert r["amp"] * F0 / math.pi == pytest.approx(180e6, rel=0.01)
    assert math.cos(r["psi0"] - 0.8) > 0.999
    assert abs(r["mean"]) < 1e-3


def test_pdr_of_a_lock_fails():
    wl = adler.omega_l(180e6)
    psi = synthetic_beat(wl, 0.5 * wl, 0.0, 300)
    with pytest.raises(adler.AdlerError):
        adler.pdr_from_beat(psi, 0.5 * wl / F0)
    with pytest.raises(adler.AdlerError):
        adler.lock_range_from_pdr([0.1, np.nan, 0.2, 0.3], F0)


@pytest.mark.parametrize("before,after", [(0.1, 0.4), (0.4, 0.1)])
def test_pdr_step_response_matches_adler_for_a_pure_sine(before, after):
    wl = adler.omega_l(180e6)
    amp = wl / F0                                  # rad per cycle
    coef = [0.0, 0.0, -amp, 0.0, 0.0]              # P = -amp sin(psi)
    r = adler.pdr_step_response(coef, before * amp, after * amp, F0)
    a = adler.step_response(before * wl, after * wl, wl)
    assert r["shift_rad"] == pytest.approx(a["shift_rad"], rel=1e-3)
    assert r["t_settle_s"] == pytest.approx(a["t_settle_s"], rel=1e-2)
    with pytest.raises(adler.AdlerError):
        adler.pdr_lock(coef, 1.2 * amp)


@pytest.mark.parametrize("sa,sb", [(0.2, 0.45), (0.45, 0.2), (-0.3, 0.1)])
def test_fit_two_locks_recovers_wl_and_psi0(sa, sb):
    amp, psi0 = 0.08, 2.7                       # rad per cycle, rad
    pa = adler.locked_phase(sa * amp, amp, psi0)
    pb = adler.locked_phase(sb * amp, amp, psi0)
    a, p0 = adler.fit_two_locks(pa, pb, sa * amp, sb * amp)
    assert a == pytest.approx(amp, rel=1e-9)
    assert p0 == pytest.approx(psi0, abs=1e-9)
    with pytest.raises(adler.AdlerError):
        adler.fit_two_locks(pa, pa, sa * amp, sb * amp)
    # the unstable side (phases mirrored about psi0 + pi/2) is refused
    with pytest.raises(adler.AdlerError):
        adler.fit_two_locks(math.pi + 2 * psi0 - pa, math.pi + 2 * psi0 - pb, sa * amp, sb * amp)


@pytest.mark.parametrize("frac,tau", [(0.3, 3e-9), (0.0, 1e-9), (0.15, 6e-9)])
def test_fit_quadrature_part_recovers_a_known_part(frac, tau):
    wl = adler.omega_l(150e6)
    t = np.arange(0, 12e-9, 1 / F0)
    yf = adler.normalized_response(t, 0.1 * wl, 0.35 * wl, wl)
    assert yf[-1] == pytest.approx(1.0, abs=1e-2) and yf[0] == pytest.approx(0.0, abs=1e-9)
    y = adler.with_quadrature_part(yf, t, frac, tau)
    f, ta, rms = adler.fit_quadrature_part(t, y, yf)
    assert f == pytest.approx(frac, abs=0.01)
    if frac > 0:
        assert ta == pytest.approx(tau, rel=0.05)
    assert rms < 1e-3
    with pytest.raises(adler.AdlerError):
        adler.fit_quadrature_part(t[:5], y[:5], yf[:5])


def test_parts_response_is_its_two_exponentials():
    """(A4): y(0) = 0, y -> 1; a = 0 is Adler's single pole; each part at its own rate."""
    q, tau, a = 2 * math.pi * 70e6, 2.5e-9, 0.4
    t = np.array([-1e-9, 0.0, 1e-9, 3e-9, 200e-9])
    y = adler.parts_response(t, q, a, tau)
    assert y[0] == 0.0 and y[1] == 0.0 and y[-1] == pytest.approx(1.0, abs=1e-12)
    assert y[3] == pytest.approx((1 - a) * (1 - math.exp(-q * 3e-9)) + a * (1 - math.exp(-3e-9 / tau)))
    assert adler.parts_response(t, q, 0.0, tau) == pytest.approx(np.where(t < 0, 0, 1 - np.exp(-q * np.maximum(t, 0))))
    for bad in ((q, 1.2, tau), (q, 0.3, 0.0), (-q, 0.3, tau)):
        with pytest.raises(adler.AdlerError):
            adler.parts_response(t, *bad)


def test_phase_step_at_the_centre_returns_as_the_half_angle_law():
    """At zero detuning (A1) after an instant phase step dphi reads d psi / dt = -w_L sin psi:
    tan(psi / 2) = tan(-dphi / 2) exp(-w_L t). The oscillator's own phase moves by dphi in
    all, and for a quarter turn it settles within 10 % later than the linear ln(10) / w_L."""
    wl = adler.omega_l(180e6)
    dphi = math.pi / 2
    ramp = 1e-13                       # an instant step against w_L
    r = adler.phase_step_response(0.0, wl, dphi, ramp, 20e-9, dt=2e-13)
    t = r["t"]
    exact = 2 * np.arctan(math.tan(-dphi / 2) * np.exp(-wl * np.maximum(t - ramp, 0)))
    sel = t > 5 * ramp
    assert r["psi"][sel] == pytest.approx(exact[sel], abs=2e-3)
    assert r["osc"][-1] == pytest.approx(dphi, abs=1e-4)
    ts = adler.settle_time(t, r["osc"], dphi)
    assert ts == pytest.approx(math.log(math.tan(dphi / 2) / math.tan(0.1 * dphi / 2)) / wl, rel=0.01)
    assert ts > 1.05 * math.log(10) / wl
    # a small step follows the linear law, and a detuned lock returns at its own rate q
    small = adler.phase_step_response(0.0, wl, 0.01, ramp, 20e-9, dt=2e-13)
    assert adler.settle_time(small["t"], small["osc"], 0.01) == pytest.approx(math.log(10) / wl, rel=0.01)
    dw = 0.6 * wl
    det = adler.phase_step_response(dw, wl, 0.01, ramp, 30e-9, dt=2e-13)
    q = adler.locking_rate(dw, wl)
    assert adler.settle_time(det["t"], det["osc"], 0.01) == pytest.approx(math.log(10) / q, rel=0.01)
    # the phase gained within a ramp: the clock's own, so the oscillator's starts at zero
    slow_ramp = adler.phase_step_response(0.0, wl, dphi, 1 / 7e9, 20e-9)
    assert slow_ramp["osc"][0] == 0.0 and slow_ramp["osc"][-1] == pytest.approx(dphi, abs=1e-4)
    for bad in ((0.0, wl, 0.0, ramp, 1e-8), (0.0, wl, 4.0, ramp, 1e-8), (0.0, wl, 1.0, 2e-8, 1e-8)):
        with pytest.raises(adler.AdlerError):
            adler.phase_step_response(*bad)
    with pytest.raises(adler.AdlerError):
        adler.phase_step_response(1.1 * wl, wl, 1.0, ramp, 1e-8)        # no lock to start from


# --- the two-state model (A6, A7) ---------------------------------------------------------

def test_two_state_lock_is_adlers_and_its_small_step_follows_a7():
    """Settled, (A6) locks where (A1) does; a small frequency step's answer is the step
    response of (A7): (1 - exp) terms at its two poles with G(0) = 1 / q."""
    wl, wi, ts = 2 * math.pi * 80e6, 2 * math.pi * 120e6, 0.7e-9
    dw0 = 2 * math.pi * 20e6
    e, z = adler.two_state_lock(dw0, wl, wi)
    assert e == pytest.approx(math.asin(dw0 / wl)) and z == pytest.approx((wi - wl) * dw0 / wl)
    dw1 = dw0 - 2 * math.pi * 0.2e6
    r = adler.two_state_rates(dw1, wl, wi, ts)
    q, k = r["q"], r["k"]
    assert q == pytest.approx(math.sqrt(wl ** 2 - dw1 ** 2), rel=1e-3)
    assert k == pytest.approx(q * wi / wl, rel=1e-9)
    p1, p2 = sorted(np.real(r["poles"]))[::-1]
    assert p1 + p2 == pytest.approx(k + 1 / ts) and p1 * p2 == pytest.approx(q / ts)
    t = np.linspace(0, 20e-9, 401)
    y = adler.two_state_step(t, dw0, dw1, wl, wi, ts)
    # the normalised step of G = (s ts + 1) / (ts (s + p1)(s + p2)): residues over s
    a1 = (1 - p1 * ts) / (ts * (p2 - p1) * p1)
    a2 = (1 - p2 * ts) / (ts * (p1 - p2) * p2)
    exact = q * (a1 * (1 - np.exp(-p1 * t)) + a2 * (1 - np.exp(-p2 * t)))
    assert y == pytest.approx(exact, abs=5e-3)
    assert y[-1] == pytest.approx(1.0, abs=2e-3)
    # w_i = w_L is (A1) itself
    ya = adler.two_state_step(t, dw0, dw1, wl, wl, ts)
    assert ya == pytest.approx(adler.normalized_response(t, dw0, dw1, wl), abs=2e-3)


def test_fit_two_state_recovers_a_made_response():
    wl, wi, ts = 2 * math.pi * 60e6, 2 * math.pi * 90e6, 0.6e-9
    dw0, dw1 = 2 * math.pi * 30e6, -2 * math.pi * 15e6
    t = np.arange(0, 26e-9, 1 / 7e9)
    y = adler.two_state_step(t, dw0, dw1, wl, wi, ts)
    rng = np.random.default_rng(3)
    w_fit, t_fit, rms, edge = adler.fit_two_state(t, y + 1e-3 * rng.standard_normal(t.size), dw0, dw1, wl)
    assert w_fit == pytest.approx(wi, rel=0.03) and t_fit == pytest.approx(ts, rel=0.08)
    assert rms < 2e-3 and not edge
    with pytest.raises(adler.AdlerError):
        adler.fit_two_state(t[:5], y[:5], dw0, dw1, wl)
    with pytest.raises(adler.AdlerError):
        adler.fit_two_state(t, np.where(t > 5e-9, np.nan, y), dw0, dw1, wl)


def test_two_state_phase_steps_return_by_each_step():
    wl, wi, ts = 2 * math.pi * 60e6, 2 * math.pi * 90e6, 0.6e-9
    steps = [(10e-9, math.radians(30), 24e-9), (24e-9, math.radians(150), 44e-9)]
    t, osc, e = adler.two_state_phase_steps(2 * math.pi * 10e6, wl, wi, ts, steps, 1 / 7e9)
    assert np.interp(23.9e-9, t, osc) == pytest.approx(math.radians(30), abs=1e-2)   # the slow pole
    assert osc[-1] == pytest.approx(math.radians(180), abs=1e-2)
    assert e[-1] == pytest.approx(e[0], abs=1e-2)              # back to the lock
    with pytest.raises(adler.AdlerError):
        adler.two_state_phase_steps(0.0, wl, wi, ts, [], 1 / 7e9)
    with pytest.raises(adler.AdlerError):
        adler.two_state_phase_steps(0.0, wl, wi, ts, steps[::-1], 1 / 7e9)
