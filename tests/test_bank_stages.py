"""The lean deck's staged runs (benches/bank.py, Session.tran_stages): a run taken on by
ngspice's stop and resume gives, at each stage, the waveform of one run made straight to that
time; a caller that stops early leaves the session ready for the next run; bad stages are
refused."""
import shutil

import numpy as np
import pytest

import bank
import spice

# an RC low-pass (tau 1 ns) driven by a 1 GHz sine: its output's rise and phase show any
# break in a continued run
DECK = "\n".join(["staged run test", "vs a 0 sin(0 1 1e9)", "r1 a b 1k", "c1 b 0 1p", ".end"]) + "\n"
SAVES = ["v(b)"]
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def straight(sess: bank.Session, tmp_path, t_stop: float) -> dict:
    return next(iter(sess.tran_stages(5e-12, (t_stop,), SAVES, "one.txt")))


@needs_ngspice
def test_each_stage_is_the_run_straight_to_its_stop(tmp_path):
    sess = bank.Session(tmp_path, DECK, "stages", timeout_s=120)
    try:
        staged = list(sess.tran_stages(5e-12, (1e-9, 2.5e-9, 4e-9), SAVES, "st.txt"))
        ref = straight(sess, tmp_path, 4e-9)
    finally:
        sess.close()
    assert len(staged) == 3
    for w, t_stop in zip(staged, (1e-9, 2.5e-9, 4e-9)):
        t = w["time"]
        assert t_stop <= t[-1] < t_stop + 2 * 5e-12
        assert np.all(np.diff(t) > 0)
        # a stage holds the waveform from 0, the same as the straight run's
        want = np.interp(t, ref["time"], ref["v(b)"])
        assert np.max(np.abs(w["v(b)"] - want)) < 1e-4
    # and the later stages go on from where the earlier ones ended (not from 0 again)
    assert staged[2]["time"].size > staged[1]["time"].size > staged[0]["time"].size


@needs_ngspice
def test_a_run_left_after_its_first_stage_leaves_the_session_usable(tmp_path):
    sess = bank.Session(tmp_path, DECK, "stages", timeout_s=120)
    try:
        stages = sess.tran_stages(5e-12, (1e-9, 4e-9), SAVES, "st.txt")
        first = next(stages)
        stages.close()
        again = straight(sess, tmp_path, 2e-9)
    finally:
        sess.close()
    assert first["time"][-1] < 1.1e-9
    assert 2e-9 <= again["time"][-1] < 2.1e-9
    assert again["time"][0] == 0.0


@pytest.mark.parametrize("stops", [(), (2e-9, 1e-9), (0.0, 1e-9), (1e-9, 1e-9)])
def test_bad_stages_are_refused(stops):
    class NoSession(bank.Session):
        def __init__(self):
            pass

        def cmd(self, text, allow=()):
            raise AssertionError("no command may be sent for bad stages")

    with pytest.raises(spice.SimulationError):
        next(iter(NoSession().tran_stages(5e-12, stops, SAVES, "x.txt")))
