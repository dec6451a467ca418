"""Known-answer tests of the start-up margin (benches/blocks/qosc_margin.py, start_margin) and
of the start-up sweep's judgement (benches/startup.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import measure as m  # noqa: E402
import qosc_margin  # noqa: E402
import spice  # noqa: E402
import startup  # noqa: E402

L, C, CC = 1.7e-9, 250e-15, 50e-15
F = np.linspace(6.3e9, 7.7e9, 141)


def rlc(g_tank, g_core, f=F):
    w = 2 * np.pi * f
    yt = g_tank + 1j * w * C + 1 / (1j * w * L)
    yc = -g_core + 1j * w * CC
    return yt, yc


def test_margin_of_a_parallel_rlc():
    yt, yc = rlc(1 / 600, 3e-3)
    r = qosc_margin.start_margin(F, yt, yc)
    f0 = 1 / (2 * np.pi * np.sqrt(L * (C + CC)))
    assert r["f0"] == pytest.approx(f0, rel=2e-4)
    assert r["rp_ohm"] == pytest.approx(600, rel=1e-9)
    assert r["g_core"] == pytest.approx(3e-3, rel=1e-9)
    assert r["margin"] == pytest.approx(1.8, rel=1e-9)
    # growth of the envelope: (Gn - G) / (2 (C + Cc)), to the grid's slope error
    assert r["growth"] == pytest.approx((3e-3 - 1 / 600) / (2 * (C + CC)), rel=5e-3)


def test_margin_doubles_with_the_core_and_falls_below_one():
    a = qosc_margin.start_margin(F, *rlc(1 / 600, 3e-3))
    b = qosc_margin.start_margin(F, *rlc(1 / 600, 6e-3))
    assert b["margin"] == pytest.approx(2 * a["margin"], rel=1e-9)
    low = qosc_margin.start_margin(F, *rlc(1 / 300, 1.5e-3))
    assert low["margin"] == pytest.approx(0.45, rel=1e-9)
    assert low["growth"] < 0 < a["growth"] < b["growth"]


def test_margin_a_frequency_dependent_loss_read_at_resonance():
    """A loss that rises with frequency: the figure is the one at the zero of Im(Y)."""
    w = 2 * np.pi * F
    g = 1e-3 * (F / 7e9) ** 2
    yt = g + 1j * w * C + 1 / (1j * w * L)
    yc = -2.5e-3 + 1j * w * CC
    r = qosc_margin.start_margin(F, yt, yc)
    f0 = 1 / (2 * np.pi * np.sqrt(L * (C + CC)))
    assert r["g_tank"] == pytest.approx(1e-3 * (f0 / 7e9) ** 2, rel=1e-3)


def test_margin_bad_input():
    yt, yc = rlc(1 / 600, 3e-3)
    with pytest.raises(m.MeasureError):
        qosc_margin.start_margin(F[:-1], yt, yc)
    with pytest.raises(m.MeasureError):
        qosc_margin.start_margin(F[::-1], yt, yc)
    bad = yt.copy()
    bad[3] = np.nan
    with pytest.raises(m.MeasureError):
        qosc_margin.start_margin(F, bad, yc)
    # no resonance in the band
    with pytest.raises(m.MeasureError):
        qosc_margin.start_margin(F, *rlc(1 / 600, 3e-3, f=np.linspace(8e9, 9e9, 141)))
    # a lossless tank has no margin to give
    with pytest.raises(m.MeasureError):
        qosc_margin.start_margin(F, yt - yt.real, yc)


def test_read_y_missing_and_short(tmp_path):
    with pytest.raises(m.MeasureError):
        qosc_margin.read_y(tmp_path / "none.txt")
    p = tmp_path / "short.txt"
    p.write_text("frequency yir yii yqr yqi\n" + "".join(
        f"{6.3e9 + k * 1e7:.6e} 1e-3 0 1e-3 0\n" for k in range(10)))
    with pytest.raises(m.MeasureError):
        qosc_margin.read_y(p)


F0 = 7.0e9
T = np.arange(0, 20e-9, 1 / F0 / 50)


def logistic_start(t, amp=0.6, t1=6e-9, tau=0.5e-9, lead_deg=90.0, a0_frac=None):
    env = amp / (1 + np.exp(-(t - t1) / tau))
    w = 2 * np.pi * F0
    return env * np.sin(w * t), env * np.sin(w * t - np.radians(lead_deg))


def test_judge_a_logistic_start():
    vi, vq = logistic_start(T)
    r = startup.judge_start(T, vi, vq, t_kick=0.0)
    assert r["settled"] and r["mode"] == 1
    assert r["amplitude"] == pytest.approx(0.6, rel=3e-3)   # 50 samples a cycle
    # 90 % of the logistic at t1 + tau ln 9; one cycle of resolution
    assert r["t90"] == pytest.approx(6e-9 + 0.5e-9 * np.log(9), abs=1.5 / F0)
    assert r["t_settle"] == pytest.approx(6e-9 + 0.5e-9 * np.log(49), abs=1.5 / F0)
    # the small-signal part grows as exp(t / tau)
    assert r["growth"] == pytest.approx(1 / 0.5e-9, rel=0.05)
    r2 = startup.judge_start(T, *logistic_start(T, tau=0.25e-9), t_kick=0.0)
    assert r2["growth"] == pytest.approx(2 * r["growth"], rel=0.05)
    assert startup.is_good(r)


def test_judge_the_kick_time_and_the_wrong_mode():
    vi, vq = logistic_start(T)
    a = startup.judge_start(T, vi, vq, t_kick=0.0)
    b = startup.judge_start(T, vi, vq, t_kick=0.2e-9)
    assert b["t90"] == pytest.approx(a["t90"] - 0.2e-9, abs=1e-15)
    w = startup.judge_start(T, vq, vi, t_kick=0.0)
    assert w["settled"] and w["mode"] == -1 and not startup.is_good(w)


def test_judge_unsettled_small_and_dead_starts():
    still = startup.judge_start(T, *logistic_start(T, t1=19e-9), t_kick=0.0)
    assert not still["settled"] and "moving" in still["reason"]
    small = startup.judge_start(T, *logistic_start(T, amp=0.05), t_kick=0.0)
    assert not small["settled"] and "below" in small["reason"]
    dead = startup.judge_start(T, np.zeros_like(T), np.zeros_like(T), t_kick=0.0)
    assert not dead["settled"] and not startup.is_good(dead)
    assert not startup.is_good(dict(still, settled=True, mode=1, t90=250e-9))


def test_judge_garbled_input():
    vi, vq = logistic_start(T)
    with pytest.raises(m.MeasureError):
        startup.growth_rate(np.ones(5), np.ones(4), 1.0)
    r = startup.judge_start(T[:-1], vi, vq)
    assert not r["settled"]


def test_mismatch_header():
    h = startup.mismatch_header(dict(spice.CORNERS["slow"], name="slow"), 7)
    libs = [ln for ln in h.splitlines() if ln.startswith(".lib")]
    assert any("mos_ss_mismatch" in ln for ln in libs)
    assert any("res_wcs_mismatch" in ln for ln in libs)
    assert all(ln.endswith("_mismatch") for ln in libs if "cornerDIO" not in ln)
    assert ".option seed=7" in h.splitlines()
    assert ".temp 125" in h
    with pytest.raises(ValueError):
        startup.mismatch_header(dict(spice.CORNERS["tt"], name="tt"), 0)


def test_rows_from_csv_round_trip_and_bad_files(tmp_path):
    p = tmp_path / "s.csv"
    p.write_text("seed,bank,settled,mode,phase,amplitude,t90,t_settle,growth,freq,run_ns,reason\n"
                 "1,31,True,1,90.5,0.4,1.2e-08,1.3e-08,7e+08,6.33e+09,25.0,\n"
                 "2,31,False,0,nan,0.1,nan,nan,nan,nan,200.0,amplitude still moving\n")
    rows = startup.rows_from_csv(p)
    assert [r["seed"] for r in rows] == [1, 2]
    assert rows[0]["settled"] is True and rows[0]["t90"] == pytest.approx(12e-9)
    assert startup.is_good(rows[0]) and not startup.is_good(rows[1])
    table = "\n".join(startup.summary(rows, [31]))
    assert "| 31 | 2 | 1 | 0 | 1 | 12.00 / 12.00 / 12.00 | 13.00 |" in table
    good_text = p.read_text()
    cases = {"none.csv": None, "bad.csv": "seed,bank\n1,31\n",
             "garbled.csv": good_text.replace("True", "maybe")}
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            startup.rows_from_csv(tmp_path / name)
