"""benches/blocks/inj_tb.py settle_time (the turn-on after inj_en rises) on known waveforms,
and its refusals."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import inj_tb  # noqa: E402
import measure  # noqa: E402

F = 7.0e9


def wave(tau, t_on=1e-9, t_end=11e-9, phase_step=0.0):
    t = np.arange(0, t_end, 1 / F / 100)
    env = np.where(t < t_on, 0.0, 1 - np.exp(-(t - t_on) / tau))
    ph = np.where(t < t_on, 0.0, phase_step * np.exp(-(t - t_on) / tau))
    return t, env * np.sin(2 * math.pi * F * t + ph)


def test_exponential_turn_on_known():
    tau = 0.5e-9
    t, x = wave(tau)
    # within 5 % once exp(-dt/tau) < 0.05: dt = 3 tau = 1.5 ns, rounded up to whole cycles
    # (a cycle's harmonic averages the envelope over it, so the first good cycle ends near
    # 3 tau plus half a cycle)
    s5 = inj_tb.settle_time(t, x, F, 1e-9, tol=0.05)
    s1 = inj_tb.settle_time(t, x, F, 1e-9, tol=0.01)
    assert s5 == pytest.approx(3 * tau, abs=1.5 / F)
    assert s1 == pytest.approx(math.log(100) * tau, abs=1.5 / F)
    assert s1 > s5


def test_phase_counts_too():
    # full amplitude at once, but the phase 0.3 rad off and relaxing: settles only with it
    t = np.arange(0, 11e-9, 1 / F / 100)
    tau = 0.4e-9
    ph = np.where(t < 1e-9, 0.0, 0.3 * np.exp(-(t - 1e-9) / tau))
    x = np.sin(2 * math.pi * F * t + ph)
    s = inj_tb.settle_time(t, x, F, 1e-9, tol=0.05)
    assert s == pytest.approx(tau * math.log(0.3 / 0.05), abs=1.5 / F)


def test_never_settles_or_short_record_fails():
    t, x = wave(20e-9)
    with pytest.raises(measure.MeasureError):
        inj_tb.settle_time(t, x, F, 1e-9, tol=0.01)
    t, x = wave(0.1e-9, t_end=2e-9)
    with pytest.raises(measure.MeasureError):
        inj_tb.settle_time(t, x, F, 1e-9)
    t = np.arange(0, 11e-9, 1e-9 / 7)
    with pytest.raises(measure.MeasureError):
        inj_tb.settle_time(t, np.sin(2 * math.pi * F * t), F, 1e-9)
    t, _ = wave(1e-9)
    with pytest.raises(measure.MeasureError):
        inj_tb.settle_time(t, np.zeros(t.size), F, 1e-9)


def test_mean_settles_known_and_bad_harmonic_refused():
    t = np.arange(0, 11e-9, 1 / F / 100)
    tau = 0.5e-9
    x = np.where(t < 1e-9, 0.0, 2e-3 * (1 - np.exp(-(t - 1e-9) / tau))) + 1e-4 * np.sin(2 * math.pi * F * t)
    s = inj_tb.settle_time(t, x, F, 1e-9, tol=0.05, harmonic=0)
    assert s == pytest.approx(3 * tau, abs=1.5 / F)
    with pytest.raises(ValueError):
        inj_tb.settle_time(t, x, F, 1e-9, harmonic=2)
    with pytest.raises(measure.MeasureError):
        inj_tb.settle_time(t, np.zeros(t.size), F, 1e-9, harmonic=0)
