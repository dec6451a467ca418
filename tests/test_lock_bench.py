"""Known-answer tests of the lock bench's own pieces (no simulation)."""
import math

import numpy as np
import pytest

import lock
import loop
import measure
import spice


def test_strip_subckts_removes_only_the_named_blocks():
    text = (".subckt a x y\nR1 x y 1\n.ends a\n.subckt b x y\nR2 x y 2\n.ends b\n"
            ".subckt c x\nR3 x 0 3\n.ends c\n")
    out = loop.strip_subckts(text, {"b"})
    assert ".subckt a" in out and ".subckt c" in out and "R2" not in out
    with pytest.raises(spice.SimulationError):
        loop.strip_subckts(".subckt b x\nR1 x 0 1\n", {"b"})


@pytest.mark.parametrize("lag_deg", [30.0, 135.0, 300.0])
def test_phase_at_reads_a_known_lag(lag_deg):
    f = loop.F_REF
    t = np.arange(0, 3e-9, 1 / (f * 80))
    v = np.sin(2 * np.pi * f * t - math.radians(lag_deg))
    t_ref = np.arange(0, 3.2e-9, 1 / f)
    assert lock.phase_at(t, v, t_ref, 2.5e-9) == pytest.approx(lag_deg, abs=0.5)


def test_phase_at_needs_crossings():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        lock.phase_at(t, np.sin(2 * np.pi * 7e9 * t), np.arange(0, 1e-9, 1 / 7e9), 0.1e-9)


def _fake_bank(f_code0, step_frac):
    """A bank whose 1/f^2 rises by step_frac of code 0's a code."""
    return lambda workdir, c, behavioural, vdd: f_code0 / math.sqrt(1 + step_frac * c)


@pytest.mark.parametrize("f0,step,expect", [
    (7.6e9, 0.01, None),      # crossing mid-bank
    (7.005e9, 0.01, 0),       # nearest is code 0
    (8.5e9, 0.01, 31),        # still above 7 GHz at code 31: the top code
])
def test_nearest_code_against_a_known_bank(monkeypatch, f0, step, expect):
    monkeypatch.setattr(lock, "free_running_frequency", _fake_bank(f0, step))
    code, f = lock.nearest_code(None, set(), 1.2)
    freqs = {c: f0 / math.sqrt(1 + step * c) for c in range(32)}
    best = min(freqs, key=lambda c: abs(freqs[c] - loop.F_REF))
    assert code == best
    if expect is not None:
        assert code == expect


def test_nearest_code_walks_when_the_line_is_off(monkeypatch):
    # a bank with a kink: the line through codes 8 and 24 misses the crossing by several codes
    def bank(workdir, c, behavioural, vdd):
        x = c if c < 16 else 16 + 0.3 * (c - 16)
        return 7.6e9 / math.sqrt(1 + 0.012 * x)
    monkeypatch.setattr(lock, "free_running_frequency", bank)
    code, f = lock.nearest_code(None, set(), 1.2)
    freqs = {c: bank(None, c, None, None) for c in range(32)}
    assert code == min(freqs, key=lambda c: abs(freqs[c] - loop.F_REF))


def test_nearest_code_refuses_a_bank_that_does_not_tune(monkeypatch):
    monkeypatch.setattr(lock, "free_running_frequency", lambda *a: 7.0e9)
    with pytest.raises(spice.SimulationError):
        lock.nearest_code(None, set(), 1.2)


def test_preset_must_be_given_and_whole(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_PRESET", raising=False)
    assert lock.main(["--workdir", "/tmp/iresclk_test_lock_none"]) == 2
    assert lock.main(["--preset", "x", "--workdir", "/tmp/iresclk_test_lock_none"]) == 2


def test_omit_instances_leaves_out_only_the_named_lines():
    text = ("xa 1 2 blk\nxpfd ref fb\n+ ck e l vdd vss bbpfd\nxb 3 4 blk\n")
    out = loop.omit_instances(text, ["xpfd"])
    assert "xa 1 2 blk" in out and "xb 3 4 blk" in out
    assert "bbpfd" not in out and "ck e l" not in out
    with pytest.raises(spice.SimulationError):
        loop.omit_instances(text, ["xnone"])


def test_omit_instances_of_the_top_level():
    text = (spice.ROOT / "analog" / "iresclk_top.spice").read_text()
    out = loop.omit_instances(text, loop.NOT_ON_TANKS)
    names = {ln.split()[0].lower() for ln in out.splitlines() if ln.strip() and not ln.startswith("*")}
    assert not names & set(loop.NOT_ON_TANKS)
    assert {"xosc", "xli", "xbi", "xochain", "xinj"} <= names


def test_deck_refuses_to_omit_a_block_on_the_tanks(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.deck(tmp_path, vvp=None, cosim_lines="", t_stop=1e-9, saves=["v(i_p)"],
                  forced_codes={}, omit=("xosc",))


@pytest.mark.parametrize("code", [0, 11, 13, 31])
def test_op_values_hold_the_preset_code(code):
    vals = lock.op_values(code)
    assert sum(vals[f"b{i}"] << i for i in range(5)) == code
    assert sum(vals[f"a{i}"] << i for i in range(6)) == lock.RESET_AMP
    assert sum(vals[f"g{i}"] << i for i in range(6)) == lock.RESET_INJ
    assert vals["bias_en"] == 1 and vals["inj_en"] == 0 and vals["qmon_en"] == 0
    assert {net for _, net in loop.CODE_OUTPUTS} == set(vals)


def test_logic_lines_invert_only_the_named_nets(tmp_path):
    import cosim
    vvp = cosim.build(tmp_path, "lock_preset", [spice.ROOT / s for s in lock.RTL],
                      params=dict(PRESET_BANK=11, PRESET_AMP=40, PRESET_INJ=32, INJ_WAIT=1,
                                  PRESET_AT_OP=1))
    text = lock.logic_lines(vvp, 1.2, {"b0", "bias_en"})
    cells = {ln.split()[1]: ln.split()[-1] for ln in text.splitlines() if ln.startswith("xdrv_")}
    assert cells["b0"] == "sg13g2_inv_1" and cells["bias_en"] == "sg13g2_inv_1"
    assert cells["b1"] == "sg13g2_buf_1" and cells["inj_en"] == "sg13g2_buf_1"
