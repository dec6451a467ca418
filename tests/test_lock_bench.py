"""Known-answer tests of the lock bench's own pieces (no simulation): the band-search rule, the
aim of the starting error, the flag and settling counts, the spur and power over the locked
tail, and main() on synthetic runs that settle, never settle and never flag."""
import json
import math

import numpy as np
import pytest

import lock
import loop
import measure
import spice

F = loop.F_REF
T_CMP = loop.T_CMP
VDD = 1.2


def test_strip_subckts_removes_only_the_named_blocks():
    text = (".subckt a x y\nR1 x y 1\n.ends a\n.subckt b x y\nR2 x y 2\n.ends b\n"
            ".subckt c x\nR3 x 0 3\n.ends c\n")
    out = loop.strip_subckts(text, {"b"})
    assert ".subckt a" in out and ".subckt c" in out and "R2" not in out
    with pytest.raises(spice.SimulationError):
        loop.strip_subckts(".subckt b x\nR1 x 0 1\n", {"b"})


@pytest.mark.parametrize("lag_deg", [30.0, 135.0, 300.0])
def test_phase_at_reads_a_known_lag(lag_deg):
    t = np.arange(0, 3e-9, 1 / (F * 80))
    v = np.sin(2 * np.pi * F * t - math.radians(lag_deg))
    t_ref = np.arange(0, 3.2e-9, 1 / F)
    assert lock.phase_at(t, v, t_ref, 2.5e-9) == pytest.approx(lag_deg, abs=0.5)


def test_phase_at_needs_crossings():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        lock.phase_at(t, np.sin(2 * np.pi * 7e9 * t), np.arange(0, 1e-9, 1 / 7e9), 0.1e-9)


# --- band search: rtl/dlf_bank.sv's rule -------------------------------------------------------

def _bank(f0, step):
    """A bank whose 1/f^2 rises by step of code 0's a code."""
    return lambda c: f0 / math.sqrt(1 + step * c)


def _rule(freq):
    """The bracket's c (the highest early code) and the nearer of c and c + 1."""
    c = max(c for c in range(32) if freq(c) > F)
    return c, (c + 1 if F - freq(c + 1) < freq(c) - F else c)


@pytest.mark.parametrize("f0,step", [(7.6e9, 0.01), (7.3e9, 0.012), (7.9e9, 0.009)])
def test_band_search_code_is_the_nearer_of_the_bracket(f0, step):
    freq = _bank(f0, step)
    code, bracket, seen = lock.band_search_code(freq)
    assert (bracket, code) == _rule(freq)
    assert freq(bracket) > F >= freq(bracket + 1)
    assert code in (bracket, bracket + 1) and bracket + 1 in seen


def test_band_search_code_is_the_nearer_code():
    # code 12 at 7.030 GHz, code 13 at 6.995 GHz: 13 is nearer, and band search ends there
    table = {c: 7.45e9 - 35e6 * c for c in range(32)}
    code, bracket, _ = lock.band_search_code(table.__getitem__)
    assert (bracket, code) == (12, 13)
    # code 12 at 7.010 GHz, code 13 at 6.975 GHz: 12 is nearer
    table = {c: 7.43e9 - 35e6 * c for c in range(32)}
    code, bracket, _ = lock.band_search_code(table.__getitem__)
    assert (bracket, code) == (12, 12)


def test_band_search_tie_votes_late_and_an_equal_distance_keeps_c():
    table = {c: 7.42e9 - 35e6 * c for c in range(32)}   # code 12 exactly at 7.0 GHz
    assert table[12] == pytest.approx(F)
    table[12] = F
    code, bracket, _ = lock.band_search_code(table.__getitem__)
    assert (bracket, code) == (11, 12)
    table = {c: 7.0175e9 - 35e6 * (c - 12) for c in range(32)}   # 12 and 13 17.5 MHz off
    code, bracket, _ = lock.band_search_code(table.__getitem__)
    assert (bracket, code) == (12, 12)


def test_band_search_walks_when_the_line_is_off():
    def freq(c):
        x = c if c < 16 else 16 + 0.3 * (c - 16)
        return 7.6e9 / math.sqrt(1 + 0.012 * x)
    code, bracket, _ = lock.band_search_code(freq)
    assert (bracket, code) == _rule(freq)


@pytest.mark.parametrize("f0", [6.95e9, 9.5e9])
def test_band_search_fails_outside_the_bank(f0):
    with pytest.raises(lock.BenchError):
        lock.band_search_code(_bank(f0, 0.01))


def test_band_search_refuses_a_bank_that_does_not_tune_or_a_bad_frequency():
    with pytest.raises(lock.BenchError):
        lock.band_search_code(lambda c: 7.0e9)
    with pytest.raises(lock.BenchError):
        lock.band_search_code(lambda c: float("nan"))


# --- the clock's aim ----------------------------------------------------------------------------

@pytest.mark.parametrize("lag0,phi_lock,clock_phase", [(10.0, 40.0, 0.0), (250.0, 300.0, 77.0),
                                                       (100.0, 0.0, 300.0)])
def test_predicted_error_of_a_clock_running_from_time_0(lag0, phi_lock, clock_phase):
    f_osc = 7.02e9
    t = np.arange(0, 6e-9, 1 / (f_osc * 60))
    v = np.sin(2 * np.pi * f_osc * t - math.radians(lag0))
    t_en = 5.3e-9 + 64 / f_osc
    p = lock.predicted_error(t, v, t_en, clock_phase, phi_lock)
    # the oscillator's last rising crossing before enable, against the clock's rising
    # crossings at (n - clock_phase / 360) / F
    k = math.floor((t_en * f_osc - lag0 / 360))
    t_x = (k + lag0 / 360) / f_osc
    assert p["t_x"] == pytest.approx(t_x, abs=0.05e-12)
    t_c = (math.floor(t_x * F + clock_phase / 360) - clock_phase / 360) / F
    lag = (t_x - t_c) * F * 360
    assert p["lag_deg"] == pytest.approx(lag, abs=0.3)
    assert p["error_deg"] == pytest.approx(((lag - phi_lock + 180) % 360) - 180, abs=0.3)
    # the phase reaimed_phase gives puts that crossing TARGET_ERROR from the locked phase
    new = lock.reaimed_phase(p["t_x"], phi_lock)
    q = lock.predicted_error(t, v, t_en, new, phi_lock)
    assert q["error_deg"] == pytest.approx(lock.TARGET_ERROR, abs=0.3) and lock.in_aim(q["error_deg"])


def test_predicted_error_needs_a_running_oscillator():
    t = np.linspace(0, 1e-9, 1000)
    with pytest.raises(measure.MeasureError):
        lock.predicted_error(t, np.zeros_like(t), 2e-9, 0.0, 0.0)


def test_in_aim_takes_either_sign_between_its_bounds():
    lo, hi = lock.AIM
    assert lo >= 90.0 + 20.0 and hi < 180.0
    for e in (lo, hi, -lo, -hi, 0.5 * (lo + hi)):
        assert lock.in_aim(e)
    for e in (lo - 0.1, hi + 0.1, -(lo - 0.1), 0.0, 180.0, 95.0):
        assert not lock.in_aim(e)


def test_regular_edge_skips_an_irregular_first_edge():
    f_osc = 7.04e9
    t = np.arange(0, 25e-9, 1 / (f_osc * 40))
    v = np.sin(2 * np.pi * f_osc * t)
    per = 1 / f_osc
    edges = [3.1e-9, 3.1e-9 + 64 * per + 2.6e-9]           # the second 2.6 ns off the period
    edges.append(edges[-1] + 64 * per)                      # then regular
    clk = np.zeros_like(t)
    for e in edges:
        clk[(t >= e) & (t < e + 32 * per)] = VDD
    assert lock.regular_edge(t, clk, v, VDD) == pytest.approx(edges[2], abs=0.1e-12 + 1 / (f_osc * 40))
    cut = t < edges[2] - 1e-9
    assert lock.regular_edge(t[cut], clk[cut], v[cut], VDD) is None


def _clock(t, edges, per):
    clk = np.zeros_like(t)
    for e in edges:
        clk[(t >= e) & (t < e + 32 * per)] = VDD
    return clk


def test_start_edge_takes_the_first_edge_on_a_running_oscillator():
    f_osc = 7.04e9
    per = 1 / f_osc
    t = np.arange(0, 25e-9, per / 40)
    v = np.sin(2 * np.pi * f_osc * t)
    edges = [3.1e-9, 3.1e-9 + 64 * per + 2.6e-9]           # 21 and 104 periods in
    edges.append(edges[-1] + 64 * per)
    clk = _clock(t, edges, per)
    assert lock.start_edge(t, clk, v, VDD) == pytest.approx(edges[1], abs=0.1e-12 + per / 40)
    # with fewer periods asked, the first edge counts; with more, the third
    assert lock.start_edge(t, clk, v, VDD, min_periods=16) == pytest.approx(edges[0], abs=per / 40)
    assert lock.start_edge(t, clk, v, VDD, min_periods=120) == pytest.approx(edges[2], abs=per / 40)
    cut = t < edges[1] - 1e-9
    assert lock.start_edge(t[cut], clk[cut], v[cut], VDD) is None


def test_enable_on_count_checks_the_edge_after_the_release():
    f_osc = 7.04e9
    per = 1 / f_osc
    t = np.arange(0, 25e-9, per / 40)
    e1 = 8.0e-9
    aim = e1 + 64 * per
    for off, ok in ((0.0, True), (0.5 * 0.01 * 64 * per, True), (2.6e-9, False), (-0.2e-9, False)):
        clk = _clock(t, [e1, aim + off], per)
        if ok:
            assert lock.enable_on_count(t, clk, VDD, e1 + 1e-9, aim, per) == pytest.approx(
                aim + off, abs=per / 40)
        else:
            with pytest.raises(lock.EnableOffCount):
                lock.enable_on_count(t, clk, VDD, e1 + 1e-9, aim, per)
    # no edge after the release by then: off the count; a look before the aim: can't tell
    clk = _clock(t, [e1], per)
    with pytest.raises(lock.EnableOffCount):
        lock.enable_on_count(t, clk, VDD, e1 + 1e-9, aim, per)
    cut = t < aim - 1e-9
    with pytest.raises(measure.MeasureError):
        lock.enable_on_count(t[cut], clk[cut], VDD, e1 + 1e-9, aim, per)


def test_on_count_makes_the_run_again_on_a_regular_edge_once():
    calls = []

    def off_first(release):
        calls.append(release)
        if release == "first":
            raise lock.EnableOffCount("off")
        return "run"

    assert lock.on_count(off_first, "first", "loop_a") == ("run", "regular")
    assert calls == ["first", "regular"]
    # on count at once: one run, the rule kept
    calls.clear()
    assert lock.on_count(lambda r: calls.append(r) or "run", "first", "loop_a") == ("run", "first")
    assert calls == ["first"]
    # off the count under either rule: an error, not a third run
    calls.clear()

    def always_off(release):
        calls.append(release)
        raise lock.EnableOffCount("off")

    with pytest.raises(lock.BenchError):
        lock.on_count(always_off, "first", "loop_a")
    assert calls == ["first", "regular"]
    calls.clear()
    with pytest.raises(lock.BenchError):
        lock.on_count(always_off, "regular", "loop_b")
    assert calls == ["regular"]


def test_retarget_corrects_the_locked_phase_and_moves_the_clock_by_the_miss():
    # predicted 140, it started at 76.5 against its own settled phase
    ph, phi = lock.retarget(10.0, 300.0, 140.0, 76.5)
    assert phi == pytest.approx((300.0 + 140.0 - 76.5) % 360)
    assert ph == pytest.approx((10.0 + lock.TARGET_ERROR - 76.5) % 360)
    ph, phi = lock.retarget(350.0, 20.0, -150.0, -80.0)       # a negative start keeps its sign
    assert ph == pytest.approx((350.0 - lock.TARGET_ERROR + 80.0) % 360)
    assert phi == pytest.approx((20.0 - 150.0 + 80.0) % 360)


def test_aimed_run_makes_the_run_again_with_the_reaimed_phase():
    calls = []

    def run(name, phase, phi, rel):
        calls.append((name, phase, rel))
        if len(calls) == 1:
            raise lock.Reaim("none inside", 123.0, dict(predictions=[]))
        return {"w": 1}, dict(predicted_error_deg=140.0)

    w, rec, rel, tries = lock.aimed_run(run, "loop_a", 0.0, 20.0, "first")
    assert [c[:2] for c in calls] == [("loop_a", 0.0), ("loop_a_reaim1", 123.0)]
    assert rec["tag"] == "loop_a_reaim1" and len(tries) == 1 and rel == "first"

    def never(name, phase, phi, rel):
        raise lock.Reaim("none inside", phase + 1.0, {})

    with pytest.raises(lock.BenchError):
        lock.aimed_run(never, "loop_a", 0.0, 20.0, "first")


def test_aimed_run_takes_the_regular_edge_when_the_first_is_off_the_count():
    calls = []

    def run(name, phase, phi, rel):
        calls.append(rel)
        if rel == "first":
            raise lock.EnableOffCount("off")
        return {}, {}

    _, rec, rel, _ = lock.aimed_run(run, "loop_a", 0.0, 20.0, "first")
    assert calls == ["first", "regular"] and rel == "regular"


def test_gated_pull_separates_the_mean_shift_from_the_pull():
    f = 7.010e9
    # m = +0.2 MHz whatever the phase, a pull of 0.5 MHz at phi = 37 deg
    ph = math.radians(37.0)
    sh = [0.2e6 + 0.5e6 * math.sin(ph + math.radians(d)) for d in (0.0, 90.0, 180.0)]
    g = lock.gated_pull(f, f + sh[0], f + sh[1], f + sh[2])
    assert g["mean_mhz"] == pytest.approx(0.2) and g["pull_mhz"] == pytest.approx(0.5)
    assert g["peak_mhz"] == pytest.approx(0.7) and g["from_clock_mhz"] == pytest.approx(10.0)
    assert not g["can_move_decision"]
    assert lock.gated_pull(7.0004e9, 7.0004e9, 7.0004e9 + 0.5e6, 7.0004e9)["can_move_decision"]
    assert "too little" in lock.pull_text(g)


def test_clock_lines_run_from_time_0_at_their_phase():
    text = lock.clock_lines(90.0)
    assert text.count("sin(") == 6 and "rsrc" not in text
    for ln in text.splitlines():
        f = ln.split("sin(")[1].rstrip(")").split()
        assert float(f[3]) == 0.0                      # no delay: running from time 0
        k = round(float(f[2]) / F)
        assert float(f[5]) == pytest.approx(k * 90.0)  # each harmonic at k times the phase


def test_flag_record_rise_fall_and_hold():
    t = np.linspace(0, 30 * T_CMP, 30001)
    t_en = 1 * T_CMP
    flag = np.where(t > t_en + 19.5 * T_CMP, VDD, 0.0)
    fl = lock.flag_record(t, flag, t_en, T_CMP, VDD / 2)
    assert fl["up"] and not fl["fell"] and fl["cycles_to_flag"] == 20
    assert fl["held"] == pytest.approx(30 - 20.5, abs=0.01)
    glitch = np.where((t > t_en + 19.5 * T_CMP) & ~((t > t_en + 24 * T_CMP) & (t < t_en + 25 * T_CMP)),
                      VDD, 0.0)
    fl = lock.flag_record(t, glitch, t_en, T_CMP, VDD / 2)
    assert fl["up"] and fl["fell"] and fl["cycles_to_flag"] == 20 and fl["held"] == 0.0
    fl = lock.flag_record(t, np.zeros_like(t), t_en, T_CMP, VDD / 2)
    assert not fl["up"] and fl["cycles_to_flag"] is None
    with pytest.raises(measure.MeasureError):
        lock.flag_record(t, np.full_like(t, VDD), t_en, T_CMP, VDD / 2)
    with pytest.raises(measure.MeasureError):
        lock.flag_record(t, flag[:-1], t_en, T_CMP, VDD / 2)


# --- the preset ---------------------------------------------------------------------------------

FREQS = {12: 7.020e9, 13: 6.990e9}          # band search ends at 12; a step of 30 MHz


@pytest.mark.parametrize("preset,f", [(-1, 7.050e9), (-1, 7.040e9), (1, 6.990e9), (1, 6.978e9)])
def test_check_preset_takes_one_step_on_the_named_side(preset, f):
    rec = lock.check_preset(f, preset, 12, FREQS)
    assert abs(rec["off_steps"]) < 0.5 and rec["step_mhz"] == pytest.approx(30.0)


@pytest.mark.parametrize("preset,f", [(-1, 7.020e9), (-1, 7.070e9), (1, 7.020e9), (1, 6.955e9),
                                      (1, 7.001e9)])
def test_check_preset_refuses_another_code(preset, f):
    with pytest.raises(lock.BenchError):
        lock.check_preset(f, preset, 12, FREQS)


def test_check_preset_from_the_bracket_s_lower_code():
    # band search ends at 13 (6.995 GHz, the nearer of the bracket 12, 13): its step is the
    # bracket's, 30 MHz; preset +1 one step below 13, preset -1 one step above it (code 12)
    freqs = {12: 7.025e9, 13: 6.995e9}
    rec = lock.check_preset(6.966e9, 1, 13, freqs, bracket=12)
    assert abs(rec["off_steps"]) < 0.1 and rec["step_mhz"] == pytest.approx(30.0)
    rec = lock.check_preset(7.025e9, -1, 13, freqs, bracket=12)
    assert abs(rec["off_steps"]) < 0.01
    with pytest.raises(lock.BenchError):          # the bracket's step needs both its codes
        lock.check_preset(6.966e9, 1, 13, {13: 6.995e9}, bracket=12)


def test_check_preset_refuses_a_wrong_side_of_the_clock_and_missing_codes():
    with pytest.raises(lock.BenchError):         # one step below, but still above the clock
        lock.check_preset(7.003e9, 1, 12, {12: 7.018e9, 13: 7.004e9})
    with pytest.raises(lock.BenchError):
        lock.check_preset(7.05e9, -1, 12, {12: 7.02e9})
    with pytest.raises(lock.BenchError):
        lock.check_preset(7.05e9, 2, 12, FREQS)


def test_check_preset_takes_the_step_offset_into_account():
    # the closed loop's step reads 15 MHz low: a preset -1 code at 7.035 GHz there is one step
    # above code 12 (7.050 GHz at the lean deck's step)
    rec = lock.check_preset(7.035e9, -1, 12, FREQS, step_offset=-15e6)
    assert rec["off_steps"] == pytest.approx(0.0) and rec["step_offset_mhz"] == pytest.approx(-15.0)
    with pytest.raises(lock.BenchError):          # the same frequency without the offset
        lock.check_preset(7.035e9 - 16e6, -1, 12, FREQS)
    # preset +1: 6.975 GHz at the closed loop's step is 6.990 GHz at the lean deck's, one step
    # below code 12 and below the clock
    assert lock.check_preset(6.975e9, 1, 12, FREQS, step_offset=-15e6)["off_steps"] == pytest.approx(0.0)
    # the side of the clock is judged at the lean deck's step: 6.995 GHz there is below it
    assert lock.check_preset(6.995e9 - 10e6, 1, 12, {12: 7.025e9, 13: 6.995e9},
                             step_offset=-10e6)["off_steps"] == pytest.approx(0.0)
    with pytest.raises(lock.BenchError):          # 7.004 GHz at the lean deck's step: above it
        lock.check_preset(7.004e9 - 10e6, 1, 12, {12: 7.018e9, 13: 7.004e9}, step_offset=-10e6)
    for bad in (float("nan"), 16e6, -40e6):       # not a number, or half a step or more
        with pytest.raises(lock.BenchError):
            lock.check_preset(7.050e9, -1, 12, FREQS, step_offset=bad)


# --- spur and power -----------------------------------------------------------------------------

def _am(t, m_lo, m_hi, f_c=F, f_m=1 / T_CMP):
    """A carrier of 0.3 V with sidebands of m_lo / m_hi of it at f_c -+ f_m, plus offset."""
    w = 2 * np.pi
    return (0.9 + 0.3 * np.cos(w * f_c * t) + 0.3 * m_lo * np.cos(w * (f_c - f_m) * t + 0.4)
            + 0.3 * m_hi * np.cos(w * (f_c + f_m) * t + 1.1))


def _nonuniform(t_end, per_cycle=50, seed=1):
    rng = np.random.default_rng(seed)
    h = 1 / F / per_cycle
    steps = h * rng.uniform(0.4, 1.0, int(t_end / h * 1.6))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


@pytest.mark.parametrize("lo_db,hi_db", [(-50.0, -42.0), (-42.0, -50.0)])
def test_spur_reads_the_larger_sideband(lo_db, hi_db):
    t = _nonuniform(21 * T_CMP)
    v = _am(t, 10 ** (lo_db / 20), 10 ** (hi_db / 20))
    s = lock.spur_dbc(t, v, 2 * T_CMP, 20 * T_CMP)
    assert s["spur_dbc"] == pytest.approx(-42.0, abs=0.05)
    assert s["lower_dbc"] == pytest.approx(lo_db, abs=0.05)
    assert s["upper_dbc"] == pytest.approx(hi_db, abs=0.05)
    assert s["carrier_v"] == pytest.approx(0.3, rel=1e-3)
    assert s["cycles"] == 18


def test_spur_of_a_clean_carrier_is_far_down():
    t = _nonuniform(18 * T_CMP)
    s = lock.spur_dbc(t, _am(t, 0.0, 0.0), 1 * T_CMP, 17 * T_CMP)
    assert s["spur_dbc"] < -80


def test_spur_window_must_be_whole_and_long_and_inside():
    t = _nonuniform(21 * T_CMP)
    v = _am(t, 0.01, 0.01)
    with pytest.raises(measure.MeasureError):
        lock.spur_dbc(t, v, 0.0, 16.5 * T_CMP)        # not whole
    with pytest.raises(measure.MeasureError):
        lock.spur_dbc(t, v, 0.0, 15 * T_CMP)          # under 16 cycles
    with pytest.raises(measure.MeasureError):
        lock.spur_dbc(t, v, 5 * T_CMP, 25 * T_CMP)    # past the end


def test_supply_power_known_currents():
    t = np.linspace(0, 12 * T_CMP, 5000)
    w = {"time": t, "i(vsup_a)": np.full_like(t, -15e-3),
         "i(vsup_d)": -5e-3 + 2e-3 * np.sin(2 * np.pi * 7e9 * t),
         "i(vsup_l)": -2.5e-3 + 20e-3 * np.sin(2 * np.pi * 218.75e6 * t)}
    # every supply pin's source counts, the logic's own pin vddl too: (15 + 5 + 2.5) mA x 1.2 V
    assert lock.supply_power(w, VDD, 1 * T_CMP, 11 * T_CMP) == pytest.approx(27e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        lock.supply_power(w, VDD, 1 * T_CMP, 5 * T_CMP)        # under 8 cycles
    with pytest.raises(measure.MeasureError):
        lock.supply_power({"time": t, "i(vsup_a)": w["i(vsup_a)"]}, VDD, 0.0, 10 * T_CMP)
    with pytest.raises(measure.MeasureError):                  # vddl's source not saved
        lock.supply_power({k: v for k, v in w.items() if k != "i(vsup_l)"}, VDD, 0.0, 10 * T_CMP)


# --- analyse and main on synthetic runs ---------------------------------------------------------

T_EN = 5e-9
FB_AFTER_REF = 2.78e-9
LOAD_DT, LOAD_ROWS = loop.read_logic_current()


def _run(n_cycles, phase_deg, flag_at_cycles=None, spur_db=-50.0, flag_falls_at=None,
         offset_hz=0.0):
    """A synthetic closed-loop run: the clock at F, the I tank lagging it by phase_deg(t) (and
    offset_hz above it), injection enabled at T_EN, the flag rising flag_at_cycles after it
    (None: never) and falling at flag_falls_at (None: never); the supplies deliver 24 mW, of
    which the logic's load model (started at T_EN) takes 1.2 V times its current."""
    t_end = T_EN + (n_cycles + 0.02) * T_CMP
    t = np.arange(0, t_end, 1 / (F * 40))
    ph = np.radians(phase_deg(t)) - 2 * np.pi * offset_hz * t
    wt = 2 * np.pi * F * t
    m = 2 * 10 ** (spur_db / 20)
    amp = 0.3 * (1 + m * np.cos(2 * np.pi * t / T_CMP))
    flag = np.zeros_like(t)
    if flag_at_cycles is not None:
        flag = np.where(t > T_EN + flag_at_cycles * T_CMP, VDD, 0.0)
        if flag_falls_at is not None:
            flag[t > T_EN + flag_falls_at * T_CMP] = 0.0
    w = {"time": t, "v(ref_p)": 0.8 + 0.25 * np.sin(wt), "v(ref_n)": 0.8 - 0.25 * np.sin(wt),
         "v(i_p)": 1.0 + 0.4 * np.sin(wt - ph), "v(i_n)": 1.0 - 0.4 * np.sin(wt - ph),
         "v(inj_en)": np.clip((t - T_EN) / 20e-12 + 0.5, 0, 1) * VDD, "v(lock)": flag,
         "i(vsup_a)": np.full_like(t, -16e-3), "i(vsup_d)": np.full_like(t, -1.5e-3),
         "i(vsup_l)": np.full_like(t, -2.5e-3),
         "v(vddl)": np.full_like(t, VDD),
         f"i({loop.LOAD_METER})": loop.logic_load_current(t, T_EN, VDD, LOAD_DT, LOAD_ROWS),
         "v(vss)": np.zeros_like(t), "v(clk_ctl)": np.where((t % (2 * T_CMP)) < T_CMP, VDD, 0.0),
         "v(osc_ph0)": np.full_like(t, VDD), "v(osc_ph1)": np.zeros_like(t),
         # the chains' divided edges: ref rises 0.1 ns into each comparison period, fb
         # FB_AFTER_REF later; the monitor idle (qmon_en and its gated clock low)
         "v(xana.ref)": np.where(((t - 0.1e-9) % T_CMP) < T_CMP / 2, VDD, 0.0),
         "v(xana.fb)": np.where(((t - 0.1e-9 - FB_AFTER_REF) % T_CMP) < T_CMP / 2, VDD, 0.0),
         "v(qmon_en)": np.zeros_like(t), "v(xana.qmon_clk)": np.zeros_like(t)}
    for i in range(5):
        w[f"v(b{i})"] = np.full_like(t, VDD if (11 >> i) & 1 else 0.0)
    for k, (name, sh) in enumerate((("ip", 0), ("qp", 90), ("in", 180), ("qn", 270))):
        w[f"v(xana.{name}_l4)"] = 0.9 + amp * np.sin(wt - ph - math.radians(sh))
    return w


LOAD = dict(t0=T_EN, vdd=VDD, dt=LOAD_DT, rows=LOAD_ROWS)
LOAD_MW = 1.2 * np.mean(LOAD_ROWS) * 1e3


def _settles_at_3(t):
    return np.where(t < T_EN + 3 * T_CMP, 150.0, 0.0)


def _never_settles(t):
    return 360 * 3e6 * t         # 3 MHz off: 4.9 degrees a cycle


def test_analyse_a_run_that_settles_at_cycle_3_and_flags_at_20():
    a = lock.analyse(_run(29, _settles_at_3, flag_at_cycles=19.5), VDD)
    assert a["good"] and not a["false_lock"] and a["flag_ok"] and lock.verdict(a) is None
    assert a["osc_ph"]["holds"] and set(a["osc_ph"]["codes"]) == {0b01}
    assert a["cycles"] == 29
    assert a["cycles_to_lock"] == 3 and a["settled_ok"]
    assert a["cycles_to_flag"] == 20
    assert a["start_error"] == pytest.approx(150.0, abs=0.5)
    assert a["bank_code_end"] == 11
    tail = a["tail"]
    assert tail["cycles"] == 26
    assert tail["spur_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert tail["supplies_mw"] == pytest.approx(24.0, rel=1e-4)
    assert tail["logic_load_mw"] == pytest.approx(LOAD_MW, rel=0.02)
    assert tail["total_mw"] == pytest.approx(24.0 - LOAD_MW, rel=1e-3)
    assert tail["quadrature_error_deg"] == pytest.approx(0.0, abs=0.2)
    assert tail["fb_after_ref_ps"] == pytest.approx(FB_AFTER_REF * 1e12, abs=5.0)
    assert tail["fb_after_ref_edges"] == 26
    assert a["monitor"]["qmon_en"] == dict(rises=0, falls=0, high_at_end=False)


def test_analyse_records_why_the_offset_was_not_measured():
    w = _run(29, _settles_at_3, flag_at_cycles=19.5)
    w["v(xana.fb)"] = np.zeros_like(w["time"])          # a chain that stopped
    a = lock.analyse(w, VDD)
    assert a["good"] and a["tail"]["fb_after_ref_ps"] is None
    assert "one a period" in a["tail"]["fb_after_ref_error"]


def test_analyse_a_flag_held_under_8_cycles_has_no_figures():
    a = lock.analyse(_run(26, _settles_at_3, flag_at_cycles=19.5), VDD)
    assert a["settled_ok"] and a["flag"]["up"] and not a["flag_ok"] and not a["good"]
    assert a["cycles_to_lock"] is None and a["cycles_to_flag"] is None and a["tail"] is None
    assert "under 8" in lock.verdict(a)


@pytest.mark.parametrize("flag_at,falls_at,why", [(2.5, None, "before the phase had settled"),
                                                  (12.5, 18.0, "fell again")])
def test_analyse_a_false_lock_has_no_figures(flag_at, falls_at, why):
    a = lock.analyse(_run(30, _settles_at_3, flag_at_cycles=flag_at, flag_falls_at=falls_at), VDD)
    assert a["false_lock"] and not a["good"]
    assert a["cycles_to_lock"] is None and a["cycles_to_flag"] is None and a["tail"] is None
    assert why in lock.verdict(a)


def _slips_at_24(t):
    # settled from cycle 3, then a whole cycle slipped over cycles 24 to 26 (ahead), held after
    x = (t - (T_EN + 24 * T_CMP)) / (2 * T_CMP)
    return np.where(t < T_EN + 3 * T_CMP, 150.0, 360.0 * np.clip(x, 0.0, 1.0))


def test_analyse_a_slip_after_the_flag_is_a_false_lock():
    # the flag at 20, a cycle slipped at 24 to 26: the phase has settled only after the slip,
    # so the flag came before it
    a = lock.analyse(_run(50, _slips_at_24, flag_at_cycles=19.5), VDD)
    assert a["settled_ok"] and a["settle_cycle"] >= 26
    assert a["false_lock"] and not a["good"] and a["cycles_to_lock"] is None
    assert "before the phase had settled" in lock.verdict(a)


def test_analyse_a_flag_on_a_slow_drift_has_no_figures():
    # the flag at 22 on a phase that drifts 0.7 degree a ns and never settles
    a = lock.analyse(_run(50, lambda t: 0.7e9 * t, flag_at_cycles=21.5), VDD)
    assert not a["settled_ok"] and a["flag"]["up"] and not a["good"]
    assert a["cycles_to_lock"] is None and a["cycles_to_flag"] is None and a["tail"] is None
    assert "rose in cycle 22 on a phase that had not settled" in lock.verdict(a)


def test_analyse_a_run_that_never_settles_and_never_flags():
    a = lock.analyse(_run(40, _never_settles), VDD)
    assert not a["settled_ok"] and not a["flag"]["up"] and not a["good"]
    assert a["cycles_to_lock"] is None and a["cycles_to_flag"] is None and a["tail"] is None


@pytest.mark.parametrize("k", [1, 2, -1])
def test_analyse_a_beat_k_times_the_comparison_rate_off_is_not_settled(k):
    # a scratch oscillator k x 218.75 MHz off: the same mean phase every cycle
    w = _run(30, lambda t: np.zeros_like(t), flag_at_cycles=19.5, offset_hz=k / T_CMP)
    a = lock.analyse(w, VDD)
    assert not a["settled_ok"] and not a["good"] and a["tail"] is None
    assert len(a["incoherent_cycles"]) == a["cycles"]


def test_analyse_a_code_that_walks_after_the_flag_has_no_figures():
    w = _run(29, _settles_at_3, flag_at_cycles=19.5)
    t = w["time"]
    k = np.floor((t - 0.3e-9) / (2 * T_CMP))
    walk = np.array([0b00, 0b01, 0b11, 0b10])[np.mod(k, 4).astype(int)]
    w["v(osc_ph0)"] = np.where(walk & 1, VDD, 0.0)
    w["v(osc_ph1)"] = np.where(walk & 2, VDD, 0.0)
    a = lock.analyse(w, VDD)
    assert a["settled_ok"] and a["flag_ok"] and not a["good"] and a["tail"] is None
    assert "code moved" in lock.verdict(a)


def test_analyse_refuses_a_flag_high_at_enable():
    w = _run(29, _settles_at_3, flag_at_cycles=19.5)
    w["v(lock)"] = np.full_like(w["time"], VDD)
    with pytest.raises(measure.MeasureError):
        lock.analyse(w, VDD)


def test_run_state_and_stop_rule():
    st = lock.run_state(_run(29, _settles_at_3, flag_at_cycles=19.5), VDD)
    assert st["cycles"] == 29 and st["settled"] and st["flag_held"] and lock.should_stop(st)
    st = lock.run_state(_run(27, _settles_at_3, flag_at_cycles=19.5), VDD)   # held 7.5 cycles
    assert st["settled"] and st["flag_up"] and not st["flag_held"] and not lock.should_stop(st)
    st = lock.run_state(_run(22, _settles_at_3, flag_at_cycles=2.5), VDD)    # 19 cycles held
    assert not st["settled"] and not lock.should_stop(st)
    st = lock.run_state(_run(24, _settles_at_3), VDD)                        # flag low
    assert st["settled"] and not st["flag_up"] and not lock.should_stop(st)
    st = lock.run_state(_run(19, _settles_at_3, flag_at_cycles=10.5, flag_falls_at=15), VDD)
    assert st["flag_fell"] and lock.should_stop(st)                          # a false lock: stop
    base = dict(settled=False, settle_cycle=None, flag_up=False, flag_rose=False,
                flag_held=False, flag_fell=False)
    assert lock.should_stop(dict(base, cycles=lock.N_BOUND))
    assert not lock.should_stop(dict(base, cycles=lock.LIMIT + lock.HOLD - 1, flag_up=True, flag_rose=True))


def test_stop_past_the_rows_bound():
    # the flag still low after LIMIT whole cycles: it can only rise in cycle LIMIT + 1 or later
    base = dict(settled=False, settle_cycle=None, flag_up=False, flag_rose=False,
                flag_held=False, flag_fell=False)
    assert not lock.should_stop(dict(base, cycles=lock.LIMIT - 1))
    assert lock.should_stop(dict(base, cycles=lock.LIMIT))
    assert "flag had not risen" in lock.past_limit(dict(base, cycles=lock.LIMIT))
    # the flag up, the phase not settled by LIMIT once LIMIT + HOLD cycles have run
    up = dict(base, flag_up=True, flag_rose=True)
    assert not lock.should_stop(dict(up, cycles=lock.LIMIT + lock.HOLD - 1))
    assert lock.should_stop(dict(up, cycles=lock.LIMIT + lock.HOLD))
    late = dict(up, cycles=lock.LIMIT + lock.HOLD, settled=True, settle_cycle=lock.LIMIT + 1)
    assert lock.should_stop(late) and "from cycle 31" in lock.past_limit(late)
    ok = dict(up, cycles=lock.LIMIT + lock.HOLD, settled=True, settle_cycle=lock.LIMIT)
    assert lock.past_limit(ok) is None
    # from a real waveform: never settles, flag never rises, stopped at LIMIT
    st = lock.run_state(_run(lock.LIMIT, _never_settles), VDD)
    assert st["cycles"] == lock.LIMIT and not st["flag_rose"] and lock.should_stop(st)
    st = lock.run_state(_run(lock.LIMIT - 1, _never_settles), VDD)
    assert not lock.should_stop(st)


def _patch_main(monkeypatch, runs):
    lean = dict(amp_code=28, amp_walk=None, amp_other=None, code=12, bracket=12, preset_code=11,
                free_running_ghz={}, free_running_hz=dict(FREQS), lean_locked_phase_deg=20.0,
                lean_locked=True, lean_runs=0, lean_ns=0.0, step_offset_hz=-5e6,
                gated_pull={"11": lock.gated_pull(7.05e9, 7.0501e9, 7.0499e9, 7.0499e9),
                            "12": lock.gated_pull(7.02e9, 7.0201e9, 7.0199e9, 7.0199e9)})
    monkeypatch.setattr(lock, "lean_measure", lambda *a, **k: lean)
    it = iter(runs)

    def fake_loop(*a, check=None, **k):
        rec = dict(clock_phase_deg=k.get("clock_phase", 0.0), stops=[], predicted_error_deg=140.0,
                   t_logic_load_ns=T_EN * 1e9, logic_load_mean_a=2.5e-3,
                   f_free_preset_hz=7.05e9)
        rec["preset_check"] = check(rec["f_free_preset_hz"])
        return next(it), rec

    monkeypatch.setattr(lock, "closed_loop", fake_loop)
    monkeypatch.setenv("IRESCLK_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)


def test_main_on_a_run_that_never_settles_and_never_flags(monkeypatch, capsys, tmp_path):
    _patch_main(monkeypatch, [_run(lock.N_BOUND, _never_settles)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "cycles_to_lock" not in out and "cycles_to_flag" not in out
    assert "spur_dbc" not in out and "total_mw" not in out and "fb_after_ref" not in out
    s = json.loads((tmp_path / "lock_summary.json").read_text())
    assert s["settled"] is False and s["flag_up"] is False and s["good"] is False


def test_main_on_a_false_lock_prints_no_figure(monkeypatch, capsys, tmp_path):
    _patch_main(monkeypatch, [_run(30, _settles_at_3, flag_at_cycles=12.5, flag_falls_at=18.0)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert "=" not in cap.out and "false lock" in cap.err


def test_main_on_a_run_that_settles(monkeypatch, capsys, tmp_path):
    _patch_main(monkeypatch, [_run(29, _settles_at_3, flag_at_cycles=19.5)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "cycles_to_lock = 3\n" in out and "cycles_to_flag = 20\n" in out
    assert "# osc_ph" in out and "=" not in [ln for ln in out.splitlines() if ln.startswith("# osc_ph")][0]
    assert "spur_dbc = -50.0" in out
    # the half-rate sidebands: a comment line, no row; the synthetic run has none (far down)
    sb = [ln for ln in out.splitlines() if "sidebands_109_dbc" in ln]
    assert len(sb) == 1 and sb[0].startswith("# sidebands_109_dbc = ")
    assert float(sb[0].split("= ")[1].split(":")[0]) < -80
    # the offset is a comment line (no row), after the rows
    off = [ln for ln in out.splitlines() if "fb_after_ref_ps" in ln]
    assert len(off) == 1 and off[0].startswith("# fb_after_ref_ps = ")
    assert float(off[0].split("= ")[1].split(":")[0]) == pytest.approx(FB_AFTER_REF * 1e12, abs=5.0)
    total = float(out.split("total_mw = ")[1].split()[0])
    assert total == pytest.approx(24.0 - LOAD_MW, rel=1e-3)
    s = json.loads((tmp_path / "lock_summary.json").read_text())
    assert s["tail"]["quadrature_error_deg"] == pytest.approx(0.0, abs=0.2)
    assert s["band_search_code"] == 12 and s["preset_code"] == 11
    assert abs(s["preset_check"]["off_steps"]) < 0.5


def test_main_stops_on_a_preset_on_the_wrong_side(monkeypatch, capsys, tmp_path):
    _patch_main(monkeypatch, [_run(29, _settles_at_3, flag_at_cycles=19.5)])
    assert lock.main(["--preset", "1", "--workdir", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert "=" not in cap.out and "preset code runs free" in cap.err


def test_main_fails_on_a_false_lock_in_a_first_run_behind_a_rerun(monkeypatch, capsys, tmp_path):
    # the first run settles but starts under 90 degrees and its flag rises at 12.5 and falls
    # at 18; the second run is good: the bench still fails and prints no figure
    small = lambda t: np.where(t < T_EN + 3 * T_CMP, 40.0, 0.0)   # noqa: E731
    _patch_main(monkeypatch, [_run(30, small, flag_at_cycles=12.5, flag_falls_at=18.0),
                              _run(29, _settles_at_3, flag_at_cycles=19.5)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert "cycles_to_lock" not in cap.out and "total_mw" not in cap.out
    assert "false lock" in cap.err and "loop_a" in cap.err
    s = json.loads((tmp_path / "lock_summary.json").read_text())
    assert s["good"] is False and s["false_locks"]


def test_main_rerun_keeps_the_first_runs_verdict(monkeypatch, capsys, tmp_path):
    # the first run starts under 90 degrees with a good flag: the second, good, gives figures
    small = lambda t: np.where(t < T_EN + 3 * T_CMP, 40.0, 0.0)   # noqa: E731
    _patch_main(monkeypatch, [_run(29, small, flag_at_cycles=19.5),
                              _run(29, _settles_at_3, flag_at_cycles=19.5)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 0
    s = json.loads((tmp_path / "lock_summary.json").read_text())
    assert [r["tag"] for r in s["runs"]] == ["loop_a", "loop_b"]
    assert s["runs"][0]["good"] is True and s["runs"][0]["start_error_deg"] < 90
    assert "gated_pull code 11" in capsys.readouterr().out


def test_main_reruns_a_start_under_90_degrees_and_fails_if_it_stays(monkeypatch, capsys, tmp_path):
    small = lambda t: np.where(t < T_EN + 3 * T_CMP, 40.0, 0.0)   # noqa: E731
    _patch_main(monkeypatch, [_run(29, small, 19.5), _run(29, small, 19.5)])
    assert lock.main(["--preset", "-1", "--workdir", str(tmp_path)]) == 1
    assert "under 90" in capsys.readouterr().err


def test_osc_ph_record_reads_the_code_and_judges_it_after_the_flag():
    t = np.linspace(0, 60 * T_CMP, 120001)
    per = 2 * T_CMP
    clk = np.where((t % per) < per / 2, VDD, 0.0)
    k = np.floor((t - 0.3e-9) / per)                  # a new code 0.3 ns after each edge
    # a beat walking 00 -> 01 -> 11 -> 10 for 10 clk cycles, then locked on 11 / 01 (a dither)
    walk = np.array([0b00, 0b01, 0b11, 0b10])
    code = np.where(k < 10, walk[np.mod(k, 4).astype(int)], np.where(k % 3 == 0, 0b01, 0b11))
    w = {"time": t, "v(clk_ctl)": clk, "v(osc_ph0)": np.where(code & 1, VDD, 0.0),
         "v(osc_ph1)": np.where(code & 2, VDD, 0.0)}
    rec = lock.osc_ph_record(w, VDD, 0.1 * T_CMP, 24 * T_CMP)
    assert rec["codes"][:4] == [0b00, 0b01, 0b11, 0b10]
    assert rec["holds"] and rec["locked_span"] == 1 and rec["locked_jumps"] == 0
    rec = lock.osc_ph_record(w, VDD, 0.1 * T_CMP, 1 * T_CMP)        # the walk counted too
    assert not rec["holds"]
    rec = lock.osc_ph_record(w, VDD, 0.1 * T_CMP, None)
    assert rec["holds"] is None and rec["locked_codes"] == 0
