"""Phase noise and added jitter from the ISF and cyclostationary noise sources.

Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", sections III
and IV): the excess phase obeys d phi / dt = h(x) i_n(t) (h in rad per coulomb, model/isf.py).
A noise source that is white but modulated over the cycle, i_n = alpha(x) n(t), acts through
the effective sensitivity h alpha; its flicker part, slow against the cycle, acts only through
the cycle's mean of h alpha (the ISF's c0, section IV-B). With S(x, f) the one-sided current
noise density (A^2/Hz) of a source at the bias point of phase x (from .noise there):

    S_phi(f) = [ < h(x)^2 S_w(x) > + ( < h(x) sqrt(S_fl(x, f)) > )^2 ] / (2 pi f)^2     (P1)

< > the mean over the cycle's bias points, S_w the white density (taken at the oscillation
frequency), S_fl = S - S_w the flicker excess at f. L(f) = S_phi(f) / 2 (single sideband).

Sources whose noise reaches both tanks at once (the tail DAC and the bias: both tanks' tails
hang on the DAC's gate node icore) act through the sum of their two ports' effects, with the
sign of each port's transfer at each bias point, g_I(x) and g_Q(x) (+-1: the Norton current's
answer at that port to a current into icore, from an AC run at the bias point):

    S_phi(f) = [ < e_w(x)^2 > + < e_fl(x, f) >^2 ] / (2 pi f)^2,
    e(x) = h_I(x) g_I(x) sqrt(S_I(x)) + h_Q(x) g_Q(x) sqrt(S_Q(x))                   (P1c)

(`correlated_phase_psd`; uncorrelated ports would add their (P1) instead).

Injection locking (Adler, "A Study of Locking Phenomena in Oscillators"; model/adler.py):
linearised about the lock, the oscillator's own frequency noise acts as a detuning, so its
phase error answers it through G(s) of the locked dynamics and its phase, against the
(noiseless) incoming clock, is its free-running phase noise times |s G(s)|^2. With the model's
two parts (model/adler.py, A5: Adler's pole q, weight 1 - a, and the quadrature part 1 / tau,
weight a), w = 2 pi f:

    S_phi,locked(f) = S_phi(f) |s G(s)|^2,
    s G(s) = s [ (1 - a) / (s + q) + (a / (q tau)) / (s + 1 / tau) ]                 (P2)

For Adler's equation alone (a = 0, q = p = sqrt(w_L^2 - dw^2)) this is the high-pass
S_phi(f) f^2 / (f^2 + f_p^2) at f_p = p / (2 pi) (`locked`).

The injection's strength: noise n(t) of the injection DAC's current, relative to it, moves the
lock range, w_L (1 + k n) with k = d ln I1 / d ln I_dac (the injection pair's first harmonic
against its tail current). In (A1) at a residual detuning dw it acts as a detuning of -dw k n,
so the locked phase answers it through G(s) itself, low-passed, not through s G(s):

    S_phi,lock range(f) = (k dw)^2 S_n(f) |G(s)|^2                                  (P4)

(`lock_range_psd`; it vanishes at zero detuning and is the largest at the largest residual
detuning).

The incoming clock is taken noiseless (the added jitter is that of the IP's own devices).
The added rms jitter from f1 to f2 (10 kHz to 100 MHz in the iresclk specification):

    sigma_t = sqrt( int_f1^f2 S_phi,locked(f) df ) / (2 pi f0)                     (P3)
"""
from __future__ import annotations

import math

import numpy as np


class PhaseNoiseError(ValueError):
    """Inputs of the wrong shape, negative densities, or a range that can't be integrated."""


def source_phase_psd(h, s_white, f, s_flicker=None) -> np.ndarray:
    """(P1) for one source. h: (K,) sensitivity at the K bias points (rad/C); s_white: (K,)
    A^2/Hz; f: (M,) offsets (Hz); s_flicker: (K, M) flicker excess A^2/Hz at each f, or None."""
    h = np.asarray(h, dtype=float)
    sw = np.asarray(s_white, dtype=float)
    f = np.asarray(f, dtype=float)
    if h.ndim != 1 or sw.shape != h.shape or h.size < 2:
        raise PhaseNoiseError("h and the white densities need one value per bias point")
    if np.any(sw < 0) or not np.all(np.isfinite(sw)) or not np.all(np.isfinite(h)):
        raise PhaseNoiseError("densities must be finite and non-negative")
    if np.any(f <= 0):
        raise PhaseNoiseError("offset frequencies must be positive")
    dphi_dot = np.full(f.shape, np.mean(h ** 2 * sw))
    if s_flicker is not None:
        sf = np.asarray(s_flicker, dtype=float)
        if sf.shape != (h.size, f.size):
            raise PhaseNoiseError(f"flicker densities need shape {(h.size, f.size)}, not {sf.shape}")
        if np.any(sf < 0):
            raise PhaseNoiseError("flicker densities must be non-negative")
        dphi_dot = dphi_dot + np.mean(h[:, None] * np.sqrt(sf), axis=0) ** 2
    return dphi_dot / (2 * math.pi * f) ** 2


def locked(s_phi, f, f_p: float) -> np.ndarray:
    """(P2)."""
    if not f_p >= 0:
        raise PhaseNoiseError("the locking corner must be non-negative")
    f = np.asarray(f, dtype=float)
    return np.asarray(s_phi, dtype=float) * f ** 2 / (f ** 2 + f_p ** 2)


def parts_gain(f, q: float, frac: float, tau: float) -> np.ndarray:
    """G(j 2 pi f) of (P2) (s per rad): the locked phase error's answer to a detuning."""
    if not (q > 0 and tau > 0 and 0.0 <= frac <= 1.0):
        raise PhaseNoiseError(f"q {q:.4g} 1/s, tau {tau:.4g} s, weight {frac:.4g}: out of range")
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1.0 - frac) / (s + q) + (frac / (q * tau)) / (s + 1.0 / tau)


def parts_transfer(f, q: float, frac: float, tau: float) -> np.ndarray:
    """|s G(s)|^2 of (P2) at the offsets f (Hz): from the free-running to the locked noise."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return np.abs(s * parts_gain(f, q, frac, tau)) ** 2


def two_state_gain(f, q: float, k: float, tau_s: float) -> np.ndarray:
    """G(j 2 pi f) of the two-state model (model/adler.py, A7; s per rad): (s tau_s + 1) /
    (tau_s s^2 + (1 + k tau_s) s + q), the locked phase error's answer to a detuning, with the
    static stiffness q and the instantaneous one k (1/s)."""
    if not (q > 0 and k > 0 and tau_s > 0):
        raise PhaseNoiseError(f"q {q:.4g} 1/s, k {k:.4g} 1/s, tau_s {tau_s:.4g} s: out of range")
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (s * tau_s + 1.0) / (tau_s * s * s + (1.0 + k * tau_s) * s + q)


def two_state_transfer(f, q: float, k: float, tau_s: float) -> np.ndarray:
    """|s G(s)|^2 of (A7) at the offsets f (Hz): from the free-running to the locked noise
    (P2); 1 far above the poles, (2 pi f / q)^2 far below."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return np.abs(s * two_state_gain(f, q, k, tau_s)) ** 2


def transfer_corner_hz(transfer, f_lo: float, f_hi: float, top: float = 1.0) -> float:
    """The offset (Hz) in [f_lo, f_hi] where a rising transfer (a function of an array of
    offsets) reaches half of top, by bisection on a log scale."""
    lo, hi = f_lo, f_hi
    if not (transfer(np.array([lo]))[0] < 0.5 * top < transfer(np.array([hi]))[0]):
        raise PhaseNoiseError("the transfer does not cross half its high-frequency value")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if transfer(np.array([mid]))[0] < 0.5 * top:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def high_limit(q: float, frac: float, tau: float) -> float:
    """|s G(s)|^2 of (P2) far above both poles: ((1 - a) + a / (q tau))^2."""
    return ((1.0 - frac) + frac / (q * tau)) ** 2


def corner_hz(q: float, frac: float, tau: float) -> float:
    """The offset (Hz) where (P2)'s transfer reaches half its value far above the poles (the
    locking corner; f_p of Adler's single pole)."""
    top = high_limit(q, frac, tau)
    lo, hi = 1e-3 * min(q, 1 / tau) / (2 * math.pi), 1e3 * max(q, 1 / tau) / (2 * math.pi)
    if not (parts_transfer([lo], q, frac, tau)[0] < 0.5 * top < parts_transfer([hi], q, frac, tau)[0]):
        raise PhaseNoiseError("the transfer does not cross half its high-frequency value")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if parts_transfer([mid], q, frac, tau)[0] < 0.5 * top:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def correlated_phase_psd(hs, signs, s_whites, f, s_flickers=None) -> np.ndarray:
    """(P1c) for one source seen at several ports. hs, signs, s_whites: one (K,) array a port
    (the ISF at the port, the sign of the port's transfer, the white density in A^2/Hz);
    s_flickers: one (K, M) array a port, or None."""
    f = np.asarray(f, dtype=float)
    if not (len(hs) == len(signs) == len(s_whites)) or not hs:
        raise PhaseNoiseError("one ISF, sign and density a port")
    if s_flickers is not None and len(s_flickers) != len(hs):
        raise PhaseNoiseError("one flicker density a port")
    if np.any(f <= 0):
        raise PhaseNoiseError("offset frequencies must be positive")
    k = np.asarray(hs[0]).size
    e_w = np.zeros(k)
    e_fl = np.zeros((k, f.size))
    for j, (h, g, sw) in enumerate(zip(hs, signs, s_whites)):
        h, g, sw = (np.asarray(x, dtype=float) for x in (h, g, sw))
        if h.shape != (k,) or g.shape != (k,) or sw.shape != (k,) or k < 2:
            raise PhaseNoiseError("each port needs one ISF value, sign and density per bias point")
        if np.any(sw < 0) or not (np.all(np.isfinite(sw)) and np.all(np.isfinite(h))):
            raise PhaseNoiseError("densities must be finite and non-negative")
        if not np.all(np.isin(g, (-1.0, 1.0))):
            raise PhaseNoiseError("a port's transfer sign must be +1 or -1")
        e_w += h * g * np.sqrt(sw)
        if s_flickers is not None:
            sf = np.asarray(s_flickers[j], dtype=float)
            if sf.shape != (k, f.size) or np.any(sf < 0):
                raise PhaseNoiseError(f"flicker densities need shape {(k, f.size)}, non-negative")
            e_fl += (h * g)[:, None] * np.sqrt(sf)
    return (np.mean(e_w ** 2) + np.mean(e_fl, axis=0) ** 2) / (2 * math.pi * f) ** 2


def lock_range_psd(f, s_rel, k_inj: float, dw: float, q: float = 0.0, frac: float = 0.0,
                   tau: float = 1.0, gain=None) -> np.ndarray:
    """(P4): the locked phase noise (rad^2/Hz) that the injection current's relative noise
    s_rel (1/Hz at f) makes through the lock range, at a residual detuning dw (rad/s),
    through gain (G at f, s per rad) when given, else (A5)'s parts_gain(f, q, frac, tau)."""
    s_rel = np.asarray(s_rel, dtype=float)
    if s_rel.shape != np.shape(f) or np.any(s_rel < 0) or not np.all(np.isfinite(s_rel)):
        raise PhaseNoiseError("the relative densities need one finite, non-negative value an offset")
    if not (k_inj > 0 and math.isfinite(dw)):
        raise PhaseNoiseError("the first harmonic's slope must be positive and the detuning finite")
    g = parts_gain(f, q, frac, tau) if gain is None else np.asarray(gain)
    if g.shape != np.shape(f) or not np.all(np.isfinite(g)):
        raise PhaseNoiseError("the gain needs one finite value an offset")
    return (k_inj * dw) ** 2 * s_rel * np.abs(g) ** 2


def integrate_log(f, s, f1: float, f2: float) -> float:
    """int_f1^f2 s df for a density sampled at f (log-spaced), interpolated as a power law
    between samples; f must cover [f1, f2]."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise PhaseNoiseError("frequencies must be increasing, one density each")
    if f[0] > f1 * (1 + 1e-12) or f[-1] < f2 * (1 - 1e-12):
        raise PhaseNoiseError(f"the densities cover {f[0]:.3g} to {f[-1]:.3g} Hz, not {f1:.3g} to {f2:.3g}")
    if np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise PhaseNoiseError("densities must be positive and finite to integrate on a log scale")
    grid = np.logspace(math.log10(f1), math.log10(f2), 2001)
    ls = np.interp(np.log(grid), np.log(f), np.log(s))
    return float(np.trapezoid(np.exp(ls), grid))


def jitter_s(f, s_phi, f0: float, f1: float = 1e4, f2: float = 1e8) -> float:
    """(P3): rms jitter in seconds."""
    return math.sqrt(integrate_log(f, s_phi, f1, f2)) / (2 * math.pi * f0)


def flicker_excess(s_low, s_white) -> np.ndarray:
    """S_fl = max(S - S_w, 0) at each low frequency: (K, M) from (K, M) and (K,)."""
    s_low = np.asarray(s_low, dtype=float)
    s_white = np.asarray(s_white, dtype=float)
    return np.maximum(s_low - s_white[:, None], 0.0)
