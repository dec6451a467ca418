"""benches/blocks/qmon_mismatch.py's netlist and header on known text, and the monitor buffers'
parameters that every bench takes from the top level (benches/spice.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import spice  # noqa: E402
import qmon_mismatch as qm  # noqa: E402

TEXT = """.subckt cml_buf in_p in_n out_p out_n ibias vdd vss rlw=1u rll=3.6u
XM1 out_n g_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2
XRL_p vdd out_p vss rppd w={rlw} l={rll} b=0
Cw_op out_p vss 5f
.ends cml_buf
.subckt qmon_avg in_p in_n out_p out_n vss
XR1 in_p out_p vss rppd w=0.5u l=10u b=0
XC1 out_p vss cap_cmim w=10u l=10u
.ends qmon_avg
"""


def _flags(text):
    return {ln.split()[0]: ln.endswith("mm_ok=0") for ln in text.splitlines() if ln.startswith("X")}


def test_netlist_keeps_mismatch_on_the_group_only():
    f = _flags(qm.netlist(TEXT, ("cml_buf",), {}, None))
    assert f == {"XM1": False, "XRL_p": False, "XR1": True, "XC1": True}
    f = _flags(qm.netlist(TEXT, ("cml_buf",), {"cml_buf": r"^XRL"}, None))
    assert f == {"XM1": True, "XRL_p": False, "XR1": True, "XC1": True}
    f = _flags(qm.netlist(TEXT, (), {}, None))
    assert all(f.values())
    assert "Cw_op out_p vss 5f\n" in qm.netlist(TEXT, (), {}, None)     # not a kit device


def test_netlist_sets_the_buffers_load():
    out = qm.netlist(TEXT, qm.MONITOR, {}, ("1u", "3.6u"))
    assert "XRL_p vdd out_p vss rppd w=1u l=3.6u b=0" in out
    assert "XR1 in_p out_p vss rppd w=0.5u l=10u b=0" in out


def test_header_takes_the_kits_mismatch_sections_and_the_seed():
    h = qm.header(dict(spice.CORNERS["slow"], name="slow"), 7, -6.0)
    assert "mos_ss_mismatch" in h and h.count("mos_ss_mismatch") == 2
    assert "res_wcs_mismatch" in h and "cap_wcs_mismatch" in h and "hbt_wcs_mismatch" in h
    assert "dio_ss\n" in h and ".option seed=7" in h and ".param qerr_deg=-6.0" in h


def test_monitor_buffer_params_from_the_top_level(tmp_path, monkeypatch):
    assert spice.monitor_buffer_params() == " rlw=2u rll=7.6u"
    top = tmp_path / "analog"
    top.mkdir()
    (top / "iresclk_top.spice").write_text("xmbi a b c d e f g cml_buf rlw=2u rll=7.6u\n"
                                           "xmbq a b c d e f g cml_buf rlw=2u rll=7u\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.monitor_buffer_params()


def test_the_monitor_bench_instances_the_buffers_as_the_top_level():
    import monitor
    src = (ROOT / "benches" / "monitor.py").read_text()
    assert src.count("cml_buf\" + spice.monitor_buffer_params()") == 2
    assert monitor.CELLS.count("cml_buf") == 1
