"""benches/preset_margin.py on code frequencies with known answers, and on garbled input."""
import json

import pytest

import preset_margin as pm

MHZ = 1e6


def grid(step=40 * MHZ, top=7.4e9):
    """32 codes falling by a fixed step from top."""
    return [top - k * step for k in range(32)]


def test_ends_and_margin_known():
    f = grid()                         # 7.40, 7.36, ... : 7.00 GHz is code 10 exactly
    # the bracket 9, 10 (f(9) = 7.04 > 7.0 >= f(10)); code 10's vote can go either way (within
    # 14 MHz), so the pair 10, 11 can be measured too; of each the nearer is code 10
    assert pm.band_search_ends(f) == [10]
    m = pm.preset_margin(f, 100 * MHZ)
    # at the clock: code 10's presets are codes 9 and 11, 40 MHz off
    assert m["at_clock_hz"] == pytest.approx(40 * MHZ)
    assert m["at_clock_code"] == 10
    assert m["at_clock_ratio"] == pytest.approx(0.4)
    # in the band: the clock 21 (or 19) MHz below a code, whose pair's distances (21 and 19
    # MHz) lie within the travel's 2 MHz, so the search can end on the farther code; its
    # preset away from the clock is a step and 21 MHz off
    assert m["anywhere_hz"] == pytest.approx(61 * MHZ)
    assert m["anywhere_ratio"] == pytest.approx(0.61)
    e, p = m["anywhere_code"], m["anywhere_preset"]
    assert abs(f[e + p] - m["anywhere_clock_hz"]) == pytest.approx(61 * MHZ)


def test_clock_between_codes_far_from_both():
    f = grid(top=7.42e9)               # 7.02 = code 10, 6.98 = code 11: 20 MHz from each
    assert pm.band_search_ends(f) == [10, 11]
    m = pm.preset_margin(f, 60 * MHZ)
    assert m["at_clock_hz"] == pytest.approx(60 * MHZ)    # code 9 at 7.06, or code 12 at 6.94 GHz
    assert m["at_clock_ratio"] == pytest.approx(1.0)


def test_the_nearer_code_of_the_bracket():
    f = grid(top=7.43e9)               # code 10 at 7.03 GHz (30 MHz), code 11 at 6.99 (10 MHz)
    assert pm.band_search_ends(f) == [11]
    m = pm.preset_margin(f, 100 * MHZ)
    assert m["at_clock_hz"] == pytest.approx(50 * MHZ)    # preset +1: code 12 at 6.95 GHz
    assert (m["at_clock_code"], m["at_clock_preset"]) == (11, 1)


@pytest.mark.parametrize("f", [grid()[:31], grid()[::-1], grid()[:31] + [float("nan")],
                               grid()[:31] + [-1.0]])
def test_garbled_frequencies_fail(f):
    with pytest.raises(pm.MarginError):
        pm.preset_margin(f, 80 * MHZ)


def test_bad_half_range_and_clock_off_the_bank_fail():
    with pytest.raises(pm.MarginError):
        pm.preset_margin(grid(), 0.0)
    with pytest.raises(pm.MarginError):
        pm.preset_margin(grid(), float("nan"))
    with pytest.raises(pm.MarginError):
        pm.band_search_ends(grid(top=8.5e9))
    # the clock at code 0: preset -1 off the bank
    with pytest.raises(pm.MarginError):
        pm.preset_margin(grid(top=7.005e9), 80 * MHZ)


def test_cli_on_a_summary(tmp_path, capsys):
    s = {"corner": "slow", "amp_code": 40, "gap_mhz": 40.0, "step_over_half_lock": 0.4,
         "codes": [{"code": k, "frequency_ghz": f / 1e9} for k, f in enumerate(grid())],
         "lock": [{"code": 1, "half_range_mhz": 110.0}, {"code": 5, "half_range_mhz": 100.0}]}
    (tmp_path / "bank_summary.json").write_text(json.dumps(s))
    assert pm.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "preset_ratio_at_clock_slow = 0.4000" in out
    assert "preset_ratio_anywhere_slow = 0.6100" in out
    (tmp_path / "bad.json").write_text("{")
    assert pm.main([str(tmp_path / "bad.json")]) == 1
