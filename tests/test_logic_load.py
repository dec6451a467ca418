"""The lock bench's load model of the logic's supply current (benches/loop.py): the file's
reader refuses what is not one clk_ctl cycle, and in ngspice the idle sources, once started by
their alters in a pipe-mode session as the lock bench does, draw the file's cycle."""
import shutil

import numpy as np
import pytest

import bank
import loop
import measure

CASES = loop.ROOT / "tests" / "cases" / "logic_current"


def test_the_committed_file_is_one_cycle():
    dt, rows = loop.read_logic_current()
    assert len(rows) * dt == pytest.approx(loop.LOGIC_PERIOD, rel=1e-9)
    assert 1e-3 < np.mean(rows) < 10e-3


@pytest.mark.parametrize("name", ["no_header.csv", "short_period.csv", "negative.csv",
                                  "garbled_row.csv"])
def test_the_reader_refuses_a_bad_file(name):
    with pytest.raises(loop.LoadModelError):
        loop.read_logic_current(CASES / name)


def test_the_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(loop.LoadModelError):
        loop.read_logic_current(tmp_path / "none.csv")


def test_the_current_function_has_the_file_mean_and_scales_with_the_supply():
    dt, rows = loop.read_logic_current()
    t0 = 3e-9
    t = np.linspace(t0, t0 + 4 * loop.LOGIC_PERIOD, 400001)
    i = loop.logic_load_current(t, t0, 1.2, dt, rows)
    assert np.trapezoid(i, t) / (4 * loop.LOGIC_PERIOD) == pytest.approx(np.mean(rows), rel=1e-3)
    assert loop.logic_load_current(t, t0, 1.14, dt, rows).max() == pytest.approx(
        max(rows) * 1.14 / 1.2, rel=1e-3)
    assert np.all(loop.logic_load_current(np.array([0.0, t0 - 1.01 * dt]), t0, 1.2, dt, rows) == 0)


def test_the_deck_keeps_the_cycle_harmonics_with_few_sources():
    dt, rows = loop.read_logic_current()
    kept, quiet = loop.load_model(rows)
    assert len(kept) < 60 and quiet > 0
    t = np.arange(len(rows) * 64) * dt / 64
    i = loop.logic_load_current(t + 10e-9, 10e-9, 1.2, dt, rows)
    want = np.interp(t, np.arange(len(rows) + 1) * dt, list(rows) + [rows[0]])
    h = lambda x, k: 2 * abs(np.mean(x * np.exp(-2j * np.pi * k * t / loop.LOGIC_PERIOD)))  # noqa: E731
    for k in range(1, 30):
        assert abs(h(i, k) - h(want, k)) < 0.05e-3
    assert np.mean(i) == pytest.approx(np.mean(rows), rel=1e-3)


def test_quiet_rows_join_the_constant():
    dt, rows = loop.read_logic_current(CASES / "two_pulses.csv")
    kept, quiet = loop.load_model(rows)
    assert [k for k, _ in kept] == [3, 4, 23, 24, 30]
    assert quiet == pytest.approx(35 * 0.05e-3 / 40)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_draws_the_cycle_once_started(tmp_path):
    dt, rows = loop.read_logic_current(CASES / "two_pulses.csv")
    deck = "\n".join(["load model test", "vd vddl 0 1.2", "rs vss 0 1e-3",
                      loop.logic_load_lines(rows), ".end"]) + "\n"
    sess = bank.Session(tmp_path, deck, "load", timeout_s=120)
    try:
        sess.cmd("save i(vd) i(vlgm)")
        sess.cmd("stop when time > 1e-9")
        sess.cmd("tran 5e-12 30e-9 0 5e-12")
        t0 = 4e-9
        sess.cmd("\n".join(loop.logic_load_alters(t0, 1.2, dt, rows)))
        sess.cmd("delete all\nresume")
        sess.cmd("wrdata w.txt i(vd) i(vlgm)")
    finally:
        sess.close()
    w = measure.read_wrdata(tmp_path / "w.txt", ["i(vd)", "i(vlgm)"])
    t, i = w["time"], -w["i(vd)"]
    assert np.max(np.abs(w["i(vlgm)"] - i)) < 1e-9                # the meter reads the load
    want = loop.logic_load_current(t, t0, 1.2, dt, rows)
    assert np.max(np.abs(i[t < t0 - dt])) < 1e-9                  # idle before the start
    assert np.max(np.abs(i - want)) < 0.02 * max(rows)
    sel = (t >= t0) & (t < t0 + 2 * loop.LOGIC_PERIOD)
    assert np.trapezoid(i[sel], t[sel]) == pytest.approx(np.trapezoid(want[sel], t[sel]), rel=0.01)
