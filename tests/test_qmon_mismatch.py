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
    assert spice.monitor_buffer_params() == " rlw=4u rll=15.2u"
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


MIXER = """.subckt qmon_mixer i_p i_n q_p q_n swap out_p out_n vdd vss
XMinvn swb swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XRgt vdd vg vss rppd w=0.5u l=20u b=0
XCgAp i_p gAp cap_cmim w=5.2u l=5.2u
XRrAp rAp vb vss rppd w=1u l=77u b=0
XMA1 oAp gAp rAp vss sg13_lv_nmos w=4u l=0.13u ng=2
XSApn oAp swb out_p vss sg13_lv_nmos w=4u l=0.13u ng=2
XCgBp q_p gBp cap_cmim w=5.2u l=5.2u
XMB1 oBp gBp rBp vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends qmon_mixer
"""


def test_quad_groups_pick_one_quad():
    keep, kd = qm.GROUPS["quad_a"]
    f = _flags(qm.netlist(MIXER, keep, kd, None))
    on = {k for k, off in f.items() if not off}
    assert on == {"XCgAp", "XRrAp", "XMA1", "XSApn"}
    keep, kd = qm.GROUPS["quad_a_sw"]
    assert {k for k, off in _flags(qm.netlist(MIXER, keep, kd, None)).items() if not off} == {"XMA1"}
    keep, kd = qm.GROUPS["quad_b"]
    assert {k for k, off in _flags(qm.netlist(MIXER, keep, kd, None)).items() if not off} == {"XCgBp", "XMB1"}
    keep, kd = qm.GROUPS["mixer_bias"]
    assert {k for k, off in _flags(qm.netlist(MIXER, keep, kd, None)).items() if not off} == {"XMinvn", "XRgt"}


def test_offset_means_over_each_state(tmp_path):
    import numpy as np
    t = np.linspace(0, 2 * qm.OFF_HALF, 2001)
    sp = np.where(t < qm.OFF_HALF, 0.62 + 0.003, 0.62 - 0.001)
    sn = np.full_like(t, 0.62)
    np.savetxt(tmp_path / "off.txt", np.column_stack([t, sp, sn]), header="time v(sp) v(sn)", comments="")
    v0, v1 = qm.offset_d(tmp_path)
    assert v0 == pytest.approx(0.003, abs=1e-9) and v1 == pytest.approx(-0.001, abs=1e-9)


def test_offset_short_run_fails(tmp_path):
    import numpy as np
    t = np.linspace(0, qm.OFF_HALF, 100)
    np.savetxt(tmp_path / "off.txt", np.column_stack([t, t * 0, t * 0]), header="time a b", comments="")
    with pytest.raises(qm.StudyError):
        qm.offset_d(tmp_path)


def test_bad_seed_list_is_an_error(capsys):
    assert qm.main(["--seed-list", "3,x"]) == 2
    assert qm.main(["--seed-list", "0"]) == 2
