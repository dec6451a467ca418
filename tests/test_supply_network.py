"""Known answers of benches/supply_network.py (no simulation)."""
import math

import numpy as np
import pytest

import loop
import supply_network as sn


def _z_rail(f, design):
    """vddl - vss per ampere of the logic's current at f."""
    j = np.zeros(4, complex)
    j[2], j[3] = -1.0, 1.0
    v = np.linalg.solve(sn.admittance(f, design), j)
    return v[2] - v[3]


def test_at_low_frequency_the_rail_sees_only_the_resistances():
    pin = dict(kind="pin", c=400e-12, c2=0.0, r2=0.0)
    strap = dict(kind="strap", r=2.0, c=400e-12)
    # the current out of vddl comes back through vss: vddl's bond and the ground bonds
    assert abs(_z_rail(1e3, pin)) == pytest.approx(1.5 * loop.R_BOND, rel=1e-3)
    assert abs(_z_rail(1e3, strap)) == pytest.approx(2.0 + 1.5 * loop.R_BOND, rel=1e-3)


def test_a_lone_capacitor_on_its_pin_resonates_with_the_bonds(monkeypatch):
    # vdd's and vddd's decoupling made negligible: the rail is C against 1.5 nH of bonds
    monkeypatch.setattr(sn, "DECAP_VDD", (1e-18, 1e-18, 1e3))
    monkeypatch.setattr(sn, "DECAP_VDDD", (1e-18, 1e-18, 1e3))
    c = 400e-12
    f0 = 1 / (2 * math.pi * math.sqrt(1.5 * loop.L_BOND * c))
    f = np.linspace(0.8 * f0, 1.2 * f0, 2001)
    z = np.array([abs(_z_rail(x, dict(kind="pin", c=c, c2=0.0, r2=0.0))) for x in f])
    assert f[np.argmax(z)] == pytest.approx(f0, rel=2e-3)
    # at the peak, L / (R C) of the series loop
    assert z.max() == pytest.approx(1.5 * loop.L_BOND / (1.5 * loop.R_BOND * c), rel=0.02)


def test_response_of_one_line_is_its_amplitude_times_the_impedance():
    n, dt = 200, loop.LOGIC_PERIOD / 200
    k = np.arange(n)
    rows = 2e-3 + 1e-3 * np.cos(2 * np.pi * 2 * k / n)      # 1 mA at 218.75 MHz
    design = sn.DESIGNS["own pin, 800 pF + 400 pF behind 1.0 ohm (6d442d1)"]
    s = sn.summary(sn.response(design, list(rows), dt))
    z = abs(_z_rail(2 / loop.LOGIC_PERIOD, design))
    assert s["lines"][2]["vddl_mv"] == pytest.approx(1.0 * z, rel=1e-6)
    assert s["lines"][1]["vddl_mv"] == pytest.approx(0.0, abs=1e-9)
    assert s["pp_mv"] == pytest.approx(2.0 * z, rel=1e-3)


def test_prints_reads_only_the_decks_own_lines():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "-i(vl) = 4.175863e-05\n-i(vr) = 1.012882e-01\n"
            "imag(-i(vu))/(2*3.14159265358979*frequency) = 2.559379e-13,0.000000e+00\n")
    assert sn._prints(text) == [4.175863e-05, 1.012882e-01, 2.559379e-13]
