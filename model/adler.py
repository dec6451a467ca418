"""Injection locking in the phase domain: Adler's equation and the phase domain response.

Adler (Adler, "A Study of Locking Phenomena in Oscillators", the locking condition and the
equation of the beat): an oscillator of free-running angular frequency w_free with an injected
signal of angular frequency w_ref obeys, for the phase psi = phi_osc - phi_ref,

    d psi / dt = (w_free - w_ref) - w_L sin(psi - psi0)                         (A1)

w_L is the one-sided lock range: the oscillator locks for |w_free - w_ref| <= w_L, at

    psi_lock = psi0 + asin((w_free - w_ref) / w_L)                              (A2)

and a small error about the lock decays at the rate  p = w_L cos(psi_lock - psi0)
= sqrt(w_L^2 - (w_free - w_ref)^2)                                             (A3)

The full lock range (the width of incoming frequencies that lock) is 2 w_L, in Hz w_L / pi.
For the basic LC oscillator the reference dissertation (Yoon, "Quadrature Resonant Clock with
Frequency Tuning Capacitor and Amplitude Control Feedback Loop", section 2.4.2, eq. 2.2) gives
w_L = (w0 / 2Q) I_inj / I_osc (small injection).

Phase domain response (the same dissertation, section 2.4.3): P(psi), the phase change of the
output per cycle caused by injection at relative phase psi; the lock range is
w0 (Pmax - Pmin) / (2 pi N) (eq. 2.3; N = 1 here). With (A1), P(psi) = -(2 pi / w0) w_L
sin(psi - psi0) and eq. 2.3 gives 2 w_L. `pdr_from_beat` measures P from the beat of an
oscillator injected just outside its lock range, where psi runs through every value.

The locked dynamics, linearised (`parts_response`): about a lock, the phase error psi answers
a detuning d(w) (a change of the incoming frequency, or of the oscillator's own: its frequency
noise) through G(s) = psi / d(w), whose settled value is G(0) = 1 / q, q = w_L cos(psi_lock -
psi0) of (A3) (the lock's stiffness, which the fit to two locked phases sets). The model's
answer to a small step is Adler's pole q for the part 1 - a and the quadrature part a with its
own time constant tau (`with_quadrature_part`, fitted to the block deck's phase response):

    y(t) = (1 - a) (1 - exp(-q t)) + a (1 - exp(-t / tau))                        (A4)
    G(s) = (1 - a) / (s + q) + (a / (q tau)) / (s + 1 / tau)                       (A5)

(a = 0 is Adler's single pole). Both poles are identified: q by the lock range and the
detuning, 1 / tau by the fit. The quadrature part is the Q tank's phase: injected into the I
tank alone, the clock pulls I, and Q follows through the coupling with the coupled tanks' own
time constant (set, as the envelope's, by the tanks' bandwidth and the cores' excess gain;
hence near the amplitude's); through the coupling Q's lag acts back on I's phase. The I tank's
amplitude hardly moves in a locked step (under 1 mV at tt). (A5) holds
over the band the added jitter integrates (to 100 MHz); far above the lock, s G(s) tends to
(1 - a) + a / (q tau) rather than 1: the fast states that would carry it back to 1 are not
identified by the runs (a third pole fitted to them once took about 1 % of the weight and
moved from 1.06 to 4.3 GHz on a 3 % change of its input), so the model has none.
The oscillator's own phase noise, locked, is its free-running noise times |s G(s)|^2
(model/phasenoise.py, P2).
(A4) and (A5) are kept for the record: the benches now use the two-state model (A6, A7, at
the end of this module), whose G(s) starts the phase at the full detuning (s G -> 1, which
(A5) misses: its answer to a phase step starts at (1 - a) + a / (q tau) of the step) and
whose nonlinear form answers the judged phase steps with the same parameters.

A phase step of the incoming clock (`phase_step_response`): the clock's phase advances by
dphi within t_ramp (its frequency w_ref + dphi / t_ramp meanwhile); (A1) carries psi from
psi_lock - dphi back to psi_lock, and the oscillator's own phase, against the clock's time
base before the step, moves by dphi in all. Far from the lock Adler's restoring term w_L
sin(psi - psi0) falls below its linear slope (by 36 % at a quarter turn): the step tests the
sine's curvature and the lock range, which no small frequency step reaches.
"""
from __future__ import annotations

import math

import numpy as np


class AdlerError(ValueError):
    """Inputs out of the model's range (no lock, a non-positive lock range, too few points)."""


def omega_l(lock_range_hz: float) -> float:
    """One-sided lock range w_L (rad/s) from the full lock range in Hz."""
    if not lock_range_hz > 0:
        raise AdlerError(f"lock range {lock_range_hz} Hz is not positive")
    return math.pi * lock_range_hz


def locked_phase(dw: float, wl: float, psi0: float = 0.0) -> float:
    """(A2): the locked phase psi (rad) for a detuning dw = w_free - w_ref (rad/s)."""
    if not wl > 0:
        raise AdlerError("w_L must be positive")
    if abs(dw) > wl:
        raise AdlerError(f"detuning {dw / 2 / math.pi:.4g} Hz is outside the one-sided lock range "
                         f"{wl / 2 / math.pi:.4g} Hz: no lock")
    return psi0 + math.asin(dw / wl)


def locking_rate(dw: float, wl: float) -> float:
    """(A3): the decay rate (1/s) of a small phase error about the lock."""
    if abs(dw) >= wl:
        raise AdlerError("no lock: the detuning reaches the lock range")
    return math.sqrt(wl * wl - dw * dw)


def dpsi_dt(psi, dw: float, wl: float, psi0: float = 0.0):
    """(A1)."""
    return dw - wl * np.sin(psi - psi0)


def integrate(psi_start: float, dw: float, wl: float, t_end: float, dt: float,
              psi0: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """(A1) by fourth-order Runge-Kutta from psi_start over [0, t_end] in steps dt."""
    if not (t_end > 0 and dt > 0):
        raise AdlerError("t_end and dt must be positive")
    n = int(math.ceil(t_end / dt))
    h = t_end / n
    t = np.linspace(0.0, t_end, n + 1)
    psi = np.empty(n + 1)
    psi[0] = x = psi_start
    for i in range(n):
        k1 = dw - wl * math.sin(x - psi0)
        k2 = dw - wl * math.sin(x + 0.5 * h * k1 - psi0)
        k3 = dw - wl * math.sin(x + 0.5 * h * k2 - psi0)
        k4 = dw - wl * math.sin(x + h * k3 - psi0)
        x += h / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
        psi[i + 1] = x
    return t, psi


def step_response(dw_before: float, dw_after: float, wl: float, t_end: float | None = None,
                  dt: float | None = None) -> dict:
    """The locked oscillator's answer to a step of the incoming frequency.

    Before the step the phase sits at its lock (A2) for dw_before; after it, (A1) with
    dw_after. Returns the settled phase shift (rad), the time (s) from the step until the
    phase stays within 10 % of that shift of its final value, and the trajectory.
    """
    p_before = locked_phase(dw_before, wl)
    p_after = locked_phase(dw_after, wl)
    shift = p_after - p_before
    rate = locking_rate(dw_after, wl)
    t_end = t_end or 12.0 / rate
    dt = dt or 0.01 / max(rate, wl)
    t, psi = integrate(p_before, dw_after, wl, t_end, dt)
    return dict(shift_rad=shift, t_settle_s=settle_time(t, psi - p_before, shift),
                t=t, psi=psi - p_before)


def settle_time(t, x, final: float, frac: float = 0.1) -> float:
    """First time from which |x - final| <= frac |final| to the end of t (linear
    interpolation at the last exit). Raises AdlerError when the end is outside the band or
    final is zero."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 3 or not np.all(np.isfinite(x)):
        raise AdlerError("a settling time needs three or more finite samples")
    band = frac * abs(final)
    if band <= 0:
        raise AdlerError("the final value is zero: no band to settle in")
    out = np.abs(x - final) > band
    if out[-1]:
        raise AdlerError("the response is outside the band at its end: not settled")
    idx = np.nonzero(out)[0]
    if idx.size == 0:
        return float(t[0])
    i = int(idx[-1])
    e0 = abs(x[i] - final) - band
    e1 = abs(x[i + 1] - final) - band
    return float(t[i] + (t[i + 1] - t[i]) * e0 / (e0 - e1))


def lock_range_from_pdr(p_rad, f0_hz: float, n: int = 1) -> float:
    """Eq. 2.3 of the reference dissertation: the full lock range (Hz) f0 (Pmax - Pmin) /
    (2 pi N) from a phase domain response sampled over a whole cycle of psi."""
    p = np.asarray(p_rad, dtype=float)
    if p.size < 4 or not np.all(np.isfinite(p)):
        raise AdlerError("a phase domain response needs four or more finite points")
    return float(f0_hz * (p.max() - p.min()) / (2 * math.pi * n))


def pdr_from_beat(psi_per_cycle, dw_per_cycle: float, harmonics: int = 3) -> dict:
    """The phase domain response from an unlocked beat.

    psi_per_cycle: psi (rad, unwrapped) once per oscillator cycle while the oscillator is
    injected outside its lock range, so that psi runs through at least one whole turn.
    dw_per_cycle: the free-running slip (w_free - w_ref) / f_ref in rad per cycle, measured
    with no injection. Per (A1), the change of psi over one cycle is dw_per_cycle + P(psi);
    P is fitted as a Fourier series in psi of the given order (least squares on the
    cycle-to-cycle differences, each placed at the cycle's mid phase).

    Returns the coefficients, P sampled on 360 points, and the Adler fit of its first
    harmonic: P1(psi) = -A sin(psi - psi0), A in rad per cycle (w_L = A f_ref).
    """
    psi = np.asarray(psi_per_cycle, dtype=float)
    if psi.ndim != 1 or psi.size < 8 or not np.all(np.isfinite(psi)):
        raise AdlerError("a beat needs eight or more finite phase samples")
    turns = abs(psi[-1] - psi[0]) / (2 * math.pi)
    if turns < 1.0:
        raise AdlerError(f"the beat covers {turns:.2f} turns of psi: fewer than one (locked?)")
    d = np.diff(psi) - dw_per_cycle
    mid = 0.5 * (psi[1:] + psi[:-1])
    cols = [np.ones_like(mid)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * mid), np.sin(k * mid)]
    a = np.linalg.lstsq(np.column_stack(cols), d, rcond=None)[0]
    grid = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    pg = np.full_like(grid, a[0])
    for k in range(1, harmonics + 1):
        pg += a[2 * k - 1] * np.cos(k * grid) + a[2 * k] * np.sin(k * grid)
    c1, s1 = a[1], a[2]
    # -A sin(psi - psi0) = -A cos(psi0) sin(psi) + A sin(psi0) cos(psi)
    amp = math.hypot(c1, s1)
    psi0 = math.atan2(c1, -s1)
    resid = d - np.column_stack(cols) @ a
    return dict(coef=a, grid=grid, p=pg, amp=amp, psi0=psi0, mean=a[0],
                rms_residual=float(np.sqrt(np.mean(resid ** 2))), turns=turns)


def pdr_eval(coef, psi):
    """P(psi) of a Fourier fit from pdr_from_beat (rad per cycle)."""
    a = np.asarray(coef, dtype=float)
    psi = np.asarray(psi, dtype=float)
    out = np.full(psi.shape, a[0])
    for k in range(1, (a.size - 1) // 2 + 1):
        out = out + a[2 * k - 1] * np.cos(k * psi) + a[2 * k] * np.sin(k * psi)
    return out


def pdr_lock(coef, slip: float, near: float | None = None) -> float:
    """A stable locked psi for a free-running slip (rad per cycle): a root of slip + P(psi)
    where it falls through zero (the one nearest `near`, if given). AdlerError: no lock."""
    grid = np.linspace(-math.pi, math.pi, 3601)
    g = slip + pdr_eval(coef, grid)
    idx = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if idx.size == 0:
        raise AdlerError("the slip is outside the phase domain response's range: no lock")
    roots = grid[idx] + (grid[idx + 1] - grid[idx]) * g[idx] / (g[idx] - g[idx + 1])
    if near is None:
        return float(roots[0])
    d = (roots - near + math.pi) % (2 * math.pi) - math.pi
    return float(near + d[np.argmin(np.abs(d))])


def pdr_step_response(coef, slip_before: float, slip_after: float, f_ref: float,
                      near: float | None = None, cycles: int = 400) -> dict:
    """(A1) with the measured phase domain response in place of its first harmonic,
    d psi / d cycle = slip + P(psi): the locked phase before a step of the incoming frequency,
    the trajectory after it (RK4, 20 steps a cycle), the settled shift and the time to settle
    within 10 % of it."""
    p0 = pdr_lock(coef, slip_before, near)
    p1 = pdr_lock(coef, slip_after, p0)
    h = 0.05
    n = int(cycles / h)
    x = p0
    psi = np.empty(n + 1)
    psi[0] = x

    def g(v):
        return slip_after + float(pdr_eval(coef, v))

    for i in range(n):
        k1 = g(x)
        k2 = g(x + 0.5 * h * k1)
        k3 = g(x + 0.5 * h * k2)
        k4 = g(x + h * k3)
        x += h / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
        psi[i + 1] = x
    t = np.arange(n + 1) * h / f_ref
    shift = p1 - p0
    if abs(psi[-1] - p1) > 0.01 * max(abs(shift), 1e-6):
        raise AdlerError("the trajectory after the step does not reach the new lock")
    return dict(shift_rad=shift, t_settle_s=settle_time(t, psi - p0, shift), t=t, psi=psi - p0,
                psi_before=p0)


def fit_two_locks(psi_a: float, psi_b: float, slip_a: float, slip_b: float) -> tuple[float, float]:
    """w_L and psi0 of (A1) from two locked states (the simulated phase response to a step).

    Per cycle of the incoming clock, (A1) reads d psi / d cycle = slip - A sin(psi - psi0),
    slip = 2 pi (f_free - f_ref) / f_ref; locked at psi_a with slip_a and at psi_b with slip_b:
    A sin(alpha) = slip_a, A sin(alpha + d) = slip_b with alpha = psi_a - psi0, d = psi_b -
    psi_a, so A cos(alpha) = (slip_b - slip_a cos d) / sin d. Returns (A in rad per cycle,
    psi0). A lock needs cos(alpha) > 0 (the stable side); otherwise, or with no change of
    phase, AdlerError."""
    d = psi_b - psi_a
    if abs(math.sin(d)) < 1e-6:
        raise AdlerError("the two locked phases are equal: the step gave no phase response")
    c = (slip_b - slip_a * math.cos(d)) / math.sin(d)
    if c <= 0:
        raise AdlerError("the locked phases are not those of a stable lock of (A1)")
    amp = math.hypot(slip_a, c)
    alpha = math.atan2(slip_a, c)
    return amp, psi_a - alpha


def normalized_response(t, dw_before: float, dw_after: float, wl: float) -> np.ndarray:
    """Adler's answer (step_response) to a step of the incoming frequency, divided by its
    settled shift, at the times t (s from the step; 0 before it)."""
    r = step_response(dw_before, dw_after, wl, t_end=max(float(np.max(t)), 1e-12) * 1.01 + 1e-12)
    y = np.interp(np.asarray(t, dtype=float), r["t"], r["psi"] / r["shift_rad"])
    return np.where(np.asarray(t) < 0, 0.0, y)


def with_quadrature_part(y_fast, t, frac: float, tau: float) -> np.ndarray:
    """A normalised step response whose part `frac` settles with the time constant tau
    instead of Adler's: (1 - frac) y_fast + frac (1 - exp(-t / tau)) (0 before the step), the
    model's answer (A4).

    The locked oscillator's phase has a state that Adler's equation leaves out: the Q tank's
    phase, which follows the injected I tank through the coupling with the coupled tanks' own
    time constant and acts back on I's phase (the module's text). Slower than Adler's pole at
    tt and fast; at slow it may be faster."""
    t = np.asarray(t, dtype=float)
    part = np.where(t < 0, 0.0, 1.0 - np.exp(-np.maximum(t, 0.0) / tau))
    return (1.0 - frac) * np.asarray(y_fast, dtype=float) + frac * part


def fit_quadrature_part(t, y, y_fast, taus=None) -> tuple[float, float, float]:
    """(frac, tau, rms) of with_quadrature_part fitted to a measured normalised response y(t)
    (least squares: frac exactly for each tau of a grid, the best tau kept)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    yf = np.asarray(y_fast, dtype=float)
    if not (t.shape == y.shape == yf.shape) or t.size < 8 or not np.all(np.isfinite(y)):
        raise AdlerError("a quadrature-part fit needs eight or more finite samples of equal shapes")
    taus = np.geomspace(0.2e-9, 20e-9, 200) if taus is None else np.asarray(taus)
    best = None
    d = y - yf
    for tau in taus:
        g = (1.0 - np.exp(-t / tau)) - yf
        gg = float(g @ g)
        if gg <= 0:
            continue
        frac = float(np.clip((d @ g) / gg, 0.0, 1.0))
        rms = float(np.sqrt(np.mean((d - frac * g) ** 2)))
        if best is None or rms < best[2]:
            best = (frac, float(tau), rms)
    if best is None:
        raise AdlerError("no quadrature part fits")
    return best


def parts_response(t, q: float, frac: float, tau: float) -> np.ndarray:
    """(A4): the model's normalised answer to a small detuning step at the times t (s from
    the step; 0 before)."""
    if not (q > 0 and tau > 0 and 0.0 <= frac <= 1.0):
        raise AdlerError(f"q {q:.4g} 1/s, tau {tau:.4g} s and weight {frac:.4g}: out of range")
    t = np.asarray(t, dtype=float)
    tp = np.maximum(t, 0.0)
    y = (1.0 - frac) * (1.0 - np.exp(-q * tp)) + frac * (1.0 - np.exp(-tp / tau))
    return np.where(t < 0, 0.0, y)


def integrate_pieces(psi_start: float, pieces, wl: float, dt: float,
                     psi0: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """(A1) by RK4 through pieces [(duration, dw), ...] of constant detuning in turn, steps
    of at most dt: the times from the start and psi."""
    ts, ps, t0, x = [np.zeros(1)], [np.array([psi_start])], 0.0, psi_start
    for dur, dw in pieces:
        if not dur > 0:
            raise AdlerError("every piece needs a positive duration")
        t, psi = integrate(x, dw, wl, dur, dt, psi0)
        ts.append(t0 + t[1:])
        ps.append(psi[1:])
        t0, x = t0 + dur, float(psi[-1])
    return np.concatenate(ts), np.concatenate(ps)


def phase_step_response(dw: float, wl: float, dphi: float, t_ramp: float, t_end: float,
                        dt: float | None = None) -> dict:
    """The locked oscillator's answer to a phase step of the incoming clock (the module's
    text): locked at (A2) for dw = w_free - w_ref, the clock's phase advances by dphi (rad)
    within t_ramp, then (A1) to t_end. Returns the times from the step's start, the
    oscillator's phase change against the clock's time base before the step (dphi once
    settled) and psi."""
    if not (0 < abs(dphi) < math.pi and t_ramp > 0 and t_end > t_ramp):
        raise AdlerError("a phase step needs 0 < |dphi| < pi and 0 < t_ramp < t_end")
    p_lock = locked_phase(dw, wl)
    rate = locking_rate(dw, wl)
    dt = dt or 0.01 / max(rate, wl)
    t, psi = integrate_pieces(p_lock, [(t_ramp, dw - dphi / t_ramp), (t_end - t_ramp, dw)], wl, dt)
    clock = dphi * np.minimum(t / t_ramp, 1.0)
    return dict(t=t, osc=psi - p_lock + clock, psi=psi, psi_lock=p_lock)


# ---------------------------------------------------------------------------------------------
# The two-state model (A6): Adler's equation with a lagging part of its restoring term
#
#     d psi / dt = dw - w_i sin(psi - psi0) + z
#     d z / dt   = ((w_i - w_L) sin(psi - psi0) - z) / tau_s                   (A6)
#
# Settled, z = (w_i - w_L) sin(psi - psi0) and (A6) is (A1) with the lock range w_L: the same
# locked phases (A2), the same static stiffness q = w_L cos(psi_lock - psi0) (A3). A fast change
# meets the instantaneous stiffness k = w_i cos(psi_lock - psi0); the part w_i - w_L of the
# restoring term takes it back with tau_s (the Q tank's phase following I through the
# coupling, which lags the injected I tank). Linearised about the lock, the phase error answers a
# detuning through
#
#     G(s) = (s tau_s + 1) / (tau_s s^2 + (1 + k tau_s) s + q)                   (A7)
#
# with G(0) = 1 / q (the static lock) and s G(s) -> 1 far above its poles (a detuning step
# first moves the phase at the full detuning; a phase step is first met by the full
# instantaneous stiffness): one transfer for the fit's frequency step, the judged phase steps
# and the locked noise. w_i = w_L is (A1) itself. w_i and tau_s are fitted to the block deck's
# own frequency step (fit_two_state), w_L and psi0 to its two locked phases (fit_two_locks).

def two_state_lock(dw: float, wl: float, wi: float) -> tuple[float, float]:
    """(A6)'s locked state at a detuning dw: psi - psi0 (A2) and z."""
    e = locked_phase(dw, wl)
    return e, (wi - wl) * math.sin(e)


def two_state_rates(dw: float, wl: float, wi: float, tau_s: float) -> dict:
    """(A7) at a detuning dw: the static and instantaneous stiffnesses q and k (1/s) and the
    poles (1/s, complex when they pair), the slowest decay rate (the smallest real part)."""
    if not (wl > 0 and wi > 0 and tau_s > 0):
        raise AdlerError("w_L, w_i and tau_s must be positive")
    c = math.cos(locked_phase(dw, wl))
    q, k = wl * c, wi * c
    poles = np.roots([tau_s, 1.0 + k * tau_s, q]) * -1.0
    return dict(q=q, k=k, poles=poles, slowest=float(np.min(poles.real)))


def integrate_two_state(e_start: float, z_start: float, pieces, wl: float, wi: float,
                        tau_s: float, dt: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(A6) by fourth-order Runge-Kutta (psi0 = 0) through pieces [(duration, dw), ...] of
    constant detuning in turn, steps of at most dt: the times from the start, psi and z."""
    if not (dt > 0 and tau_s > 0):
        raise AdlerError("dt and tau_s must be positive")
    g = wi - wl
    ts, es, zs = [0.0], [e_start], [z_start]
    t0, e, z = 0.0, float(e_start), float(z_start)

    def f(e, z, dw):
        s = math.sin(e)
        return dw - wi * s + z, (g * s - z) / tau_s

    for dur, dw in pieces:
        if not dur > 0:
            raise AdlerError("every piece needs a positive duration")
        n = int(math.ceil(dur / dt))
        h = dur / n
        for i in range(n):
            a1, b1 = f(e, z, dw)
            a2, b2 = f(e + 0.5 * h * a1, z + 0.5 * h * b1, dw)
            a3, b3 = f(e + 0.5 * h * a2, z + 0.5 * h * b2, dw)
            a4, b4 = f(e + h * a3, z + h * b3, dw)
            e += h / 6.0 * (a1 + 2 * a2 + 2 * a3 + a4)
            z += h / 6.0 * (b1 + 2 * b2 + 2 * b3 + b4)
            ts.append(t0 + (i + 1) * h)
            es.append(e)
            zs.append(z)
        t0 += dur
    return np.array(ts), np.array(es), np.array(zs)


def two_state_dt(wl: float, wi: float, tau_s: float) -> float:
    """A Runge-Kutta step for (A6): a thirtieth of its fastest time constant."""
    return 0.033 / max(wl, wi, 1.0 / tau_s)


def two_state_step(t, dw_before: float, dw_after: float, wl: float, wi: float,
                   tau_s: float) -> np.ndarray:
    """(A6)'s answer to a step of the incoming frequency from a lock at dw_before to
    dw_after, divided by its settled shift (A2's), at the times t (s from the step; 0 before)."""
    t = np.asarray(t, dtype=float)
    e0, z0 = two_state_lock(dw_before, wl, wi)
    e1 = locked_phase(dw_after, wl)
    if e1 == e0:
        raise AdlerError("a step that moves no locked phase has no normalised answer")
    t_end = max(float(np.max(t)), 1e-12) * 1.01 + 1e-12
    tt, e, _ = integrate_two_state(e0, z0, [(t_end, dw_after)], wl, wi, tau_s,
                                   two_state_dt(wl, wi, tau_s))
    return np.where(t < 0, 0.0, np.interp(t, tt, (e - e0) / (e1 - e0)))


def fit_two_state(t, y, dw_before: float, dw_after: float, wl: float,
                  ratio_bounds=(0.5, 30.0), tau_bounds=(0.02e-9, 20e-9)) -> tuple[float, float, float, bool]:
    """(w_i, tau_s, rms, on_bound) of (A6) fitted to a measured normalised answer y(t) to a
    step of the incoming frequency from dw_before to dw_after (w_L fixed: fit_two_locks):
    the best of least squares from the four best points of a 12 x 12 grid in ln(w_i / w_L)
    and ln(tau_s) (finite differences of 2 % in each, wider than the Runge-Kutta step's own
    ripple).
    on_bound: the fit ends on a bound of the grid (w_i / w_L to 30, tau_s from 20 ps: a
    following faster than the cycle-sampled run resolves; its weight is still fitted).
    AdlerError when the samples are too few or not finite."""
    from scipy.optimize import least_squares
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.size < 8 or not np.all(np.isfinite(y)):
        raise AdlerError("a two-state fit needs eight or more finite samples of equal shapes")
    lo = np.log([ratio_bounds[0], tau_bounds[0]])
    hi = np.log([ratio_bounds[1], tau_bounds[1]])

    def res(p):
        return two_state_step(t, dw_before, dw_after, wl, wl * math.exp(p[0]), math.exp(p[1])) - y

    grid = sorted((float(np.sum(res(np.array([a, b])) ** 2)), a, b)
                  for a in np.linspace(lo[0], hi[0], 12) for b in np.linspace(lo[1], hi[1], 12))
    best = (grid[0][0], np.array(grid[0][1:]))
    for _, a0, b0 in grid[:4]:
        r = least_squares(res, [a0, b0], bounds=(lo, hi), diff_step=0.02, x_scale=[0.3, 0.3],
                          xtol=1e-4)
        c = float(np.sum(r.fun ** 2))
        if c < best[0]:
            best = (c, r.x)
    x = best[1]
    fun = res(x)
    on_bound = bool(np.any(np.isclose(x, lo, atol=1e-2)) or np.any(np.isclose(x, hi, atol=1e-2)))
    return wl * math.exp(x[0]), math.exp(x[1]), float(np.sqrt(np.mean(fun ** 2))), on_bound


def two_state_phase_steps(dw: float, wl: float, wi: float, tau_s: float, steps, t_ramp: float):
    """(A6)'s answer to phase steps of the incoming clock in turn, from the lock at dw: steps
    [(start, dphi, end), ...] (s, rad; the first from 0), each the clock's phase moved by
    dphi within t_ramp. Returns the times, the oscillator's own phase change against the
    clock's time base before the first step, and psi - psi0."""
    if not steps:
        raise AdlerError("no phase step to answer")
    e0, z0 = two_state_lock(dw, wl, wi)
    pieces, pts, adv, t_prev = [], [(0.0, 0.0)], 0.0, 0.0
    for ta, dphi, te in steps:
        if not (0 < abs(dphi) < math.pi and te - ta > t_ramp > 0 and ta >= t_prev):
            raise AdlerError("a phase step needs 0 < |dphi| < pi, a run longer than its ramp, "
                             "and steps in turn")
        if ta > t_prev:
            pieces.append((ta - t_prev, dw))
        pieces += [(t_ramp, dw - dphi / t_ramp), (te - ta - t_ramp, dw)]
        pts += [(ta, adv), (ta + t_ramp, adv + dphi), (te, adv + dphi)]
        adv += dphi
        t_prev = te
    tt, e, _ = integrate_two_state(e0, z0, pieces, wl, wi, tau_s, two_state_dt(wl, wi, tau_s))
    ct, cp = zip(*pts)
    return tt, e - e0 + np.interp(tt, ct, cp), e
