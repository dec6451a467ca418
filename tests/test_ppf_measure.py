"""Known-answer tests of the split's block measurements (benches/blocks/ppf_tb.py):
first_harmonic, quadrature_error_deg, amplitude_error_pct, worst_signed, impedance,
parallel_rc, and the mismatch header."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import measure  # noqa: E402
import ppf_tb  # noqa: E402
import spice  # noqa: E402

F = 7.0e9
W = 2 * math.pi * F
T = np.linspace(0, 4e-9, 28001)


def wave(amp, phase_deg, dc=0.0):
    return dc + amp * np.cos(W * T + math.radians(phase_deg))


def test_first_harmonic_amplitude_and_phase():
    z = ppf_tb.first_harmonic(T, wave(0.3, 25.0, dc=0.8), F, 14)
    assert abs(z) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(z)) == pytest.approx(25.0, abs=0.05)


def test_first_harmonic_ignores_third_harmonic():
    x = wave(0.2, 0.0) + 0.1 * np.cos(3 * W * T)
    assert abs(ppf_tb.first_harmonic(T, x, F, 14)) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("err", [0.0, 1.5, -2.0, 10.0])
def test_quadrature_error_of_a_known_offset(err):
    i = ppf_tb.first_harmonic(T, wave(0.25, -40.0), F, 14)
    q = ppf_tb.first_harmonic(T, wave(0.25, -40.0 + 90.0 + err), F, 14)
    assert ppf_tb.quadrature_error_deg(i, q) == pytest.approx(err, abs=0.05)


def test_quadrature_error_sign_of_swapped_phases():
    # Q lagging I by 90 (the phases swapped) is 180 degrees off, not 0
    i, q = complex(1, 0), complex(0, -1)
    assert abs(ppf_tb.quadrature_error_deg(i, q)) == pytest.approx(180.0)
    assert ppf_tb.quadrature_error_deg(q, i) == pytest.approx(0.0, abs=1e-9)


def test_quadrature_error_wraps():
    i = complex(1, 0)
    q = complex(math.cos(math.radians(-175)), math.sin(math.radians(-175)))
    assert ppf_tb.quadrature_error_deg(i, q) == pytest.approx(95.0)


def test_amplitude_error_factor_two_both_orders():
    assert ppf_tb.amplitude_error_pct(complex(0.1, 0), complex(0, 0.2)) == pytest.approx(100.0)
    assert ppf_tb.amplitude_error_pct(complex(0, 0.2), complex(0.1, 0)) == pytest.approx(-50.0)


def test_worst_signed_both_orders():
    assert ppf_tb.worst_signed([0.5, -1.25, 1.0]) == -1.25
    assert ppf_tb.worst_signed([1.0, -1.25, 0.5][::-1]) == -1.25
    assert ppf_tb.worst_signed([0.2, 0.7]) == 0.7
    assert ppf_tb.worst_signed([0.7, 0.2]) == 0.7


def test_worst_signed_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        ppf_tb.worst_signed([])
    with pytest.raises(measure.MeasureError):
        ppf_tb.worst_signed([1.0, float("nan")])


def test_impedance_of_a_known_parallel_rc():
    r, c = 500.0, 40e-15
    z_side = 1 / (1 / r + 1j * W * c)
    # a differential drive of +-0.5 V: the currents into each terminal
    vp, vn = 0.5, -0.5
    ip, i_n = vp / z_side, vn / z_side
    z = ppf_tb.impedance(vp, vn, ip, i_n)
    assert z == pytest.approx(2 * z_side)
    rp, cp = ppf_tb.parallel_rc(z, F)
    assert rp == pytest.approx(2 * r)
    assert cp == pytest.approx(c / 2)


def test_impedance_without_current_is_an_error():
    with pytest.raises(measure.MeasureError):
        ppf_tb.impedance(0.5, -0.5, 0.0, 0.0)


def test_first_harmonic_short_or_garbled_record():
    with pytest.raises(measure.MeasureError):
        ppf_tb.first_harmonic(T[:100], wave(0.3, 0.0)[:100], F, 14)
    bad = wave(0.3, 0.0)
    bad[-5] = np.nan
    with pytest.raises(measure.MeasureError):
        ppf_tb.first_harmonic(T, bad, F, 14)
    with pytest.raises(measure.MeasureError):
        ppf_tb.first_harmonic(T, wave(0.3, 0.0)[:-1], F, 14)


def test_phase_without_amplitude_is_an_error():
    with pytest.raises(measure.MeasureError):
        ppf_tb.quadrature_error_deg(0j, 1j)


def test_mismatch_header_sections():
    c = dict(spice.CORNERS["slow"], name="slow")
    h = ppf_tb.header_text(c, 3)
    assert h.startswith(".option seed=3\n")
    assert "mos_ss_mismatch" in h and "res_wcs_mismatch" in h and "cap_wcs_mismatch" in h
    assert "_mismatch" not in ppf_tb.header_text(c, None)


def test_ac_values_missing_is_an_error():
    with pytest.raises(ppf_tb.BenchError):
        ppf_tb.ac_values("real(v(ref_p)) = 1.0\n")
