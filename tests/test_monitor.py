"""Known-answer tests of the monitor bench's measurements (benches/monitor.py).

Among them the specification's third measured-signal test: the mixer's output for a known
phase offset, here the ideal I times Q product averaged (product_phase_error_deg).
"""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("monitor", ROOT / "benches" / "monitor.py")
mon = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mon)
MeasureError = mon.MeasureError

F0 = 7.0e9


# ---- the ideal product: the mixer's output for a known phase offset ----------------------
def _iq(e_deg, a=0.3, b=0.2, n_cycles=8, per_cycle=400, dc=(0.0, 0.0)):
    t = np.arange(n_cycles * per_cycle + 1) / (F0 * per_cycle)
    i = dc[0] + a * np.cos(2 * np.pi * F0 * t)
    q = dc[1] + b * np.cos(2 * np.pi * F0 * t - np.radians(90.0 + e_deg))
    return t, i, q


@pytest.mark.parametrize("e", [-6.0, -3.0, 0.0, 3.0, 6.0, 25.0])
def test_product_gives_the_phase_offset(e):
    t, i, q = _iq(e)
    got = mon.product_phase_error_deg(t, i, q, t[0], t[-1])
    assert got == pytest.approx(e, abs=0.01)


def test_product_sign_and_scale_do_not_depend_on_amplitude_or_dc():
    # Q lagging by more than 90 degrees reads positive; amplitudes and offsets drop out
    t, i, q = _iq(4.0, a=0.05, b=0.9, dc=(1.0, 0.6))
    assert mon.product_phase_error_deg(t, i, q, t[0], t[-1]) == pytest.approx(4.0, abs=0.01)
    t, i, q = _iq(-4.0)
    assert mon.product_phase_error_deg(t, i, q, t[0], t[-1]) == pytest.approx(-4.0, abs=0.01)
    # the product is symmetric in I and Q: exchanging them (what the monitor's swap does at
    # the mixer's ports) keeps the answer
    t, i, q = _iq(4.0)
    assert mon.product_phase_error_deg(t, q, i, t[0], t[-1]) == pytest.approx(4.0, abs=0.01)
    # a factor of 2 in the phase offset shows
    t, i, q = _iq(8.0)
    assert mon.product_phase_error_deg(t, i, q, t[0], t[-1]) == pytest.approx(8.0, abs=0.01)


def test_product_rejects_bad_input():
    t, i, q = _iq(3.0)
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t, i, q[:-1], t[0], t[-1])           # unequal lengths
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t, i, q, t[-1], t[0])                # reversed window
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t, i, q, t[0], t[-1] * 2)            # outside
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t, np.ones_like(t), q, t[0], t[-1])  # flat signal
    bad = q.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t, i, bad, t[0], t[-1])
    with pytest.raises(MeasureError):
        mon.product_phase_error_deg(t[::-1], i, q, t[0], t[-1])          # time decreasing


# ---- reading to degrees --------------------------------------------------------------------
def test_reading_zero_and_scale():
    k = mon.K_DESIGN
    assert mon.reading_to_deg(62) == 0.0
    # one degree moves each search by k codes and the sum by 2 k
    assert mon.reading_to_deg(62 + 2 * 6) == pytest.approx(6 / k)
    assert mon.reading_to_deg(62 - 7) == pytest.approx(-7 / (2 * k))
    assert mon.reading_to_deg(80, k_design=1.5) == pytest.approx(6.0)
    assert mon.reading_to_deg(44, k_design=1.5) == pytest.approx(-6.0)


@pytest.mark.parametrize("bad", [-1, 127, 62.5, "x", None, float("nan")])
def test_reading_rejects_what_the_logic_cannot_give(bad):
    with pytest.raises(MeasureError):
        mon.reading_to_deg(bad)


def test_reading_rejects_a_bad_gain():
    with pytest.raises(MeasureError):
        mon.reading_to_deg(70, k_design=0.0)
    with pytest.raises(MeasureError):
        mon.reading_to_deg(70, k_design=-1.2)


def test_read_error_both_signs():
    # reading 80 at k = 1.5 is +6 degrees
    assert mon.read_error(80, 6.0, k_design=1.5) == pytest.approx(0.0)
    assert mon.read_error(80, 4.5, k_design=1.5) == pytest.approx(1.5)
    assert mon.read_error(80, 7.5, k_design=1.5) == pytest.approx(1.5)
    assert mon.read_error(44, 6.0, k_design=1.5) == pytest.approx(12.0)   # sign matters
    with pytest.raises(MeasureError):
        mon.read_error(80, float("inf"))


# ---- logic levels ----------------------------------------------------------------------------
def test_bits_to_int_bit0_first():
    vdd = 1.2
    assert mon.bits_to_int([1.2, 0.0, 1.19, 0.0, 0.0, 0.0, 1.2], vdd) == 1 + 4 + 64
    assert mon.bits_to_int([0.01, 1.2, 0, 0, 0, 0], vdd) == 2
    with pytest.raises(MeasureError):
        mon.bits_to_int([1.2, 0.6, 0.0], vdd)          # a bit between the rails
    with pytest.raises(MeasureError):
        mon.bits_to_int([], vdd)
    with pytest.raises(MeasureError):
        mon.bits_to_int([1.2, np.nan], vdd)


def test_decisions_at_edges():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 0.0, 1.2)
    assert mon.decisions_at(t, v, [2e-9, 7e-9, 9e-9], 1.2) == [0, 1, 1]
    with pytest.raises(MeasureError):
        mon.decisions_at(t, v, [4.995e-9], 1.2)              # on the edge: mid-level
    with pytest.raises(MeasureError):
        mon.decisions_at(t, v, [11e-9], 1.2)


# ---- the search replayed -----------------------------------------------------------------------

def _search(thr, swapped):
    sar, mask = 32, 32
    d = []
    for _ in range(6):
        code = 63 - sar if swapped else sar
        hi = 1 if code < thr else 0
        d.append(hi)
        keep = (hi == 0) if swapped else (hi == 1)
        q = sar if keep else sar & ~mask
        if mask == 1:
            break
        sar, mask = q | (mask >> 1), mask >> 1
    return d


def test_sar_replay_known_threshold():
    # threshold 40.5 in both states: trials 32 48 40 44 42 41, result 40; swap 1 mirrors it
    d0, d1 = _search(40.5, False), _search(40.5, True)
    c0, r0, c1, r1 = mon.sar_replay(d0, d1)
    assert c0 == [32, 48, 40, 44, 42, 41] and r0 == 40
    assert c1[:2] == [31, 47] and r1 == 22 and r0 + r1 == 62


@pytest.mark.parametrize("offset, product, reading", [
    (0.0, 5.3, 73), (-12.4, 5.3, 72), (9.6, 5.3, 72), (-12.4, -5.3, 52), (3.6, 11.2, 84)])
def test_sar_replay_offset_cancels(offset, product, reading):
    # the same known answers as tests/cases/rtl/tb_qmon_ctrl.sv
    d0 = _search(32 + offset + product, False)
    d1 = _search(32 + offset - product, True)
    _, r0, _, r1 = mon.sar_replay(d0, d1)
    assert r0 + r1 == reading


def test_sar_replay_rejects_garbled_decisions():
    with pytest.raises(MeasureError):
        mon.sar_replay([1, 0, 1], [0] * 6)
    with pytest.raises(MeasureError):
        mon.sar_replay([1, 0, 2, 0, 1, 1], [0] * 6)


# ---- deck pieces ----------------------------------------------------------------------------------
def test_subckt_ports_and_bias_line():
    text = ".subckt bias_cgm en ib_osc ib_inj\n+ ib_cml ib_pk ib_mon vref_pk vdd vss\nX1 a b c\n.ends\n"
    assert mon.subckt_ports(text, "bias_cgm")[-4:] == ["ib_mon", "vref_pk", "vdd", "vss"]
    line = mon.bias_line(text)
    assert line.split()[1] == "vdd" and " ibm " in line and line.endswith("vdd 0 bias_cgm")
    # the announced six-output bias generator is wired the same way
    text6 = ".subckt bias_cgm en ib_osc ib_inj ib_cmlo ib_cmlr ib_pk ib_mon vref_pk vdd vss\n.ends\n"
    assert mon.bias_line(text6).split()[7] == "ibm"
    with pytest.raises(mon.spice.SimulationError):
        mon.bias_line(".subckt bias_cgm en ib_osc vdd vss\n.ends\n")
    with pytest.raises(mon.spice.SimulationError):
        mon.subckt_ports(text, "nosuch")


def test_tank_sources_q_lags_by_90_plus_e():
    lines = mon.tank_sources(1.2, 6.0)
    src = {ln.split()[0]: ln for ln in lines if ln.startswith("V")}
    td = float(src["Vqp"].split("SIN(")[1].split()[3])
    assert td == pytest.approx(96.0 / 360.0 / F0, rel=1e-4)
    assert float(src["Vip"].split("SIN(")[1].split()[3]) == 0.0
    assert src["Vqn"].rstrip(")").split()[-1] == "180.0"
    res = [ln for ln in lines if ln.startswith("R")]
    assert len(res) == 4 and all(ln.split()[-1] == str(mon.R_SRC) for ln in res)


# ---- the search's clock edges -----------------------------------------------------------------
def test_schedule_of_the_bench_and_the_ip():
    apply, decide, n = mon.schedule(0, 1)
    assert apply == [0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12]
    assert decide == [1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13] and n == 13
    # the IP's default timing: 12 + 11 x 4 + 4 = 60 cycles (tests/cases/rtl/tb_qmon_ctrl.sv)
    apply, decide, n = mon.schedule(4, 4)
    assert n == 60 and decide[0] == 5 and apply[6] == decide[5] == 30 and decide[6] == 35
    # a longer wait after the swap only: 12 + 2 = 14
    assert mon.schedule(0, 2)[2] == 14
    with pytest.raises(ValueError):
        mon.schedule(-1, 0)
    with pytest.raises(ValueError):
        mon.schedule(0, 0.5)


def test_both_timings_clock_the_comparator():
    # the comparator's clock node qclk must be driven in both clockings (a deck without it
    # leaves sa_cmp in precharge and every decision the same), and by the IP's own gate on
    # the logic's clock and qmon_en (net en), not by a source or a cell of the bench's own
    for at_speed in (False, True):
        tm = mon.Timing(at_speed=at_speed)
        lines = tm.clock_lines(1.2)
        gates = [ln.split() for ln in lines if ln.split()[-1] == "qmon_gate"]
        assert gates == [["xqck", "clk", "en", "qclk", "vdd", "0", "qmon_gate"]]
        assert not any("qclk" in ln.split()[1:] for ln in lines if not ln.startswith("x"))
        assert [ln.split()[0] for ln in lines if ln[0] in "Vv"] == ["Vclk"]


def test_the_gate_level_is_the_one_the_top_level_uses():
    ports = mon.subckt_ports(mon.GATE_LEVEL.read_text(), "qmon_gate")
    assert ports == ["clk_ctl", "qmon_en", "qmon_clk", "vdd", "vss"]
    top = (mon.ROOT / "analog" / "iresclk_top.spice").read_text()
    assert re.search(r"(?m)^xqg clk_ctl qmon_en qmon_clk vddd vss qmon_gate$", top)


def _clk_edges(tm, vdd=1.2):
    """(rising 50 % time, falling 50 % time) of the bench's clk source within one cycle."""
    src = [ln for ln in tm.clock_lines(vdd) if ln.startswith("Vclk")][0]
    args = [float(x) for x in re.search(r"PULSE\(([^)]*)\)", src).group(1).split()]
    v1, v2, td, tr, tf, pw, per = args
    assert (v1, v2, per) == (0.0, vdd, pytest.approx(tm.t_clk))
    return td + tr / 2, td + tr + pw + tf / 2


def test_the_clock_falls_where_the_comparator_must_decide():
    # time compressed: clk low for the last T_CMP of each cycle, so the gate clocks the
    # comparator there; at speed: clk_ctl's half period
    rise, fall = _clk_edges(mon.Timing())
    assert rise == pytest.approx(mon.CLK_EDGE / 2)
    assert fall == pytest.approx(mon.T_CLK - mon.T_CMP + mon.CLK_EDGE / 2)
    tm = mon.Timing(at_speed=True)
    rise, fall = _clk_edges(tm)
    assert fall - rise == pytest.approx(tm.t_clk / 2)
    assert mon.Timing(True).n_clk == 64 and mon.Timing().n_clk == mon.N_CLK
    assert mon.Timing(True).n_read == 60 and mon.Timing().n_read == 13
    with pytest.raises(ValueError):
        mon.Timing(steps=4)


# ---- decisions as the logic takes them ---------------------------------------------------------
def test_comparator_decisions_threshold_and_late():
    t = np.linspace(0, 10e-9, 1001)
    v = np.interp(t, [0, 4e-9, 6e-9, 10e-9], [0.0, 0.0, 1.2, 1.2])   # a slow rise 4..6 ns
    bits, late = mon.comparator_decisions(t, v, [2e-9, 4.8e-9, 5.2e-9, 8e-9], 1.2)
    assert bits == [0, 0, 1, 1]
    assert late == [False, True, True, False]
    with pytest.raises(MeasureError):
        mon.comparator_decisions(t, v, [11e-9], 1.2)
    with pytest.raises(MeasureError):
        mon.comparator_decisions(t, v[:-1], [1e-9], 1.2)


def test_match_search_takes_the_logic_side_of_a_late_decision():
    # threshold 40.5 in both states: the decisions and the trials the logic drove
    d = _search(40.5, False) + _search(40.5, True)
    c0, r0, c1, r1 = mon.sar_replay(d[:6], d[6:])
    codes = c0 + c1
    # all resolved: taken as they are
    got, g0, g1, flipped = mon.match_search(d, [False] * 12, codes, r0 + r1)
    assert got == d and (g0, g1, flipped) == (r0, r1, 0)
    # the third decision read the other way but late: the logic's trials tell which it took
    wrong = list(d)
    wrong[2] ^= 1
    late = [False] * 12
    late[2] = True
    got, g0, g1, flipped = mon.match_search(wrong, late, codes, r0 + r1)
    assert got == d and flipped == 1
    # the same disagreement on a resolved decision is an error
    with pytest.raises(MeasureError):
        mon.match_search(wrong, [False] * 12, codes, r0 + r1)
    # and so is a reading that no choice gives
    with pytest.raises(MeasureError):
        mon.match_search(d, late, codes, r0 + r1 + 5)
    with pytest.raises(MeasureError):
        mon.match_search(d, [True] * 12, codes, r0 + r1)           # too many unresolved


# ---- the logic's outputs through its output cells, on its rail vddl --------------------------
def _nodes(tok):
    """An instance line's nodes (its tokens before the first parameter, less the model)."""
    return [t for t in tok[1:] if "=" not in t][:-1]


def test_driver_lines_one_kit_cell_each_on_vddl():
    lines = mon.driver_lines()
    tok = [ln.split() for ln in lines]
    assert mon.DRIVER_CELL == "sg13g2_inv_1"
    assert len(tok) == 8 and all(t[-1] == "sg13g2_inv_1" and t[3:5] == ["vddl", "0"] for t in tok)
    # output (Y) the block's net, input (A) the logic's node
    assert [t[1] for t in tok] == [f"m{k}" for k in range(6)] + ["sw", "en"]
    assert [t[2] for t in tok] == [f"dc{k}" for k in range(6)] + ["dsw", "den"]
    with pytest.raises(ValueError):
        mon.driver_lines([("a", "b"), ("a", "c")])
    with pytest.raises(ValueError):
        mon.driver_lines([("a", "a")])


def test_logic_supply_is_the_pin_behind_its_bond_with_the_ips_decoupling():
    lines = mon.logic_supply_lines(mon.TOP_LEVEL.read_text())
    tok = {ln.split()[0]: ln.split() for ln in lines if not ln.startswith("*")}
    assert tok["vsup_l"] == ["vsup_l", "sup_l", "0", "{vdd}"]
    assert float(tok["rbond_l"][3]) == mon.loop.R_BOND == 0.15
    assert float(tok["lbond_l"][3]) == pytest.approx(mon.loop.L_BOND) and tok["lbond_l"][2] == "vddl"
    # the decoupling as the top level has it, its vss on the bench's ground
    assert tok["xcdl"][1:5] == ["0", "vddl", "0", "0"] and "m=3125" in tok["xcdl"]
    assert tok["xcdm"][1:5] == ["0", "dmp_l", "0", "0"] and "m=1563" in tok["xcdm"]
    assert tok["xrdm"][1:5] == ["vddl", "dmp_l", "0", "rsil"]
    # no source sits on vddl itself
    assert not any(t[0][0] in "vV" and "vddl" in t[1:3] for t in tok.values())


def test_logic_supply_rejects_a_top_level_without_its_decoupling():
    top = mon.TOP_LEVEL.read_text()
    no_rdm = "\n".join(ln for ln in top.splitlines() if not ln.startswith("xrdm "))
    with pytest.raises(mon.spice.SimulationError):
        mon.logic_supply_lines(no_rdm)
    twice = top + "\nxcdl vss vddl vss vss sg13_lv_nmos w=10u l=2u ng=1 m=1\n"
    with pytest.raises(mon.spice.SimulationError):
        mon.logic_supply_lines(twice)
    # the damping resistor moved off vddl: xcdm and xrdm no longer reach it
    moved = top.replace("xrdm vddl dmp_l vss", "xrdm vddd dmp_l vss")
    with pytest.raises(mon.spice.SimulationError):
        mon.logic_supply_lines(moved)
    with pytest.raises(ValueError):
        mon.logic_supply_lines(top, r_bond=0.0)


def test_the_deck_drives_the_blocks_through_the_cells_alone(tmp_path, monkeypatch):
    # the whole deck: every code bit of qmon_dac, the mixer's swap and the gate's enable is
    # the output of one kit cell on vddl, whose input is the logic's bridge output; nothing
    # else (no resistor) joins the logic's nodes to the blocks
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("IRESCLK_CORNER", "tt")
    vvp = mon.cosim.build(tmp_path, "qmon_ctrl_inv", [mon.WRAPPER, mon.ROOT / "rtl" / "qmon_ctrl.sv"],
                          params={"SETTLE": 0, "SETTLE_SWAP": 1})
    netlist = mon.spice.netlist_path(tmp_path)
    text, _, _ = mon.deck(tmp_path, vvp, mon.spice.corner(), 3.0, netlist, "w.txt", mon.Timing())
    inst = [ln.split() for ln in text.splitlines() if ln and ln[0] in "xXrR"]
    by = {t[0]: t for t in inst}
    assert _nodes(by["xdac"])[:6] == [f"m{k}" for k in range(6)]
    assert _nodes(by["xmix"])[4] == "sw" and _nodes(by["xqck"])[1] == "en"
    logic = {src for src, _ in mon.DRIVEN}
    for src, net in mon.DRIVEN:
        on_net = [t[0] for t in inst if net in _nodes(t)]
        drivers = [t for t in inst if t[-1] == "sg13g2_inv_1" and t[1] == net]
        assert len(drivers) == 1 and drivers[0][2:5] == [src, "vddl", "0"]
        assert not any(t[0][0] in "rR" for t in inst if net in _nodes(t)), on_net
    assert not any(t[0][0] in "rR" and logic & set(_nodes(t)) for t in inst)
    assert "Rdrv" not in text
    # the cells' inputs are the wrapper's inverted outputs
    dac = [ln for ln in text.splitlines() if ln.startswith("Aqc ")][0]
    assert "qc_o_qmon_code_n_0" in dac and "qc_o_qmon_swap_n" in dac and "qc_o_qmon_en_n" in dac


def _wrapper_bench(tmp_path, wrapper):
    import subprocess
    vvp = mon.cosim.build(tmp_path, "tb_qmon_ctrl_inv",
                          [ROOT / "tests" / "cases" / "rtl" / "tb_qmon_ctrl_inv.sv", wrapper,
                           mon.ROOT / "rtl" / "qmon_ctrl.sv"])
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"^RESULT tb_qmon_ctrl_inv failures = (\d+) checks = (\d+)", out, re.M)
    assert m, out
    return int(m.group(1)), int(m.group(2))


def test_the_wrapper_inverts_the_three_driven_outputs_and_nothing_else(tmp_path):
    fails, checks = _wrapper_bench(tmp_path, mon.WRAPPER)
    assert fails == 0 and checks > 26
    # a wrapper that forgets one inversion (the swap) is caught
    bad = tmp_path / "bad" / "qmon_ctrl_inv.sv"
    bad.parent.mkdir()
    text = mon.WRAPPER.read_text()
    assert "assign qmon_swap_n = ~swap;" in text
    bad.write_text(text.replace("assign qmon_swap_n = ~swap;", "assign qmon_swap_n = swap;"))
    fails, _ = _wrapper_bench(tmp_path / "bad", bad)
    assert fails > 0
