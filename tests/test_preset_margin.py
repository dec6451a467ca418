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
    # f(9) = 7.04 > 7.0 >= f(10) = 7.00: band search ends on 9; code 10 is within 14 MHz of
    # the clock (its vote either way), so it can end on 10 too
    assert pm.band_search_ends(f) == [9, 10]
    m = pm.preset_margin(f, 100 * MHZ)
    # at the clock: code 9's preset -1 is code 8 (7.08 GHz, 80 MHz); code 10's +1 code 11
    # (6.96 GHz, 40 MHz); code 10's -1 code 9 (40 MHz); code 9's +1 code 10 (0)
    assert m["at_clock_hz"] == pytest.approx(80 * MHZ)
    assert (m["at_clock_code"], m["at_clock_preset"]) == (9, -1)
    assert m["at_clock_ratio"] == pytest.approx(0.8)
    # anywhere: two steps plus the vote's 14 MHz
    assert m["anywhere_hz"] == pytest.approx(94 * MHZ)
    assert m["anywhere_ratio"] == pytest.approx(0.94)
    assert m["anywhere_preset"] == -1


def test_clock_between_codes_far_from_both():
    f = grid(top=7.42e9)               # 7.02 = code 10, 6.98 = code 11: 20 MHz from each
    assert pm.band_search_ends(f) == [10]
    m = pm.preset_margin(f, 60 * MHZ)
    assert m["at_clock_hz"] == pytest.approx(60 * MHZ)    # code 9, 7.06 GHz
    assert m["at_clock_ratio"] == pytest.approx(1.0)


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
    assert "preset_ratio_at_clock_slow = 0.8000" in out
    assert "preset_ratio_anywhere_slow = 0.9400" in out
    (tmp_path / "bad.json").write_text("{")
    assert pm.main([str(tmp_path / "bad.json")]) == 1
