"""signoff/pending holds no key of signoff/met (benches/pending_keys.py): a row once met fails
CI when it is missed, and is never put on the pending list."""
import pytest

import pending_keys as pk
from conftest import ROOT


def test_project_pending_holds_no_met_key():
    pairs = pk.standing(pk.read_keys(ROOT / "signoff" / "pending", True),
                        pk.read_keys(ROOT / "signoff" / "met", False))
    assert pairs == [], f"met keys on signoff/pending: {pairs}"


@pytest.mark.parametrize("p, m, hit", [
    ("iresclk:spec:spur", "iresclk:spec:spur", True),
    ("iresclk:spec:spur", "iresclk:spec:spur_stretch", False),
    ("iresclk:spec:spur_stretch", "iresclk:spec:spur", False),
    ("iresclk:spec:*", "iresclk:spec:spur", True),        # a pattern on pending
    ("iresclk:spec:spur", "iresclk:*", True),             # a pattern on met
    ("cap_bank:spec:*", "iresclk:spec:bank_dnl", False),
    ("qosc", "iresclk:spec:startup", False),
])
def test_matches_both_ways(p, m, hit):
    assert pk.matches(p, m) is hit
    assert pk.matches(m, p) is hit


def write(path, text):
    path.write_text(text)
    return path


def test_main_finds_a_met_key_and_exits_1(tmp_path, capsys):
    pend = write(tmp_path / "pending", "# c\n\nqosc  not drawn yet\niresclk:spec:lock_time  unmet at slow here\n")
    met = write(tmp_path / "met", "# c\niresclk:spec:lock_time\niresclk:spec:spur\n")
    assert pk.main([str(pend), str(met)]) == 1
    assert "iresclk:spec:lock_time" in capsys.readouterr().out


def test_main_clean_exits_0(tmp_path):
    pend = write(tmp_path / "pending", "qosc  not drawn yet\n")
    met = write(tmp_path / "met", "iresclk:spec:spur\n")
    assert pk.main([str(pend), str(met)]) == 0


@pytest.mark.parametrize("pend_text, met_text", [
    ("iresclk:spec:spur\n", "iresclk:spec:power\n"),                 # pending row with no reason
    ("qosc  not drawn yet\n", "iresclk:spec:spur  a reason here\n"),  # met line with more than a key
    ("qosc  not drawn yet\n", "iresclk spec spur\n"),                # garbled met key
])
def test_garbled_files_exit_2(tmp_path, pend_text, met_text):
    pend = write(tmp_path / "pending", pend_text)
    met = write(tmp_path / "met", met_text)
    assert pk.main([str(pend), str(met)]) == 2


def test_missing_file_exits_2(tmp_path):
    met = write(tmp_path / "met", "iresclk:spec:spur\n")
    assert pk.main([str(tmp_path / "nope"), str(met)]) == 2
