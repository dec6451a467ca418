"""The mode a bench is asked for ($SIGNOFF_QINJ, iresclk specification, section Modes): the lock
and quadrature benches stop at once on a garbled value, with a non-zero exit and no
simulation."""
import subprocess
import sys

import pytest

import spice
from conftest import ROOT


@pytest.mark.parametrize("text, wanted", [("", False), ("0", False), ("1", True), ("1.0", True), (" 1 ", True)])
def test_qinj_reads_the_mode(monkeypatch, text, wanted):
    monkeypatch.setenv("SIGNOFF_QINJ", text)
    assert spice.qinj() is wanted


def test_qinj_unset_is_the_base_mode(monkeypatch):
    monkeypatch.delenv("SIGNOFF_QINJ", raising=False)
    assert spice.qinj() is False


@pytest.mark.parametrize("text", ["2", "-1", "yes", "0.5"])
def test_qinj_garbled_is_an_error(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_QINJ", text)
    with pytest.raises(spice.SimulationError):
        spice.qinj()


# the lock and quadrature benches run the mode, and stop on a garbled value
@pytest.mark.parametrize("bench, extra, text, says", [
    ("lock.py", ["--preset", "-1"], "yes", "neither 0 nor 1"),
    ("quadrature.py", [], "yes", "neither 0 nor 1")])
def test_bench_stops_before_any_simulation(tmp_path, bench, extra, text, says):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_QINJ": text, "SIGNOFF_DIR": str(tmp_path), "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / bench), *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert says in done.stderr
    assert not any(tmp_path.glob("*.sp")) and not any(tmp_path.glob("*.cir"))
    assert "=" not in done.stdout
