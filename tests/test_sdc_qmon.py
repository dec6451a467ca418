"""The SDC's figures for the monitor comparator's clock gate (analog/qmon_gate_top.spice):
qmon_en's output delay against clk_ctl's falling edge and qmon_high's input delay, held to
the kit's Liberty as flow/input_delays.py computes them."""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import input_delays  # noqa: E402

SDC = (ROOT / "flow" / "iresclk_ctrl.sdc").read_text()
# the comparator's own part of qmon_high (flow/input_delays.py's transistor runs, as the SDC
# states them): slow at 0.6 V and 0.25 mV, and the fast bound at 1.0 V
CMP_SLOW_NS, CMP_FAST_NS = 0.8966, 0.2116


@pytest.fixture(scope="module")
def gate():
    libs = input_delays.kit_libs()
    if not all(p.is_file() for p in libs.values()):
        pytest.fail(f"the kit's Liberty is missing: {libs}")
    return input_delays.qmon_gate_figures(libs)


def _lines(cmd, port):
    return [ln for ln in SDC.splitlines()
            if ln.startswith(cmd) and re.search(r"\[get_ports \{?%s\b" % re.escape(port), ln)]


def test_the_gate_cell_is_the_one_the_ip_holds():
    text = (ROOT / "analog" / "qmon_gate_top.spice").read_text()
    cells = re.findall(r"(?m)^x\S+ .* (sg13g2_\w+)$", text)
    assert cells == [input_delays.QMON_GATE]


def test_qmon_en_must_meet_the_gate_before_the_falling_edge(gate):
    out = _lines("set_output_delay", "qmon_en")
    # the falling edge's setup (replacing the common delays), then the rising edge's hold
    assert len(out) == 2 and "-clock_fall" in out[0] and " -max " in out[0]
    assert "-add_delay" not in out[0]
    assert re.fullmatch(r"set_output_delay -clock clk_ctl -min 0\.0 -add_delay \[get_ports qmon_en\]",
                        out[1])
    x = float(re.search(r"-max ([\d.]+)", out[0]).group(1))
    want = gate["qmon_en_out_max_ns"]
    assert want <= x < want + 0.0101
    # the whole B_N to Y delay bounds the inner inverter's; the wire adds little
    assert gate["qmon_en_setup_ns"] > gate["qmon_gate_max_ns"] * 0.5
    assert 0 < gate["qmon_en_wire_ns"] < 0.01
    # and it comes after the common delays of every output, which it replaces
    assert SDC.index(out[0]) > SDC.index("set_output_delay -clock clk_ctl -min 0.0 [all_outputs]")


def test_qmon_high_takes_the_gate_into_the_comparators_clock(gate):
    hi = _lines("set_input_delay", "qmon_high")
    assert len(hi) == 2 and all("-clock_fall" in ln for ln in hi)
    mx = float(re.search(r"-max ([\d.]+)", [ln for ln in hi if "-max" in ln][0]).group(1))
    mn = float(re.search(r"-min ([\d.]+)", [ln for ln in hi if "-min" in ln][0]).group(1))
    up = math.ceil((gate["qmon_gate_max_ns"] + CMP_SLOW_NS) / 0.01 - 1e-9) * 0.01
    down = math.floor((gate["qmon_gate_min_ns"] + CMP_FAST_NS) / 0.01 + 1e-9) * 0.01
    assert mx == pytest.approx(up) and mn == pytest.approx(down)
    assert input_delays.QMON_CLK_PF >= 0.0134      # the comparator's clock alone, at tt
