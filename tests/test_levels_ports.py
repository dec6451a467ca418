"""Every instance in the levels above the leaves (analog/*_top.spice) and in the benches' fixed
instance lines names as many nets as its subcircuit has ports."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bank  # noqa: E402
import loop  # noqa: E402
import quadrature  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import qosc_tb  # noqa: E402


def _ports():
    """Port counts of every .subckt in analog/ (leaves and levels) and of the kit cells used."""
    out = {}
    for f in sorted((ROOT / "analog").glob("*.spice")):
        for ln in bank.logical_lines(f.read_text()):
            tok = ln.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt":
                out[tok[1].lower()] = len([t for t in tok[2:] if "=" not in t])
    out.update({"sg13g2_inv_1": 4, "sg13g2_tiehi": 3, "sg13g2_dfrbpq_1": 6, "sg13g2_nor2b_1": 5,
                "sg13g2_and2_1": 5, "sg13g2_tielo": 3})
    return out


def _check(lines, ports, where):
    bad = []
    for ln in bank.logical_lines("\n".join(lines)):
        tok = [t for t in ln.split() if "=" not in t]
        if not tok or tok[0][0] not in "xX":
            continue
        cell = tok[-1].lower()
        if cell not in ports:
            continue
        if len(tok) - 2 != ports[cell]:
            bad.append(f"{where}: {tok[0]} gives {len(tok) - 2} nets to {cell} ({ports[cell]} ports)")
    return bad


@pytest.mark.parametrize("level", sorted(p.name for p in (ROOT / "analog").glob("*_top.spice")))
def test_level_instances_fit_their_subcircuits(level):
    ports = _ports()
    assert _check((ROOT / "analog" / level).read_text().splitlines(), ports, level) == []


def test_bench_instance_lines_fit_their_subcircuits():
    ports = _ports()
    bad = _check(quadrature.Q_DUMMY_LOAD, ports, "quadrature.Q_DUMMY_LOAD")
    bad += _check(qosc_tb.LOAD_LINES, ports, "qosc_tb.LOAD_LINES")
    for q in (False, True):
        bad += _check(qosc_tb.injection_lines(32, "0", "", qinj=q), ports, f"qosc_tb.injection_lines({q})")
    assert bad == []


def test_the_check_sees_a_missing_net():
    ports = _ports()
    assert _check(["xd a b c d ib vdd vss cml_div2"], ports, "t")


def test_top_level_reads_the_phase_sampler():
    text = (ROOT / "analog" / "iresclk_top.spice").read_text()
    hdr = [ln for ln in bank.logical_lines(text) if ln.lower().startswith(".subckt iresclk_analog")][0]
    # the phase sampler's two bits, then the mode bit qinj (added at the end of the ports)
    assert hdr.split()[-3:] == ["osc_ph0", "osc_ph1", "qinj"]
    lines = {ln.split()[0]: ln.split() for ln in bank.logical_lines(text) if ln.startswith("x")}
    ph = lines["xph"]
    assert ph[-1] == "osc_ph" and ph[1:4] == ["ref", "fb", "clk_ctl"]
    # the sampler reads the oscillator chain's taps, its dummy the reference chain's
    assert ph[4:8] == lines["xochain"][5:9] and ph[8:12] == lines["xrchain"][5:9]
    assert ph[12:14] == ["osc_ph0", "osc_ph1"] and ph[14] == "vddd"


def test_top_level_gates_the_monitor_comparator_itself():
    # the logic gives qmon_en; the IP's own gate (analog/qmon_gate_top.spice) makes the
    # comparator's clock from clk_ctl, and no port carries the gated clock
    text = (ROOT / "analog" / "iresclk_top.spice").read_text()
    ports = bank.subckt_ports(text, "iresclk_analog")
    assert "qmon_en" in ports and "qmon_clk" not in ports
    lines = {ln.split()[0]: ln.split() for ln in bank.logical_lines(text) if ln.startswith("x")}
    assert lines["xqg"] == ["xqg", "clk_ctl", "qmon_en", "qmon_clk", "vddd", "vss", "qmon_gate"]
    assert lines["xmcmp"][1] == "qmon_clk" and lines["xmcmp"][-1] == "sa_cmp"
    gate = [ln.split() for ln in bank.logical_lines((ROOT / "analog" / "qmon_gate_top.spice").read_text())
            if ln.lower().startswith("xg ")]
    # kit nor2b (Y A B_N VDD VSS): Y = NOT clk_ctl AND qmon_en
    assert gate == [["xg", "qmon_clk", "clk_ctl", "qmon_en", "vdd", "vss", "sg13g2_nor2b_1"]]


def test_the_loop_deck_connects_every_port_of_the_top_level():
    text = (ROOT / "analog" / "iresclk_top.spice").read_text()
    assert loop.top_ports() == bank.subckt_ports(text, "iresclk_analog")
    assert "qmon_gate_top.spice" in loop.LEVELS and loop.LEVELS[-1] == "iresclk_top.spice"
    with pytest.raises(loop.spice.SimulationError, match="qmon_en"):
        loop.top_ports(text.replace("qmon_swap qmon_en", "qmon_swap qmon_clk"))


def test_each_injection_buffer_is_off_while_its_pair_is_gated():
    # ppf_buf's en (its tail switch) is its injection pair's en, so that a gated pair's gates
    # see no clock through its buffer (analog/ppf_buf.spice)
    text = (ROOT / "analog" / "iresclk_top.spice").read_text()
    lines = {ln.split()[0]: ln.split() for ln in bank.logical_lines(text) if ln.startswith("x")}
    hdr = [ln.split() for ln in bank.logical_lines((ROOT / "analog" / "ppf_buf.spice").read_text())
           if ln.lower().startswith(".subckt ppf_buf")][0][2:]
    pair = [ln.split() for ln in bank.logical_lines((ROOT / "analog" / "inj_pair.spice").read_text())
            if ln.lower().startswith(".subckt inj_pair")][0][2:]
    for buf, inj in (("xpbi", "xinj"), ("xpbq", "xinjq")):
        b, i = lines[buf], lines[inj]
        assert b[-1] == "ppf_buf" and i[-1] == "inj_pair"
        assert b[1 + hdr.index("out_p")] == i[1 + pair.index("ref_p")]
        assert b[1 + hdr.index("en")] == i[1 + pair.index("en")]
    assert lines["xpbi"][1 + hdr.index("en")] == "inj_en"
