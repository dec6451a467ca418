"""The lean deck's amplitude search (benches/bank.py, settled_amp_code) on synthetic decision
runs: a code whose detector output is still undecided after the last decision run, within the
amplitude comparator's offset spread, is decided by the nominal comparator and gives the code
the loop holds with the other decision; one beyond the spread still fails the bench."""
import math

import numpy as np
import pytest

import amp_loop
import bank

F = 7.0e9
VREF = 0.5


class FakeRuns:
    """Decision runs whose detector output less vref_pk follows level(code, t) (V)."""

    def __init__(self, level):
        self.level = level
        self.asked = []

    def staged(self, *, bank, amp, inj_en, f_ref, stops, kick, **_):
        self.asked.append(amp)
        for t_stop in stops:
            t = np.arange(0.0, t_stop + 1e-15, 1 / (F * 50))
            s = np.sin(2 * np.pi * F * t)
            yield {"time": t, "v(i_p)": 0.6 + 0.2 * s, "v(i_n)": 0.6 - 0.2 * s,
                   "v(xana.vref_pk)": np.full_like(t, VREF),
                   "v(xana.pk)": VREF + self.level(amp, t)}


def _level(ambiguous_at=30, p_inf=0.3e-3):
    tau = 9.1e-9

    def level(code, t):
        if code == ambiguous_at:          # moves toward vref_pk and crosses it late
            return p_inf + (-3.0e-3 - p_inf) * np.exp(-t / tau)
        return np.full_like(t, 5e-3 if code > ambiguous_at else -5e-3)
    return level


def test_an_ambiguous_code_ends_the_search_and_gives_the_other_code():
    runs = FakeRuns(_level())
    code, info = bank.settled_amp_code(runs, start=30)
    assert info["ambiguous_codes"] == [30]
    assert info["threshold"] == 30 and info["other_threshold"] == 31
    want = amp_loop.walk(lambda c: c >= 30, reset_code=bank.RESET_AMP).code
    other = amp_loop.walk(lambda c: c >= 31, reset_code=bank.RESET_AMP).code
    assert code == want
    assert info["other_code"] == (other if other != want else None)


def test_an_ambiguous_code_decided_low_moves_the_threshold_down_for_the_other_code():
    runs = FakeRuns(_level(p_inf=-0.2e-3))
    code, info = bank.settled_amp_code(runs, start=30)
    assert info["ambiguous_codes"] == [30] and info["threshold"] == 31
    assert info["other_threshold"] == 30


def test_an_undecided_code_beyond_the_comparators_spread_fails():
    tau = 12e-9 / math.log(31 / 7)        # -6 mV at 12 ns, still moving toward vref_pk

    def level(code, t):
        if code == 30:
            return 1e-3 + (-30e-3 - 1e-3) * np.exp(-t / tau)
        return np.full_like(t, 5e-3 if code > 30 else -5e-3)
    w = list(FakeRuns(level).staged(bank=16, amp=30, inj_en=0, f_ref=F, stops=(12e-9,), kick=None))[0]
    assert w["v(xana.pk)"][-1] - VREF == pytest.approx(-6e-3, abs=0.1e-3)
    assert 6e-3 > bank.CMP_OFFSET_RMS
    with pytest.raises(bank.BenchError, match="beyond the comparator"):
        bank.settled_amp_code(FakeRuns(level), start=30)


@pytest.mark.parametrize("thr,amb,want", [(30, [30], 31), (30, [29], 29), (30, [25], None),
                                          (None, [30], None), (30, [], None)])
def test_other_decision_code(thr, amb, want):
    assert bank.other_decision_code(thr, amb) == want
