"""The package of benches/loop.py and the supply pins of analog/iresclk_top.spice: every IP
supply pin (vdd, vddd, vddl) behind its own bond wire from its own ideal source, ground on two
bonds; the benches' supply power counts every one of those sources; nothing on the die joins
the logic's pin vddl to vddd; and the sidebands diagnostic of benches/lock_sidebands.py on a
synthetic run folder."""
import json
import math

import numpy as np
import pytest

import bank
import lock
import lock_sidebands
import loop
import measure
import spice

PINS = ("vdd", "vddd", "vddl")


def _elements():
    return [ln.split() for ln in loop.supply_lines().splitlines() if ln and not ln.startswith("*")]


def test_each_supply_pin_has_its_own_source_and_bond_wire():
    el = {tok[0].lower(): tok[1:] for tok in _elements()}
    sources = [name for name in el if name.startswith("v")]
    assert sorted(sources) == sorted(loop.SUPPLY_SOURCES)
    reached = {}
    for src in sources:
        plus, minus, value = el[src][:3]
        assert minus == "0" and value == "{vdd}"
        # source -> R_BOND -> L_BOND -> pin
        r = [n for n, t in el.items() if n.startswith("r") and t[0] == plus]
        assert len(r) == 1 and float(el[r[0]][2]) == pytest.approx(loop.R_BOND)
        mid = el[r[0]][1]
        lw = [n for n, t in el.items() if n.startswith("l") and t[0] == mid]
        assert len(lw) == 1 and float(el[lw[0]][2]) == pytest.approx(loop.L_BOND)
        reached[src] = el[lw[0]][1]
    assert sorted(reached.values()) == sorted(PINS)
    assert reached["vsup_l"] == "vddl"
    # ground: two bonds in parallel, no source
    assert float(el["rbond_s"][2]) == pytest.approx(loop.R_BOND / 2)
    assert float(el["lbond_s"][2]) == pytest.approx(loop.L_BOND / 2)


def test_no_ideal_source_sits_on_an_ip_pin():
    ports = set(loop.top_ports())
    for tok in _elements():
        if tok[0].lower().startswith("v"):
            assert not ({tok[1], tok[2]} & ports), tok


def test_the_lock_bench_saves_and_counts_every_supply_source():
    for s in loop.SUPPLY_SOURCES:
        assert f"i({s})" in lock.SAVES
    assert "vsup_l" in loop.SUPPLY_SOURCES


def test_vddl_is_a_pin_of_its_own_with_its_decoupling():
    text = (spice.ROOT / "analog" / "iresclk_top.spice").read_text()
    assert "vddl" in loop.top_ports(text)
    body = [ln.split() for ln in bank.logical_lines(text)
            if ln.strip() and not ln.lstrip().startswith(("*", ".", "+"))]
    # no device on the die between vddl and vddd
    assert not [t for t in body if "vddl" in t[1:-1] and "vddd" in t[1:-1]]
    # the decoupling: kit thin-oxide NMOS with the gate on vddl (direct) or behind the rsil
    caps = [t for t in body if "sg13_lv_nmos" in t]
    assert {t[2] for t in caps} >= {"vddl"}
    for t in caps:
        assert t[1] == t[3] == t[4] == "vss"      # drain, source, bulk on vss
    assert not [t for t in body if t[0].lower() == "xrdl"]


def test_the_lean_deck_ties_vddl_to_its_supply():
    ports = loop.top_ports()
    line = bank.top_instance(ports).split()
    nets = dict(zip(ports, line[1:-1]))
    assert nets["vddl"] == nets["vddd"] == nets["vdd"] == "vdd"


# --- the sidebands diagnostic on a synthetic run folder ---------------------------------------

def test_even_window_ends_at_the_tail_and_holds_whole_109_periods():
    t0, n = lock_sidebands.even_window(100e-9, 27)
    assert n == 26 and t0 == pytest.approx(100e-9 - 26 * lock.T_CMP)
    assert ((100e-9 - t0) * lock_sidebands.F_HALF) == pytest.approx(13.0)
    with pytest.raises(measure.MeasureError):
        lock_sidebands.even_window(100e-9, 1)


def test_folder_figures_read_known_sidebands(tmp_path):
    f0, fh = lock.F_REF, lock_sidebands.F_HALF
    t_en, cycles, settle = 20e-9, 25, 2
    t1 = t_en + cycles * lock.T_CMP
    t = np.linspace(0, t1 + 0.1e-9, 300001)
    far = 0.9 + 0.3 * (np.cos(2 * np.pi * f0 * t)
                       + 10 ** (-70 / 20) * np.cos(2 * np.pi * (f0 - fh) * t)
                       + 10 ** (-52 / 20) * np.cos(2 * np.pi * (f0 + 2 * fh) * t))
    rail = 1.2 + 0.004 * np.cos(2 * np.pi * 2 * fh * t)
    run = tmp_path / "tt_preset_-1"
    (run / "loop_a").mkdir(parents=True)
    cols = {"time": t, "v(xana.ip_l4)": far, "v(vddl)": rail, "v(vss)": np.zeros_like(t)}
    with open(run / "loop_a" / "wave.txt", "w") as fh_:
        fh_.write(" ".join(cols) + "\n")
        np.savetxt(fh_, np.column_stack(list(cols.values())), fmt="%.12e")
    (run / "lock_summary.json").write_text(json.dumps(dict(
        corner="tt", preset=-1, good=True, verdict=None, t_enable_ns=t_en * 1e9,
        runs=[dict(tag="loop_a")],
        tail=dict(t0_ns=(t_en + settle * lock.T_CMP) * 1e9, t1_ns=t1 * 1e9,
                  cycles=cycles - settle, spur_dbc=-52.0))))
    f = lock_sidebands.folder_figures(run)
    assert f["window_cycles"] == 22
    assert f["sb109_lower_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert f["sb109_upper_dbc"] < -100
    assert f["sb219_upper_dbc"] == pytest.approx(-52.0, abs=0.05)
    assert f["vddl_219_mv"] == pytest.approx(4.0, rel=1e-2)
    assert f["vddl_min_v"] == pytest.approx(1.196, abs=1e-4)
    assert lock_sidebands.main([str(run)]) == 0
    assert lock_sidebands.main([str(tmp_path / "missing")]) == 1
