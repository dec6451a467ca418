"""Known-answer tests of benches/blocks/stress_tb.py (terminal-pair stress, worst per group,
settling, the kit's SOA lines, triode share, the fundamental, the netlist flattening and the
groups) and of benches/blocks/qosc_tb.py's netlist port reader."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))

import measure  # noqa: E402
import qosc_tb  # noqa: E402
import stress_tb  # noqa: E402


def _dev(d="d", g="g", s="s", b="0", name="x1.m1"):
    return stress_tb.Device(name, "sg13_lv_nmos", d, g, s, b)


def test_pair_stress_of_known_swings_both_polarities():
    t = np.linspace(0, 1e-9, 1001)
    s = np.sin(2 * np.pi * 7e9 * t)
    w = {"v(d)": 1.2 + 0.5 * s, "v(g)": 1.2 - 0.5 * s, "v(s)": 0.3 + 0 * s, "v(b)": 0.1 + 0 * s}
    sel = np.ones_like(t, dtype=bool)
    r = stress_tb.pair_stress(w, sel, _dev(b="b"))
    assert r["vds"] == pytest.approx(1.4, abs=1e-3)
    assert r["vgs"] == pytest.approx(1.4, abs=1e-3)
    assert r["vgd"] == pytest.approx(1.0, abs=1e-3)        # |vg - vd| = |s| peaks at 1.0
    assert r["vdb"] == pytest.approx(1.6, abs=1e-3)
    assert r["vgb"] == pytest.approx(1.6, abs=1e-3)
    assert r["vsb"] == pytest.approx(0.2, abs=1e-9)
    # a source above the drain counts by magnitude; ground as a node (bulk at 0)
    w2 = {"v(d)": 0.1 + 0 * s, "v(g)": 0.6 + 0 * s, "v(s)": 0.9 + 0 * s}
    r2 = stress_tb.pair_stress(w2, sel, _dev())
    assert r2 == pytest.approx({"vds": 0.8, "vgs": 0.3, "vgd": 0.5, "vgb": 0.6, "vdb": 0.1,
                                "vsb": 0.9}, abs=1e-9)
    # only the window's samples count
    half = t > 0.5e-9
    w3 = {"v(d)": np.where(half, 1.0, 2.0), "v(g)": 0 * t, "v(s)": 0 * t}
    assert stress_tb.pair_stress(w3, half, _dev(s="s"))["vds"] == pytest.approx(1.0)


def test_pair_stress_refuses_unsaved_node_and_empty_window():
    w = {"v(d)": np.ones(5), "v(g)": np.ones(5)}
    with pytest.raises(stress_tb.StressError):
        stress_tb.pair_stress(w, np.ones(5, dtype=bool), _dev())          # v(s) missing
    with pytest.raises(stress_tb.StressError):
        stress_tb.pair_stress(w, np.zeros(5, dtype=bool), _dev(s="0"))


def test_worst_by_group_picks_the_largest_in_either_order():
    a = {p: 1.0 for p in stress_tb.PAIRS}
    b = dict(a, vdb=1.7)
    for per in ({"m1": a, "m2": b}, {"m1": b, "m2": a}):
        groups = {"m1": "core", "m2": "core"}
        w = stress_tb.worst_by_group(per, groups)
        assert w["core"]["vdb"][0] == 1.7
        assert w["core"]["vdb"][1] == ("m2" if per["m2"] is b else "m1")
        assert w["core"]["vgs"] == (1.0, "m1")                # a tie keeps the first by name
    m = stress_tb.merge_max({"m1": a}, {"m1": b, "m3": a})
    assert m["m1"]["vdb"] == 1.7 and m["m1"]["vgs"] == 1.0 and "m3" in m
    m2 = stress_tb.merge_max({"m1": b}, {"m1": a})
    assert m2["m1"]["vdb"] == 1.7


def test_window_settled_on_a_growing_and_a_steady_wave():
    t = np.linspace(0, 2e-9, 4001)
    s = np.sin(2 * np.pi * 7e9 * t)
    ok, d = stress_tb.window_settled(t, 1.2 + 0.4 * s, 0.5e-9, 2e-9)
    assert ok and abs(d) < 1e-3
    grow = 1.2 + (0.4 + 0.05 * t / 2e-9) * s                 # 25 mV more over the last 1 ns
    ok, d = stress_tb.window_settled(t, grow, 0.0, 2e-9)
    assert not ok and 0.015 < d < 0.03
    with pytest.raises(stress_tb.StressError):
        stress_tb.window_settled(t, grow, 3e-9, 4e-9)


SOA_TEXT = """OSDI(debug) n.xosc.xmi1.nsg13_lv_nmos: PSP103VA: Vdb=1.7 has exceeded Vdb_max=1.6
OSDI(debug) n.xosc.xmi1.nsg13_lv_nmos: PSP103VA: Vdb=1.75 has exceeded Vdb_max=1.6
OSDI(debug) n.xosc.xmi1.nsg13_lv_nmos: PSP103VA: Vds=1.62 has exceeded Vds_max=1.6
OSDI(debug) n.xbank_i.xmu0a.nsg13_lv_pmos: PSP103VA: Vgs=-1.68 has exceeded Vgs_max=1.6
Note: no. of data rows : 59
OSDI(debug) n.xosc.xmi1.nsg13_lv_nmos: PSP103VA: Vdb=garbled has exceeded Vdb_max=1.6
"""


def test_soa_tally_counts_and_keeps_the_largest():
    tally = stress_tb.soa_tally(SOA_TEXT.splitlines())
    assert tally[("xosc.xmi1", "vdb")] == (1.75, 2)           # the garbled line is no match
    assert tally[("xosc.xmi1", "vds")] == (1.62, 1)
    assert tally[("xbank_i.xmu0a", "vgs")] == (1.68, 1)       # by magnitude
    assert len(tally) == 3
    assert stress_tb.soa_tally([]) == {}


def test_triode_share_of_a_known_waveform():
    t = np.linspace(0, 1e-9, 10001)
    ids = np.where(t < 0.5e-9, 1e-3, 0.0)                     # conducts the first half only
    vds = np.where(t < 0.25e-9, 0.1, 0.5)                     # below vdss the first quarter
    vdss = np.full_like(t, 0.2)
    frac, share = stress_tb.triode_share(t, vds, vdss, ids)
    assert frac == pytest.approx(0.25, abs=2e-3)              # of the whole time
    assert share == pytest.approx(0.5, abs=2e-3)              # of the charge
    # triode while off does not count
    frac2, share2 = stress_tb.triode_share(t, np.full_like(t, 0.1), vdss, np.where(t < 0.5e-9, 0, 1e-3))
    assert frac2 == pytest.approx(0.5, abs=2e-3) and share2 == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        stress_tb.triode_share(t, vds, vdss, 0 * ids)
    with pytest.raises(measure.MeasureError):
        stress_tb.triode_share(t[:5], vds, vdss, ids)


def test_fundamental_amplitude_and_phase():
    f = 7e9
    t = np.linspace(0, 3e-9, 30001)
    x = 0.3 * np.cos(2 * np.pi * f * t - 0.6) + 0.1 * np.cos(2 * np.pi * 2 * f * t) + 0.05
    h = stress_tb.fundamental(t, x, f, 1e-9, 3e-9)
    assert abs(h) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(h) == pytest.approx(-0.6, abs=2e-3)
    # a current leading a voltage by 90 degrees is a capacitance
    v = np.cos(2 * np.pi * f * t)
    i = 2 * np.pi * f * 10e-15 * -np.sin(2 * np.pi * f * t)
    y = stress_tb.fundamental(t, i, f, 1e-9, 3e-9) / stress_tb.fundamental(t, v, f, 1e-9, 3e-9)
    assert y.imag / (2 * np.pi * f) == pytest.approx(10e-15, rel=1e-3) and abs(y.real) < 1e-6
    with pytest.raises(measure.MeasureError):
        stress_tb.fundamental(t, x, f, 1e-9, 1.1e-9)


NETLIST = """* two levels
.subckt leaf a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b vdd
+ vdd sg13_lv_pmos w=1u l=0.13u
XC1 a x cap_cmim w=1u l=1u
XM3 x b 0 vss sg13_lv_nmos w=1u l=0.13u
.ends leaf
.subckt top p n vdd vss
Xl1 p mid vdd vss leaf
Xl2 n mid vdd vss leaf
.ends top
"""


def test_flatten_through_two_levels():
    subs = stress_tb.parse_subckts(NETLIST)
    assert subs["leaf"][0] == ["a", "b", "vdd", "vss"]
    devs = stress_tb.flatten(subs, "xt", ["i_p", "i_n", "vdd", "0"], "top")
    names = [d.name for d in devs]
    assert names == ["xt.xl1.xm1", "xt.xl1.xm2", "xt.xl1.xm3", "xt.xl2.xm1", "xt.xl2.xm2", "xt.xl2.xm3"]
    m1, m2, m3 = devs[0], devs[1], devs[2]
    assert (m1.d, m1.g, m1.s, m1.b) == ("i_p", "xt.mid", "0", "0")
    assert (m2.d, m2.g, m2.s, m2.b, m2.model) == ("i_p", "xt.mid", "vdd", "vdd", "sg13_lv_pmos")
    assert (m3.d, m3.s) == ("xt.xl1.x", "0")                   # an internal node, local ground
    assert stress_tb.nodes_of(devs) == ["i_n", "i_p", "vdd", "xt.mid", "xt.xl1.x", "xt.xl2.x"]
    with pytest.raises(stress_tb.StressError):
        stress_tb.flatten(subs, "xt", ["i_p", "i_n", "vdd"], "top")    # a port short


def test_tank_devices_needs_every_block():
    deck = "Xosc i_p i_n vdd 0 top\n"
    with pytest.raises(stress_tb.StressError):
        stress_tb.tank_devices(deck, NETLIST)


def test_groups_of_core_coupling_bank_and_injection():
    D = stress_tb.Device
    assert stress_tb.group_of("xosc", D("xosc.xmi1", "n", "i_n", "i_p", "xosc.ti", "0")) == "core"
    assert stress_tb.group_of("xosc", D("xosc.xmti", "n", "xosc.ti", "icore", "0", "0")) == "core_tail"
    assert stress_tb.group_of("xosc", D("xosc.xmci1", "n", "i_p", "xosc.dq_p", "xosc.tci", "0")) == "coupling"
    assert stress_tb.group_of("xosc", D("xosc.xmtci", "n", "xosc.tci", "icpl", "0", "0")) == "coupling_tail"
    sw3 = D("xbank_i.xm14", "n", "xbank_i.sa3", "b3", "xbank_i.sb3", "0")
    dummy3 = D("xbank_i.xm11", "n", "xbank_i.sb3", "0", "0", "0")
    assert stress_tb.bank_bit(sw3) == 3 and stress_tb.bank_bit(dummy3) == 3
    assert stress_tb.group_of("xbank_i", sw3, 0b01000) == "bank_on"
    assert stress_tb.group_of("xbank_i", sw3, 0b10111) == "bank_off"
    assert stress_tb.group_of("xbank_i", dummy3, 0b11111) == "bank_off"
    with pytest.raises(stress_tb.StressError):
        stress_tb.group_of("xbank_i", sw3)
    assert stress_tb.group_of("xinj", D("xinj.xma", "n", "i_p", "xinj.g_p", "inj_tail", "0")) == "inj_pair"
    assert stress_tb.group_of("xinj", D("xinj.xmsh", "n", "xinj.g_p", "xinj.enb", "xinj.g_n", "0")) == "inj_switches"
    assert stress_tb.group_of("xmbq", D("xmbq.xm1", "n", "mq_n", "xmbq.g_p", "xmbq.tail", "0")) == "buf_monitor"


def test_rating_is_the_kits():
    assert stress_tb.RATING == 1.6
    assert set(stress_tb.PAIRS) == {"vgs", "vgd", "vds", "vgb", "vdb", "vsb"}


def test_subckt_ports_with_continuation_and_parameters():
    text = (".subckt a p n vdd vss\n.ends\n"
            ".subckt B x y\n+ z w=1u\n.ends B\n")
    ports = qosc_tb.subckt_ports(text)
    assert ports == {"a": ["p", "n", "vdd", "vss"], "b": ["x", "y", "z"]}
    with pytest.raises(qosc_tb.DeckError):
        qosc_tb.require(ports, ["a", "qosc"])


def test_bias_line_maps_ports_by_name_and_refuses_unknown():
    five = {"bias_cgm": ["en", "ib_osc", "ib_inj", "ib_cml", "ib_pk", "ib_mon", "vref_pk", "vdd", "vss"]}
    assert qosc_tb.bias_line(five).split()[1:3] == ["vdd", "ib_osc"]
    six = {"bias_cgm": ["en", "ib_osc", "ib_inj", "ib_cmlo", "ib_cmlr", "ib_pk", "ib_mon",
                        "vref_pk", "vdd", "vss"]}
    line = qosc_tb.bias_line(six).split()
    assert line[4:6] == ["ib_cml", "ib_cmlr"] and line[-2] == "0"
    with pytest.raises(qosc_tb.DeckError):
        qosc_tb.bias_line({"bias_cgm": ["en", "ib_new", "vdd", "vss"]})
