"""Phase noise from the ISF and cyclostationary sources, and the added jitter (model/phasenoise.py)."""
import math

import numpy as np
import pytest

from model import phasenoise as pn

K = 32
X = 2 * math.pi * np.arange(K) / K
F = np.logspace(4, 8, 41)


def test_white_source_constant_sensitivity():
    h0, w0 = 3e12, 4e-24
    s = pn.source_phase_psd(np.full(K, h0), np.full(K, w0), F)
    assert s == pytest.approx(h0 ** 2 * w0 / (2 * math.pi * F) ** 2, rel=1e-12)


def test_modulated_white_source_uses_the_effective_isf():
    # h = cos x, S_w = W0 (1 + cos x)^2: <h^2 S_w> = 7/8 W0 (not <h^2><S_w> = 3/4 W0)
    w0 = 1e-24
    s = pn.source_phase_psd(np.cos(X), w0 * (1 + np.cos(X)) ** 2, F)
    assert s * (2 * math.pi * F) ** 2 == pytest.approx(np.full(F.size, 7 / 8 * w0), rel=1e-9)


def test_flicker_acts_through_the_mean_of_h_alpha():
    # S_fl = K/f alpha(x)^2 with alpha = 1 + cos x, h = 0.5 + cos x:
    # <h alpha> = 0.5 + 0.5 = 1, so S_phi = K / f / (2 pi f)^2; h = cos x alone gives 1/4 of it
    kf = 1e-20
    fl = np.outer((1 + np.cos(X)) ** 2, kf / F)
    s = pn.source_phase_psd(0.5 + np.cos(X), np.zeros(K), F, fl)
    assert s == pytest.approx(kf / F / (2 * math.pi * F) ** 2, rel=1e-9)
    s2 = pn.source_phase_psd(np.cos(X), np.zeros(K), F, fl)
    assert s2 == pytest.approx(0.25 * kf / F / (2 * math.pi * F) ** 2, rel=1e-9)


def test_locking_high_pass_and_jitter_of_a_lorentzian():
    a, fp, f0 = 1e3, 30e6, 7e9
    s = a / F ** 2
    sl = pn.locked(s, F, fp)
    assert sl[np.argmin(abs(F - 1e6))] == pytest.approx(a / (1e12 + fp ** 2), rel=1e-12)
    want = a / fp * (math.atan(1e8 / fp) - math.atan(1e4 / fp))
    assert pn.integrate_log(F, sl, 1e4, 1e8) == pytest.approx(want, rel=5e-3)   # 10 points a decade
    assert pn.jitter_s(F, sl, f0) == pytest.approx(math.sqrt(want) / (2 * math.pi * f0), rel=3e-3)


def test_flat_phase_noise_jitter():
    s = np.full(F.size, 1e-14)
    assert pn.jitter_s(F, s, 7e9) == pytest.approx(math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * 7e9),
                                                   rel=1e-3)


def test_bad_inputs_fail():
    with pytest.raises(pn.PhaseNoiseError):
        pn.source_phase_psd(np.ones(K), -np.ones(K), F)
    with pytest.raises(pn.PhaseNoiseError):
        pn.source_phase_psd(np.ones(K), np.ones(K - 1), F)
    with pytest.raises(pn.PhaseNoiseError):
        pn.source_phase_psd(np.ones(K), np.ones(K), F, np.ones((K, 3)))
    with pytest.raises(pn.PhaseNoiseError):
        pn.integrate_log(F[5:], np.ones(F.size - 5), 1e4, 1e8)          # does not cover 10 kHz
    with pytest.raises(pn.PhaseNoiseError):
        pn.integrate_log(F, np.where(F > 1e6, np.nan, 1.0), 1e4, 1e8)


def test_parts_transfer_limits_and_adler_case():
    q = 2 * math.pi * 70e6
    # a = 0: Adler's single corner, (P2) of the module text
    s = 1e3 / F ** 2
    assert s * pn.parts_transfer(F, q, 0.0, 1e-9) == pytest.approx(pn.locked(s, F, 70e6), rel=1e-9)
    assert pn.corner_hz(q, 0.0, 1e-9) == pytest.approx(70e6, rel=1e-6)
    # the stiffness far below the poles; far above, ((1 - a) + a / (q tau))^2
    a, tau = 0.6, 2.0 / q
    x = pn.parts_transfer(np.array([1e4, 1e13]), q, a, tau)
    assert x[0] == pytest.approx((1e4 / 70e6) ** 2, rel=1e-3)
    assert x[1] == pytest.approx(((1 - a) + a / 2) ** 2, rel=1e-4)
    assert pn.high_limit(q, a, tau) == pytest.approx(0.49)
    # G(0) = 1 / q whatever the parts
    assert abs(pn.parts_gain(np.array([1.0]), q, a, tau)[0]) == pytest.approx(1 / q, rel=1e-6)
    # with a part at tau = 1 / q it is Adler's again
    assert pn.parts_transfer(F, q, 0.7, 1 / q) == pytest.approx(pn.parts_transfer(F, q, 0.0, 1.0), rel=1e-9)
    # the corner: where the transfer is half its far value
    fc = pn.corner_hz(q, a, tau)
    assert pn.parts_transfer(np.array([fc]), q, a, tau)[0] == pytest.approx(0.5 * 0.49, rel=1e-6)
    with pytest.raises(pn.PhaseNoiseError):
        pn.parts_transfer(F, q, 1.5, tau)
    with pytest.raises(pn.PhaseNoiseError):
        pn.parts_transfer(F, q, 0.5, -1e-9)


def test_correlated_ports_add_as_amplitudes():
    """One source seen at two ports: with the same ISF and sign it is four times one port's
    (P1) (amplitudes add), twice with ports added as powers, none with opposite signs; the
    flicker term the same way."""
    k = 8
    h = np.linspace(1e12, 2e12, k)
    sw = np.full(k, 1e-22)
    fl = np.outer(np.ones(k), 1e-18 / F)
    one = pn.source_phase_psd(h, sw, F, fl)
    same = pn.correlated_phase_psd([h, h], [np.ones(k), np.ones(k)], [sw, sw], F, [fl, fl])
    assert same == pytest.approx(4 * one, rel=1e-12)
    opp = pn.correlated_phase_psd([h, h], [np.ones(k), -np.ones(k)], [sw, sw], F, [fl, fl])
    assert np.all(opp < 1e-20 * one)
    # one port alone with its sign flipping over the cycle: its flicker term cancels in the mean
    g = np.array([1, -1] * (k // 2), dtype=float)
    hf = np.full(k, 1e12)
    flip = pn.correlated_phase_psd([hf], [g], [sw], F, [fl])
    assert flip == pytest.approx(pn.source_phase_psd(hf, sw, F), rel=1e-12)
    with pytest.raises(pn.PhaseNoiseError):
        pn.correlated_phase_psd([h], [np.full(k, 0.5)], [sw], F)         # a sign must be +-1
    with pytest.raises(pn.PhaseNoiseError):
        pn.correlated_phase_psd([h, h], [np.ones(k)], [sw, sw], F)       # one sign a port
    with pytest.raises(pn.PhaseNoiseError):
        pn.correlated_phase_psd([h], [np.ones(k)], [-sw], F)


def test_lock_range_noise_is_low_passed():
    """(P4): (k dw / q)^2 S_n far below the poles (the static lock's answer: psi = asin(dw /
    w_L) moves by -tan(psi) dn), falling as 1 / f^2 far above Adler's pole (a = 0)."""
    wl = 2 * math.pi * 90e6
    dw = 2 * math.pi * 26e6
    q = math.sqrt(wl ** 2 - dw ** 2)
    f = np.array([1e3, 1e4, 1e11])
    s_n = np.full(3, 1e-15)
    x = pn.lock_range_psd(f, s_n, 0.84, dw, q, 0.0, 1e-9)
    psi = math.asin(dw / wl)
    assert x[0] == pytest.approx((0.84 * math.tan(psi)) ** 2 * 1e-15, rel=1e-6)
    assert x[2] == pytest.approx((0.84 * dw) ** 2 * 1e-15 / (2 * math.pi * 1e11) ** 2, rel=1e-3)
    assert pn.lock_range_psd(f, s_n, 0.84, 0.0, q, 0.0, 1e-9) == pytest.approx(np.zeros(3))
    with pytest.raises(pn.PhaseNoiseError):
        pn.lock_range_psd(f, -s_n, 0.84, dw, q, 0.0, 1e-9)
    with pytest.raises(pn.PhaseNoiseError):
        pn.lock_range_psd(f, s_n[:2], 0.84, dw, q, 0.0, 1e-9)
