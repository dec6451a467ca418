"""layout/pex_merge.py on small netlists with known answers."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import pex_merge  # noqa: E402

NETLIST = """* cap_bank, extracted by Magic
.subckt cap_bank p n d0 vdd vss
X0 sb0 d0 sa0 vss sg13_lv_nmos ad=0.76p pd=5.15u as=0.42p ps=2.6u w=2.2u l=0.13u
X1 sa0 d0 sb0 vss sg13_lv_nmos ad=0.42p pd=2.6u as=0.76p ps=5.15u w=2.2u l=0.13u
X2 sa0 d0 sb0 vss sg13_lv_nmos ad=0.76p pd=5.15u as=0.42p ps=2.6u w=2.2u l=0.13u
X3 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.1u l=0.13u
X4 p sa0 cap_cmim l=2.33u w=2.33u
X5 p sa0 cap_cmim l=2.33u w=2.33u m=2
X6 vss vss cap_cmim l=2.33u w=2.33u
X7 sa0 d0 vdd vdd sg13_lv_pmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=1u
Cw0 d0 p 1.5e-16
.ends cap_bank
"""


def instances(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if ln.startswith("XM")]


def test_mirror_and_parallel_merge():
    out, stats = pex_merge.merge(NETLIST)
    xs = instances(out)
    # X0 is X1 mirrored (drain and source exchanged with their areas): one device, m=2;
    # X2 has its long diffusion on the other side: a device of its own
    sw = [x for x in xs if "sg13_lv_nmos" in x]
    assert len(sw) == 2
    assert any(x.startswith("XM") and x.split()[1:5] == ["sa0", "d0", "sb0", "vss"]
               and "ad=0.42p" in x and x.endswith("m=2") for x in sw)
    assert any("ad=0.76p" in x and "as=0.42p" in x and not x.endswith("m=2") for x in sw)
    # the MIM units: 1 + 2 = one instance with m=3; the shorted dummies left out
    mim = [x for x in xs if "cap_cmim" in x]
    assert len(mim) == 1 and mim[0].endswith("m=3")
    assert stats["instances_in"] == 8
    assert stats["shorted_dropped"] == 2
    assert stats["instances_out"] == 4
    # the extracted capacitor and the subckt lines are kept
    assert "Cw0 d0 p 1.5e-16" in out
    assert ".subckt cap_bank p n d0 vdd vss" in out and out.rstrip().endswith(".ends cap_bank")


def test_total_multiplicity_kept():
    out, _ = pex_merge.merge(NETLIST)
    total = 0
    for x in instances(out):
        if "sg13_lv_nmos" in x:
            m = [t for t in x.split() if t.startswith("m=")]
            total += int(m[0][2:]) if m else 1
    assert total == 3


@pytest.mark.parametrize("bad", [
    "X0 a b\n",                                             # no .subckt
    ".subckt c a b\nX0 a b cap_cmim w=1u\n",                # no .ends
    ".subckt c a b\nX0 a w=1u b cap_cmim\n.ends c\n",       # a net after the parameters
    ".subckt c a b\nX0 a b cap_cmim m=1.5\n.ends c\n",      # m not whole
    ".subckt c a b\nX0 a b sg13_lv_nmos w=1u\n.ends c\n",   # a MOS with two nets
    ".subckt c a b\n.ends c\n.subckt d a\n.ends d\n",       # two cells
])
def test_garbled_input_refused(bad):
    with pytest.raises(pex_merge.NetlistError):
        pex_merge.merge(bad)


def test_missing_file_exits_1(tmp_path, capsys):
    dst = tmp_path / "out.spice"
    assert pex_merge.main(["pex_merge", str(tmp_path / "none.spice"), str(dst)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not dst.exists()
