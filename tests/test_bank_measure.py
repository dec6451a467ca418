"""Measurement functions of benches/bank.py on inputs with known answers."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bank  # noqa: E402
import measure  # noqa: E402

GHZ = 1e9


def law(n=32, f_top=7.55e9, f_bot=6.45e9):
    """Code frequencies on a 1/f^2 line (the bank adds one unit of capacitance a code)."""
    y = np.linspace(f_top ** -2, f_bot ** -2, n)
    return y ** -0.5


# ------------------------------------------------------------------ spare codes and the gap

def test_spare_counts_known():
    f = np.array([7.3, 7.2, 7.16, 7.14, 7.0, 6.86, 6.84, 6.7]) * GHZ
    assert bank.spare_counts(f) == (2, 3)
    assert bank.spare_counts(f[::-1]) == (2, 3)
    assert bank.spare_counts([7.0e9]) == (0, 0)


def test_spare_counts_band_edges_count_as_in_band():
    assert bank.spare_counts([6.85e9, 7.15e9]) == (0, 0)


def test_spare_counts_garbled():
    for bad in ([], [7e9, np.nan], [7e9, -1.0], [[7e9]]):
        with pytest.raises(measure.MeasureError):
            bank.spare_counts(bad)


def test_inband_gap_sorted_and_unsorted_agree():
    # gaps from the last code below 6.85 (6.84) to the first above 7.15 (7.16):
    # 6.84 -> 6.90 (60 MHz) -> 7.00 (100 MHz) -> 7.05 -> 7.16 (110 MHz)
    f = np.array([7.30, 7.16, 7.05, 7.00, 6.90, 6.84, 6.70]) * GHZ
    gap, c_lo, c_hi = bank.inband_gap(f)
    assert gap == pytest.approx(110e6)
    assert (c_lo, c_hi) == (2, 1)                        # codes of 7.05 and 7.16 GHz
    perm = [4, 0, 6, 2, 5, 1, 3]
    gap2, a, b = bank.inband_gap(f[perm])
    assert gap2 == pytest.approx(110e6)
    assert (f[perm][a], f[perm][b]) == (f[2], f[1])


def test_inband_gap_picks_the_largest_in_either_place():
    low_big = np.array([7.2, 7.1, 7.0, 6.9, 6.8]) * GHZ + np.array([0, 0, 0, 0, -0.1]) * GHZ
    assert bank.inband_gap(low_big)[0] == pytest.approx(200e6)     # 6.9 -> 6.7 at the bottom
    top_big = np.array([7.4, 7.1, 7.0, 6.9, 6.8]) * GHZ
    assert bank.inband_gap(top_big)[0] == pytest.approx(300e6)     # 7.1 -> 7.4 at the top


def test_inband_gap_ignores_gaps_outside_the_band():
    f = np.array([8.0, 7.2, 7.1, 7.0, 6.9, 6.8, 5.0]) * GHZ
    assert bank.inband_gap(f)[0] == pytest.approx(100e6)


def test_inband_gap_on_the_law():
    f = law()
    gap, a, b = bank.inband_gap(f)
    steps = -np.diff(f)
    lo = int(np.nonzero(f > bank.BAND_HI)[0][-1])
    hi = int(np.nonzero(f < bank.BAND_LO)[0][0])
    assert gap == pytest.approx(steps[lo:hi].max())
    assert b == a - 1                                    # neighbouring codes, higher code lower


def test_inband_gap_without_a_spare_code_fails():
    no_low = np.array([7.3, 7.2, 7.0, 6.9]) * GHZ         # nothing below 6.85
    no_high = np.array([7.1, 7.0, 6.9, 6.8]) * GHZ        # nothing above 7.15
    with pytest.raises(measure.MeasureError):
        bank.inband_gap(no_low)
    with pytest.raises(measure.MeasureError):
        bank.inband_gap(no_high)
    with pytest.raises(measure.MeasureError):
        bank.inband_gap([])


def test_inband_codes():
    f = np.array([7.3, 7.16, 7.14, 7.05, 7.0, 6.95, 6.86, 6.84]) * GHZ
    assert bank.inband_codes(f) == (2, 4, 6)
    f4 = np.array([7.3, 7.14, 7.05, 7.0, 6.86, 6.8]) * GHZ
    assert bank.inband_codes(f4) == (1, 2, 4)             # four in band: the lower middle
    assert bank.inband_codes(np.array([7.3, 7.0, 6.8]) * GHZ) == (1, 1, 1)
    with pytest.raises(measure.MeasureError):
        bank.inband_codes(np.array([7.3, 6.8]) * GHZ)


# ------------------------------------------------------------------ waveforms

def test_window_frequency_and_cycle_means():
    t = np.linspace(0, 2e-9, 4001)
    v = np.sin(2 * np.pi * 6.9e9 * t)
    assert bank.window_frequency(t, v, 1.3e-9, 2.0e-9) == pytest.approx(6.9e9, rel=1e-5)
    # the bench's window: 0.5 ns, two whole cycles at the least
    assert bank.window_frequency(t, v, 0.7e-9, 1.2e-9, min_cycles=bank.FREE_MIN_CYCLES) == \
        pytest.approx(6.9e9, rel=1e-5)
    x = 1e-6 + 5e-5 * np.sin(2 * np.pi * 13.8e9 * t + 0.3)       # ripple at twice the frequency
    tm, xm = bank.cycle_means(t, x, v, 0.5e-9)
    assert np.allclose(xm, 1e-6, atol=2e-9)
    with pytest.raises(measure.MeasureError):
        bank.cycle_means(t, x, v, 1.9e-9)                # too few whole cycles
    with pytest.raises(measure.MeasureError):
        bank.window_frequency(t, v, 1.9e-9, 2.0e-9)


def test_phase_series_known_lag_and_sign():
    f = 7.0e9
    t = np.linspace(0, 3e-9, 30001)
    lag = 40.0
    tc, ph = bank.phase_series(t, np.sin(2 * np.pi * f * t - np.radians(lag)), f, 0.2e-9)
    assert np.allclose(ph % 360, lag, atol=0.05)
    tc, ph = bank.phase_series(t, np.sin(2 * np.pi * f * t + np.radians(lag)), f, 0.2e-9)
    assert np.allclose(ph % 360, 360 - lag, atol=0.05)
    # 10 MHz below the clock: the oscillator falls behind by 3.6 degrees a nanosecond
    tc, ph = bank.phase_series(t, np.sin(2 * np.pi * (f - 10e6) * t), f, 0.2e-9)
    assert np.polyfit(tc, ph, 1)[0] == pytest.approx(3.6e9, rel=1e-3)
    # a clock advanced by 30 degrees: the same oscillator lags it by 30 degrees more
    tc, ph = bank.phase_series(t, np.sin(2 * np.pi * f * t - np.radians(lag)), f, 0.2e-9, clock_phase=30.0)
    assert np.allclose(ph % 360, lag + 30.0, atol=0.05)
    with pytest.raises(measure.MeasureError):
        bank.phase_series(t, np.sin(2 * np.pi * f * t), 0.0)


def test_fit_relaxation_known_exponential():
    t = np.linspace(1.3e-9, 4.5e-9, 24)
    ph = 198.0 + 20.0 * np.exp(-(t - t[0]) / 3.4e-9)
    fit = bank.fit_relaxation(t, ph)
    assert fit["p_inf"] == pytest.approx(198.0, abs=1e-3)
    assert fit["tau"] == pytest.approx(3.4e-9, rel=1e-3)
    assert fit["a"] == pytest.approx(20.0, rel=1e-3)
    assert fit["rms"] < 1e-3 and not fit["at_edge"]
    up = bank.fit_relaxation(t, 240.0 - 5.0 * np.exp(-(t - t[0]) / 0.5e-9))
    assert up["p_inf"] == pytest.approx(240.0, abs=1e-3) and up["a"] == pytest.approx(-5.0, rel=1e-3)


def test_fit_relaxation_garbage():
    with pytest.raises(measure.MeasureError):
        bank.fit_relaxation([1, 2, 3], [1, 2, 3])
    t = np.linspace(0, 1, 10)
    with pytest.raises(measure.MeasureError):
        bank.fit_relaxation(t, np.r_[np.ones(9), np.nan])
    with pytest.raises(measure.MeasureError):
        bank.fit_relaxation(t[::-1], np.ones(10))


def test_lock_range_from_adler_phases():
    for h, d in ((60e6, 25e6), (120e6, 25e6), (40e6, 30e6)):
        phi_p = math.degrees(math.asin(d / h)) + 200.0
        phi_m = math.degrees(math.asin(-d / h)) + 200.0
        assert bank.lock_range_from_phases(d, phi_p, phi_m) == pytest.approx(h, rel=1e-9)
    # a centre off by half the detuning moves the answer by about a percent (H = 3 delta)
    h, d, e = 75e6, 25e6, 12.5e6
    phi_p = math.degrees(math.asin((d - e) / h))
    phi_m = math.degrees(math.asin((-d - e) / h))
    assert bank.lock_range_from_phases(d, phi_p, phi_m) == pytest.approx(h, rel=0.02)


def test_lock_range_refuses_wrong_order_and_garbage():
    with pytest.raises(measure.MeasureError):
        bank.lock_range_from_phases(25e6, 190.0, 210.0)      # phase fell: swapped detunings
    with pytest.raises(measure.MeasureError):
        bank.lock_range_from_phases(25e6, 400.0, 200.0)      # more than 180 degrees
    with pytest.raises(measure.MeasureError):
        bank.lock_range_from_phases(-25e6, 210.0, 190.0)
    with pytest.raises(measure.MeasureError):
        bank.lock_range_from_phases(25e6, np.nan, 190.0)


# ------------------------------------------------------------------ deck text

TOP = """* a top level
.subckt top vdd vss a b
+ c d
x1 a b vdd vss keep_me
x2 c d
+ vdd vss drop_me
x3 a c vdd vss other w=1u
.ends top
"""


def test_logical_lines_and_ports():
    lines = bank.logical_lines(TOP)
    assert ".subckt top vdd vss a b c d" in [ln.strip() for ln in lines]
    assert bank.subckt_ports(TOP, "top") == ["vdd", "vss", "a", "b", "c", "d"]
    with pytest.raises(bank.BenchError):
        bank.subckt_ports(TOP, "nope")
    assert bank.instance_type("x3 a c vdd vss other w=1u") == "other"
    assert bank.instance_type("r1 a b 1k") is None


def test_prune_drop_and_keep():
    text, gone = bank.prune_subckt(TOP, "top", drop=("drop_me",))
    assert gone == ["x2"] and "drop_me" not in text.replace("(drop_me)", "") and "keep_me" in text
    text, gone = bank.prune_subckt(TOP, "top", keep=("keep_me",))
    assert gone == ["x2", "x3"] and "x1 a b vdd vss keep_me" in text
    with pytest.raises(bank.BenchError):
        bank.prune_subckt(TOP, "top", drop=("absent",))   # nothing to leave out
    with pytest.raises(bank.BenchError):
        bank.prune_subckt(TOP.replace(".ends top", ""), "top", drop=("drop_me",))


def test_top_instance_maps_ports():
    ports = ["vdd", "vss", "vdd_sw", "ref_p", "bias_en"] + [f"g{k}" for k in range(6)] + \
            bank.VAR_LINES + ["m0", "qmon_swap", "clk_ctl"]
    line = bank.top_instance(ports).split()
    nets = dict(zip(ports, line[1:-1]))
    assert nets["vdd"] == "vdd" and nets["vss"] == "0" and nets["vdd_sw"] == "vdd"
    assert nets["bias_en"] == "thi" and nets["g5"] == "thi" and nets["g4"] == "thi"   # inj_code 48
    assert all(nets[f"g{k}"] == "tlo" for k in range(4))
    assert nets["m0"] == "tlo" and nets["qmon_swap"] == "tlo"
    assert nets["b3"] == "b3" and nets["inj_en"] == "inj_en"
    assert nets["clk_ctl"] == "tlo"          # the pruned chain's output: the comparator precharges
    with pytest.raises(bank.BenchError):
        bank.top_instance(["vdd", "vss"])


def test_code_levels():
    lv = bank.code_levels(21, 34, 1)
    assert [lv[f"b{k}"] for k in range(5)] == [1, 0, 1, 0, 1]
    assert [lv[f"a{k}"] for k in range(6)] == [0, 1, 0, 0, 0, 1]
    assert lv["inj_en"] == 1
    for bad in ((32, 0, 0), (0, 64, 0), (0, 0, 2)):
        with pytest.raises(ValueError):
            bank.code_levels(*bad)


def test_clock_sines_make_the_specified_clock():
    f = 7.0e9
    t = np.linspace(-0.25 / f, 0.25 / f, 20001)        # from the low crest over the rising edge
    v = {}
    for side in ("p", "n"):
        v[side] = np.zeros_like(t)
        for _, args in bank.clock_sines(f, side):
            vo, va, fk = (float(x) for x in args.split()[:3])
            v[side] += vo + va * np.sin(2 * np.pi * fk * t)
    assert np.allclose(v["p"] + v["n"], 1.6, atol=1e-9)                # around 0.8 V each
    assert v["p"].max() - 0.8 == pytest.approx(0.254, abs=0.002)        # 250 mV peak
    d = (v["p"] - v["n"]) / 2 / 0.25                                    # the swing, -1..1 normalised
    t20, t80 = t[np.argmax(d >= -0.6 * 1.0)], t[np.argmax(d >= 0.6 * 1.0)]
    assert (t80 - t20) == pytest.approx(24.5e-12, abs=1.0e-12)          # 25 ps 20-80 % edges
    assert v["p"][-1] > 0.8 > v["n"][-1]                                # p high after the edge
    with pytest.raises(ValueError):
        bank.clock_sines(0.0, "p")
    held = bank.clock_sines(f, "p", scale=0.0)
    assert all(float(args.split()[1]) == 0.0 for _, args in held)       # held at 0.8 V
    adv = bank.clock_sines(f, "p", phase_deg=10.0)
    assert [float(args.split()[-1]) for _, args in adv] == [10.0, 30.0, 50.0]   # k times the phase


# ------------------------------------------------------------------ summaries

def write_summary(tmp_path, **over):
    s = dict(corner="tt", amp_code=34, gap_mhz=40.0, step_over_half_lock=0.5,
             codes=[dict(code=c, frequency_ghz=f / 1e9) for c, f in enumerate(law())],
             lock=[dict(code=10, half_range_mhz=80.0), dict(code=13, half_range_mhz=78.0)])
    s.update(over)
    p = tmp_path / "bank_summary.json"
    p.write_text(json.dumps(s))
    return p


def test_read_summary_and_plot(tmp_path):
    p = write_summary(tmp_path)
    s = bank.read_summary(p)
    assert s["corner"] == "tt" and s["f_ghz"].size == 32 and s["lock"][1] == (13, 78.0)
    out = bank.plot_tuning(p, tmp_path / "plots")
    assert out.name == "tuning_tt.png" and out.stat().st_size > 1000


def test_read_summary_garbled(tmp_path):
    bad = [dict(codes=[dict(code=c, frequency_ghz=7.0) for c in range(31)]),          # 31 codes
           dict(corner="nokit"),
           dict(lock=[]),
           dict(lock=[dict(code=10)]),
           dict(codes=[dict(code=c, frequency_ghz=float("nan")) for c in range(32)])]
    for over in bad:
        with pytest.raises(bank.BenchError):
            bank.read_summary(write_summary(tmp_path, **over))
    p = tmp_path / "bank_summary.json"
    p.write_text("{ not json")
    with pytest.raises(bank.BenchError):
        bank.read_summary(p)
    with pytest.raises(bank.BenchError):
        bank.read_summary(tmp_path / "missing.json")


def test_relaxation_locked_accepts_settling_and_refuses_slips():
    t = np.linspace(1.3e-9, 4.5e-9, 24)
    settling = 198.0 + 20.0 * np.exp(-(t - t[0]) / 3.4e-9)
    ok, left, phase = bank.relaxation_locked(bank.fit_relaxation(t, settling), t, settling)
    assert ok and left == pytest.approx(20.0 * math.exp(-3.2 / 3.4), rel=1e-3)
    assert phase == pytest.approx(198.0, abs=1e-3)
    slow = 198.0 + 60.0 * np.exp(-(t - t[0]) / 8e-9)     # 40 degrees still to go at the end
    assert not bank.relaxation_locked(bank.fit_relaxation(t, slow), t, slow)[0]
    slip = 240.0 + 3.6e10 * (t - t[0]) * 1e0               # 36 deg/ns, 115 degrees: slipping
    assert not bank.relaxation_locked(bank.fit_relaxation(t, slip), t, slip)[0]
    still = 235.6 - 0.05 * (t - t[0]) / 1e-9               # settled: drifts 0.16 deg in all
    ok, left, phase = bank.relaxation_locked(bank.fit_relaxation(t, still), t, still)
    assert ok and left == 0.0 and phase == pytest.approx(235.6 - 0.05 * 3.1, abs=0.02)
    wobble = 200.0 + 3.0 * np.sin(2 * np.pi * (t - t[0]) / 1e-9)   # not a relaxation
    assert not bank.relaxation_locked(bank.fit_relaxation(t, wobble), t, wobble)[0]


def test_lean_levels_prune_the_real_top(tmp_path):
    path, ports = bank.lean_levels(tmp_path)
    text = path.read_text()
    lines = bank.logical_lines(text)
    kept = [bank.instance_type(ln) for ln in lines if bank.instance_type(ln)]
    for gone in ("bbpfd", "qmon_dac", "ref_chain", "tspc_div2", "cml2cmos"):
        assert gone not in kept
    for block in ("qosc", "cap_bank", "clk_wire", "coil", "inj_pair", "inj_dac", "tail_dac",
                  "bias_cgm", "peak_det", "cml_buf", "cml_div2", "qmon_mixer", "qmon_avg", "osc_chain"):
        assert block in kept
    assert kept.count("cap_bank") == 2 and kept.count("clk_wire") == 4 and kept.count("peak_det") == 2
    # the amplitude comparator stays as the detector's load; the monitor's comparator goes
    cmps = [ln.split() for ln in lines if bank.instance_type(ln) == "sa_cmp"]
    assert len(cmps) == 1 and cmps[0][1:4] == ["clk_ctl", "pk", "vref_pk"]
    assert "pkprobe" not in text and "vpk" not in text.lower().replace("vref_pk", "")
    assert all(p in ports for p in bank.VAR_LINES)


def test_lean_deck_has_no_source_at_the_detector(tmp_path):
    deck = bank.lean_deck(tmp_path, 1.2, 0.88)
    assert ".param pk0=0.880000" in deck and ".ic v(xana.pk)={pk0} v(xana.pkq)={pk0}" in deck
    for ln in deck.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "vViI":
            assert not any("pk" in t.lower() for t in tok[1:3]), ln


def test_cycle_means_of_a_known_ramp():
    f = 7e9
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * f * t)
    x = 1e-3 + 2e6 * t + 5e-3 * np.sin(4 * np.pi * f * t)      # ramp plus ripple at 2 f
    tm, xm = bank.cycle_means(t, x, v, 0.5e-9)
    assert np.allclose(xm, 1e-3 + 2e6 * tm, atol=2e-6)
    assert np.allclose(np.diff(tm), 1 / f, rtol=1e-3)
    with pytest.raises(measure.MeasureError):
        bank.cycle_means(t, x, v, 2.9e-9)


def relax(p_inf, a, tau=2.5e-9, t0=2e-9, t1=5e-9, n=22):
    tm = np.linspace(t0, t1, n)
    return tm, p_inf + a * np.exp(-(tm - t0) / tau)


def test_settled_side_moving_away_decides_without_a_fit():
    tm, dm = relax(6e-3, -8e-3)              # crosses vref_pk and goes on up: high
    d = bank.settled_side(tm, dm, 3e-3)
    assert d["decided"] and d["high"] and d["rule"].startswith("moves away")
    d = bank.settled_side(tm, -dm, 3e-3)      # the mirror image: low
    assert d["decided"] and not d["high"]
    tm, dm = relax(-5e-3, -8e-3)             # toward vref_pk: without a margin, no fit, undecided
    assert not bank.settled_side(tm, dm, None)["decided"]


def test_settled_side_toward_vref_needs_the_fit_and_its_margin():
    tm, dm = relax(-5e-3, -8e-3)             # below, rising toward -5 mV: low by the fit
    d = bank.settled_side(tm, dm, 3e-3)
    assert d["decided"] and not d["high"] and d["settled_v"] == pytest.approx(-5e-3, abs=1e-5)
    tm, dm = relax(-2e-3, -8e-3)             # settles 2 mV below: inside a 3 mV margin
    d = bank.settled_side(tm, dm, 3e-3)
    assert not d["decided"]
    assert bank.settled_side(tm, dm, 1e-3)["decided"]
    tm, dm = relax(+2e-3, -8e-3)             # still below at the end but settling above: undecided
    d = bank.settled_side(tm, dm, 1e-3)
    assert not d["decided"]
    assert not bank.settled_side(tm, dm, 1e-3, 0.25)["decided"]


def test_settled_side_nearly_settled_inside_the_margin():
    # a long run: settles 0.9 mV below vref_pk, 1.1 mV below at the end (0.2 mV to go)
    tm, dm = relax(-0.9e-3, -5e-3, tau=2.5e-9, t0=4e-9, t1=12e-9, n=56)
    assert dm[-1] == pytest.approx(-1.1e-3, abs=0.05e-3)
    assert not bank.settled_side(tm, dm, 1e-3)["decided"]          # margin alone: no
    d = bank.settled_side(tm, dm, 1e-3, 0.25)
    assert d["decided"] and not d["high"] and "still to go" in d["rule"]
    # the same settled level but far from it at the end (1.1 mV to go of 2.0): undecided
    tm, dm = relax(-0.9e-3, -8e-3, tau=4e-9, t0=4e-9, t1=12e-9, n=56)
    assert not bank.settled_side(tm, dm, 1e-3, 0.25)["decided"]


def test_settled_side_garbage():
    with pytest.raises(measure.MeasureError):
        bank.settled_side([1, 2, 3], [0.1, 0.2, 0.3], 1e-3)
    tm, dm = relax(1e-3, 1e-3)
    dm[3] = np.nan
    with pytest.raises(measure.MeasureError):
        bank.settled_side(tm, dm, 1e-3)


def test_kit_cells_copies_the_cells(tmp_path):
    # the tie cells, the code lines' inverter and the top level's and2 (qen = inj_en AND qinj)
    path = bank.kit_cells(tmp_path)
    text = path.read_text()
    names = [ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    assert names == list(bank.STD_CELLS)
    assert "sg13g2_and2_1" in names
    assert text.count(".ends") == len(bank.STD_CELLS)
    with pytest.raises(bank.BenchError):
        bank.kit_cells(tmp_path, ("sg13g2_no_such_cell",))


def test_secant_guess_finds_a_saturating_trip():
    # offset (mV) of a detector that limits at high codes: steep near the trip at 16.3
    def offset(c):
        return 200 * math.tanh((c - 16.3) / 8.0)
    asked = []

    def at(c):
        asked.append(c)
        return offset(c)
    g = bank.secant_guess(at, 40, 36)
    assert abs(g - 16.3) <= 2 and asked[:2] == [40, 36] and len(asked) <= 5
    # a line (linear offset) is found in one step and stops there
    assert bank.secant_guess(lambda c: 5.0 * (c - 28.7), 40, 36) == 29
    # an offset that does not rise with the code: the first code is kept
    assert bank.secant_guess(lambda c: -float(c), 40, 36) == 40
