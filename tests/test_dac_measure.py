"""Known-answer tests of the DAC bench's measurements (benches/blocks/dac_tb.py)."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
_spec = importlib.util.spec_from_file_location("dac_tb", ROOT / "benches" / "blocks" / "dac_tb.py")
tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tb)


def test_worst_rel_dev_sign_size_and_order():
    ref = [0.0, 25.0, 50.0, 100.0]
    new = [0.0, 24.0, 50.5, 98.0]          # -4 %, +1 %, -2 %
    assert tb.worst_rel_dev_pct(ref, new) == pytest.approx(-4.0)
    assert tb.worst_rel_dev_pct(ref[::-1], new[::-1]) == pytest.approx(-4.0)
    assert tb.worst_rel_dev_pct([10.0, 20.0], [10.5, 19.9]) == pytest.approx(5.0)
    # a factor of two shows as +100 %
    assert tb.worst_rel_dev_pct([1.0, 2.0], [2.0, 4.0]) == pytest.approx(100.0)


def test_worst_rel_dev_rejects():
    with pytest.raises(ValueError):
        tb.worst_rel_dev_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        tb.worst_rel_dev_pct([0.0, 0.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        tb.worst_rel_dev_pct([1.0, np.nan], [1.0, 1.0])


def test_settle_after_exponential():
    # y = 1 - exp(-(t - 1 ns)/tau) after an edge at 1 ns: within 1 % after tau ln(100)
    tau = 0.5e-9
    t = np.arange(0, 20e-9, 1e-12)
    y = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / tau))
    got = tb.settle_after(t, y, 1e-9, 19e-9, 0.01)
    assert got == pytest.approx(tau * np.log(100), abs=2e-12)
    # a falling step from 2 to 1: the band is 1 % of the final value 1, the same time
    got2 = tb.settle_after(t, 2 - y, 1e-9, 19e-9, 0.01)
    assert got2 == pytest.approx(tau * np.log(100), abs=2e-12)
    # a slower step (tau doubled) takes twice as long
    y3 = np.where(t < 1e-9, 0.0, 1 - np.exp(-(t - 1e-9) / (2 * tau)))
    assert tb.settle_after(t, y3, 1e-9, 19e-9, 0.01) == pytest.approx(2 * got, rel=1e-3)


def test_settle_after_rejects():
    t = np.linspace(0, 10e-9, 1001)
    ring = 1 + 0.1 * np.sin(2 * np.pi * 1e9 * t + 0.3)   # rings to the end: never settles
    with pytest.raises(ValueError):
        tb.settle_after(t, ring, 1e-9, 10e-9, 0.01)
    with pytest.raises(ValueError):
        tb.settle_after(t, np.ones_like(t), 5e-9, 2e-9, 0.01)
    with pytest.raises(ValueError):
        tb.settle_after(t[:2], np.ones(2), 0.0, 1e-9, 0.01)


def test_side_resistances_known_network():
    # each side: a Thevenin source behind 26 kohm to ground, and 43.3 kohm between the sides
    # -> common mode 26 kohm a side, differential half circuit 26k || 21.67k
    rs, rb, dv = 26e3, 43.34e3, 0.01

    def currents(vp, vn):
        # current INTO each port from a holding source: through rs to 0 V and through rb
        ip = vp / rs + (vp - vn) / rb
        i_n = vn / rs + (vn - vp) / rb
        return ip, i_n

    p0, n0 = currents(0.45, 0.45)
    pd, nd = currents(0.45 + dv / 2, 0.45 - dv / 2)
    pc, nc = currents(0.45 + dv, 0.45 + dv)
    rdm, rcm = tb.side_resistances(p0, n0, pd, nd, pc, nc, dv)
    assert rcm == pytest.approx(rs, rel=1e-9)
    assert rdm == pytest.approx(1 / (1 / rs + 2 / rb), rel=1e-9)
    # swapping the sides' roles (dm step of the other sign) gives the same magnitude
    pd2, nd2 = currents(0.45 - dv / 2, 0.45 + dv / 2)
    rdm2, _ = tb.side_resistances(p0, n0, pd2, nd2, pc, nc, -dv)
    assert rdm2 == pytest.approx(rdm, rel=1e-9)


def test_side_resistances_rejects():
    with pytest.raises(ValueError):
        tb.side_resistances(0, 0, 0, 0, 0, 0, 0.01)
    with pytest.raises(ValueError):
        tb.side_resistances(0, 0, 1e-6, -1e-6, 1e-6, 1e-6, 0.0)
    with pytest.raises(ValueError):
        tb.side_resistances(np.nan, 0, 1e-6, -1e-6, 1e-6, 1e-6, 0.01)


def test_bits_and_old_version_names():
    assert tb._bits(37) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(ValueError):
        tb._bits(64)
    old = tb.old_version("inj_dac")
    if old is not None:
        assert ".subckt inj_dac_old " in old and ".ends inj_dac_old" in old
