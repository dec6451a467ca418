"""Measurements of the model and compare benches (benches/model_bench.py, compare.py, model_decks.py)."""
import math

import numpy as np
import pytest

import compare
import model_decks as md
import spice

mb = compare.mb
CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases" / "model"


def test_clock_edges_are_phase_continuous_through_a_step():
    f0, f1, t_step = 7.0e9, 7.02e9, 2e-9
    e = np.array(md.clock_edges([(0.0, f0), (t_step, f1)], 0.1e-9, 4e-9))
    assert e[0] == pytest.approx(0.1e-9)          # phase 0 (a rising crossing) at the start
    half = np.diff(e)
    assert np.all(np.abs(half[e[1:] < t_step] - 0.5 / f0) < 1e-16)
    assert np.all(np.abs(half[e[:-1] > t_step] - 0.5 / f1) < 1e-16)
    # the half period that holds the step: part at f0, the rest at f1
    i = np.searchsorted(e, t_step)
    a, b = e[i - 1], e[i]
    assert (t_step - a) * 2 * f0 + (b - t_step) * 2 * f1 == pytest.approx(1.0, abs=1e-9)
    # rising crossings (even edges) at whole turns: 7 GHz for 1.9 ns
    assert sum(1 for t in e[::2] if t < t_step) == math.ceil((t_step - 0.1e-9) * f0)


def test_clock_pwl_levels_and_edges():
    pp, pn, cross = md.clock_pwl([(0.0, 7e9)], 1e-9, 2e-9)
    vals = [float(x) for x in pp.split()]
    t, v = np.array(vals[0::2]), np.array(vals[1::2])
    assert np.all(np.diff(t) > 0)
    assert v[0] == pytest.approx(md.V_CM) and v.max() == pytest.approx(md.V_HI) and v.min() == pytest.approx(md.V_LO)
    # each full edge takes 25 ps from 20 to 80 %: 0-100 % in 25/0.6 ps
    up = np.nonzero((v[:-1] == md.V_LO) & (v[1:] == md.V_HI))[0]
    assert np.diff(t)[up] == pytest.approx(np.full(up.size, 25e-12 / 0.6), rel=1e-6)
    vn = np.array([float(x) for x in pn.split()][1::2])
    assert vn + v == pytest.approx(np.full(v.size, 2 * md.V_CM))
    with pytest.raises(spice.SimulationError):
        md.clock_edges([(1e-9, 7e9)], 0.0, 2e-9)       # no frequency at the start


def second_order(t, s, zeta, wn):
    wd = wn * math.sqrt(1 - zeta ** 2)
    return s * (1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t)))


@pytest.mark.parametrize("s", [0.2, -0.35])
def test_step_figures_on_a_second_order_response(s):
    """A phase series, one sample per 7 GHz cycle, stepping at 8 ns as a second-order system."""
    f = 7e9
    t = np.arange(0, 28e-9, 1 / f)
    zeta, wn = 0.5, 2 * math.pi * 150e6
    psi = 1.1 + np.where(t >= 8e-9, second_order(np.maximum(t - 8e-9, 0), s, zeta, wn), 0.0)
    fine = np.linspace(0, 10e-9, 1_000_001)
    x = second_order(fine, s, zeta, wn)
    exact = fine[np.nonzero(np.abs(x - s) > 0.1 * abs(s))[0][-1]]
    r = mb.step_figures(t, psi, 8e-9, 2e-9)
    assert r["shift_rad"] == pytest.approx(s, rel=1e-3)
    assert r["t_settle_s"] == pytest.approx(exact, rel=0.02)


def test_step_figures_fail_when_not_settled():
    t = np.arange(0, 18e-9, 1 / 7e9)
    psi = np.where(t >= 8e-9, 0.3 * (1 - np.exp(-(t - 8e-9) / 4e-9)), 0.0)   # still moving at 18 ns
    with pytest.raises(compare.measure.MeasureError):
        mb.step_figures(t, psi, 8e-9, 2e-9)
    with pytest.raises(compare.measure.MeasureError):
        mb.step_figures(t[:20], psi[:20], 8e-9, 2e-9)


def test_relative_error_picks_the_worst_and_fails_on_zero():
    assert compare.rel_pct(1.1, 1.0) == pytest.approx(10.0)
    assert compare.rel_pct(0.9, 1.0) == pytest.approx(10.0)
    assert compare.rel_pct(-2.0, -1.6) == pytest.approx(25.0)
    with pytest.raises(compare.measure.MeasureError):
        compare.rel_pct(1.0, 0.0)


def test_with_clock_replaces_both_sources_or_fails():
    deck = "* t\nvref_p src_p 0 pulse(0 1 0)\nrsrc_p src_p ref_p 50\nvref_n src_n 0 pulse(1 0 0)\n.end\n"
    out = compare.with_clock(deck, [(0.0, 7e9)], 0.0, 1e-9)
    assert out.count("pwl(") == 2 and "pulse" not in out
    with pytest.raises(spice.SimulationError):
        compare.with_clock("* t\nvref_p src_p 0 1\n.end\n", [(0.0, 7e9)], 0.0, 1e-9)


def test_sine_clock_lines_are_the_bank_bench_clock():
    """Each side three SIN sources in series from ground to src_p / src_n: the common mode
    0.8 V on the fundamental's, the n side the p side inverted, the fundamental's amplitude
    that of the 25 ps trapezoid's first harmonic (4 A / pi sinc)."""
    lines = md.sine_clock_lines()
    assert len(lines) == 6
    args = {ln.split()[0]: [float(x) for x in ln.split("sin(")[1].rstrip(")").split()] for ln in lines}
    assert args["vref_ph1"][0] == pytest.approx(0.8) and args["vref_ph3"][0] == 0.0
    assert args["vref_ph1"][2] == pytest.approx(7e9) and args["vref_ph5"][2] == pytest.approx(35e9)
    u = math.pi * 25e-12 / 0.6 * 7e9
    assert args["vref_ph1"][1] == pytest.approx(4 * 0.25 / math.pi * math.sin(u) / u, rel=1e-6)
    for k in (1, 3, 5):
        assert args[f"vref_nh{k}"][1] == pytest.approx(-args[f"vref_ph{k}"][1])
    assert lines[2].split()[1:3] == ["src_p", "src_p_2"] and lines[5].split()[1:3] == ["src_n", "src_n_2"]


def test_iq_relax_tau_of_a_relaxing_quadrature():
    """I at 7 GHz, Q lagging it by 90 degrees, then by 86 degrees relaxing with 2.5 ns from
    10 ns on: the change and the time to cover 1 - 1/e of it."""
    f = 7e9
    ti = np.arange(0, 22e-9, 1 / f)
    lag = np.where(ti < 10e-9, 90.0, 86.0 + 4.0 * np.exp(-(ti - 10e-9) / 2.5e-9))
    tq = ti + lag / 360.0 / f
    tau, change = mb.iq_relax_tau(ti, tq, 10e-9, 2e-9)
    # against the mean over the last 2 ns
    assert change == pytest.approx(-4.0 * (1 - 1.25 * (math.exp(-4.0) - math.exp(-4.8))), rel=5e-3)
    assert tau == pytest.approx(2.5e-9, rel=0.03)
    assert mb.iq_relax_tau(ti, ti + 0.25 / f, 10e-9, 2e-9) == (None, pytest.approx(0.0, abs=1e-9))
    with pytest.raises(mb.measure.MeasureError):
        mb.iq_relax_tau(ti[:10], tq[:10], 10e-9, 2e-9)


def test_relax_time_of_a_first_order_step():
    tm = np.linspace(0, 20e-9, 400)
    tau = 3e-9
    amp = np.where(tm < 5e-9, 0.5, 0.4 + 0.1 * np.exp(-(tm - 5e-9) / tau))
    assert mb.relax_time(tm, amp, 5e-9, 0.5, 0.4) == pytest.approx(tau, rel=0.03)
    with pytest.raises(compare.measure.MeasureError):
        mb.relax_time(tm, np.full_like(tm, 0.5), 5e-9, 0.5, 0.4)


def test_groups_match_whole_instance_names():
    assert mb.in_group("n.xbi.xms0.nsg13_lv_nmos", ("xbi", "xbq"))
    assert not mb.in_group("n.xbias.xmn1.nsg13_lv_nmos", ("xbi", "xbq"))
    assert mb.in_group("n.xosc.xrdi1.nr1", ("xosc.xrd*",))
    assert mb.in_group("n.xosc.xmi1.nsg13_lv_nmos", ("xosc.xmi1",))
    assert not mb.in_group("n.xosc.xmi1.nsg13_lv_nmos", ("xosc.xmq1",))


def test_read_noise_keeps_device_totals(tmp_path):
    f = tmp_path / "nz.txt"
    f.write_text((CASES / "noise_two_devices.txt").read_text())
    freq, d = md.read_noise(f)
    assert freq.tolist() == [1e4, 1e9]
    assert sorted(d) == ["_total", "n.xm1.nsg13_lv_nmos", "n.xr1.nr1"]
    assert d["n.xm1.nsg13_lv_nmos"].tolist() == [3e-11, 2e-12]
    text = f.read_text().splitlines()
    f.write_text("\n".join([text[0], text[1], text[2].replace("2.236e-12", "2.2x")]) + "\n")
    with pytest.raises(spice.SimulationError):
        md.read_noise(f)
    f.write_text(text[0] + "\n")
    with pytest.raises(spice.SimulationError):
        md.read_noise(f)
    with pytest.raises(spice.SimulationError):
        md.read_noise(tmp_path / "missing.txt")


def test_window_frequency_of_a_steady_and_a_drifting_tone():
    """A steady 7.001 GHz tone reads its frequency; one whose frequency ramps by 2 MHz a
    nanosecond through the window (halves 2 MHz apart) is not settled."""
    t = np.linspace(0.0, mb.T_FREE, 200_001)
    f0 = 7.001e9
    v = np.sin(2 * math.pi * f0 * t)
    assert mb.window_frequency(t, v, "steady") == pytest.approx(f0, rel=2e-6)
    rate = 2e6 / 1e-9
    v2 = np.sin(2 * math.pi * (f0 * t + 0.5 * rate * t ** 2))
    with pytest.raises(mb.measure.MeasureError, match="not settled"):
        mb.window_frequency(t, v2, "drifting")
    # a drift of a tenth of that stays inside the limit, and reads the window's mean
    v3 = np.sin(2 * math.pi * (f0 * t + 0.05 * rate * t ** 2))
    tc = mb.measure.crossings(t, v3, 0.0, rising=True)
    mid = tc[tc <= mb.T_FREE][-1] - mb.F_WIN / 2       # the window ends on the last crossing
    assert mb.window_frequency(t, v3, "slow drift") == pytest.approx(f0 + 0.1 * rate * mid, rel=2e-6)


def test_pk_start_follows_peak_det_law(monkeypatch):
    monkeypatch.setenv("IRESCLK_CORNER", "slow")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert mb.pk_start(0.45) == pytest.approx(0.815)
    assert mb.pk_start(0.55) == pytest.approx(0.815 + 0.072)


def test_phase_noise_of_an_ideal_lc_tank_is_the_closed_form():
    """An ideal LC tank with its parallel resistor R, oscillating at A sin(x) across C: its
    ISF is h(x) = cos(x) / (C A) (Hajimiri and Lee, "A General Theory of Phase Noise in
    Electrical Oscillators", section II: Gamma = cos x, q_max = C A), the resistor's white
    current noise 4kT/R. The closed form (the same paper, section III: L = Gamma_rms^2
    (i_n^2 / df) / (2 q_max^2 dw^2)) is Leeson's with F = 1 for that tank, L = (2 kT / P)
    (f0 / (2 Q df))^2 with P = A^2 / (2 R) and Q = w0 R C; phase_noise gives S_phi = 2 L."""
    kb_t = 1.380649e-23 * 300.0
    c_tank, r_tank, a_tank, f0 = 300e-15, 500.0, 0.5, 7.0e9
    x = 2 * math.pi * np.arange(mb.N_BIAS) / mb.N_BIAS
    kick = dict(bias_x=x, coef=np.array([0.0, 1.0 / (c_tank * a_tank), 0.0, 0.0, 0.0, 0.0, 0.0]))
    f_lf = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    white = math.sqrt(4 * kb_t / r_tank)                 # A/rtHz, flat: no flicker
    dev = "n.xr1.nr1"
    nz = {}
    for k in range(mb.N_BIAS):
        nz[(k, "i")] = (f_lf, {dev: np.full(f_lf.size, white), "_total": np.full(f_lf.size, white)},
                        {dev: np.array([white, white]), "_total": np.array([white, white])})
        nz[(k, "q")] = (f_lf, {dev: np.zeros(f_lf.size), "_total": np.zeros(f_lf.size)},
                        {dev: np.zeros(2), "_total": np.zeros(2)})
    nz["signs"] = np.ones((mb.N_BIAS, 2))
    f = np.array([1e5, 1e6, 1e7])
    pn = mb.phase_noise(kick, nz, f)
    q_tank = 2 * math.pi * f0 * r_tank * c_tank
    leeson = 2 * kb_t / (a_tank ** 2 / (2 * r_tank)) * (f0 / (2 * q_tank * f)) ** 2
    assert pn["total"] / 2 == pytest.approx(leeson, rel=1e-3)
    assert pn["per_dev"][dev] == pytest.approx(pn["total"], rel=1e-12)
    assert pn["groups"]["other"] == pytest.approx(pn["total"], rel=1e-12)   # no group holds xr1
    # the same sensitivity on the Q port a quarter cycle later: the noise adds, twice the total
    for k in range(mb.N_BIAS):
        nz[(k, "q")] = nz[(k, "i")]
    assert mb.phase_noise(kick, nz, f)["total"] / 2 == pytest.approx(2 * leeson, rel=1e-3)


def test_locked_dynamics_of_adler_alone_is_its_single_corner():
    """With w_i = w_L the two-state model is Adler's single pole at q = sqrt(w_L^2 - dw^2):
    the corner is q / (2 pi). A faster instantaneous lock range keeps the lock's stiffness
    (the same transfer far below the corner), ends at 1 far above it, and moves the corner up."""
    wl = 2 * math.pi * 80e6
    lk = dict(wl=wl, lock_range_hz=160e6, wi=wl, tau_s=2.3e-9)
    ld = mb.locked_dynamics(lk, 30e6)
    q = math.sqrt(wl ** 2 - (2 * math.pi * 30e6) ** 2)
    assert ld["q"] == pytest.approx(q) and ld["k"] == pytest.approx(q)
    assert ld["f_corner_hz"] == pytest.approx(q / (2 * math.pi), rel=1e-3)
    assert ld["f_p_adler_hz"] == pytest.approx(q / (2 * math.pi))
    fast = mb.locked_dynamics(dict(lk, wi=1.5 * wl, tau_s=0.6e-9), 30e6)
    assert fast["k"] == pytest.approx(1.5 * q)
    assert fast["poles_hz"][0] * fast["poles_hz"][1] == pytest.approx(q / 0.6e-9 / (2 * math.pi) ** 2, rel=1e-6)
    assert fast["f_corner_hz"] > ld["f_corner_hz"]
    f = np.array([1e5, 1e6, 1e12])
    x_adler = mb.osc_transfer(f, ld)
    x_fast = mb.osc_transfer(f, fast)
    assert x_fast[:2] == pytest.approx(x_adler[:2], rel=1e-3)
    assert x_adler[:2] == pytest.approx((2 * math.pi * f[:2] / q) ** 2, rel=1e-3)
    assert x_fast[2] == pytest.approx(1.0, rel=1e-6) and x_adler[2] == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(mb.adler.AdlerError):
        mb.locked_dynamics(lk, 80e6)                   # a step at half the lock range: no lock


def test_osc_phase_unstepped_reads_a_phase_step():
    """A tone at 7 GHz that leads by 0.3 rad, then by 0.3 + pi/2 after 5 ns (the clock's
    quarter-turn advance followed): its phase against the time base before the step."""
    f = 7e9
    t = np.linspace(0, 10e-9, 700_001)
    ph = 0.3 + np.where(t > 5e-9, math.pi / 2, 0.0)
    v = np.sin(2 * math.pi * f * t + ph)
    ti, phase = mb.osc_phase_unstepped(t, v, f)
    assert np.median(phase[ti < 4.5e-9]) == pytest.approx(0.3 + math.pi / 2 - math.pi / 2, abs=1e-3)
    assert np.median(phase[ti > 5.5e-9]) - np.median(phase[ti < 4.5e-9]) == pytest.approx(math.pi / 2, abs=1e-3)
    with pytest.raises(mb.measure.MeasureError):
        mb.osc_phase_unstepped(t[:100], v[:100], f)


def test_judged_clock_steps_its_phase_in_turn():
    """The judged steps: 30 then 150 degrees, the second where the first's run ends; the
    clock's rising edges at whole periods before the first, 30 degrees earlier after it,
    180 degrees earlier after the second; a retarded pair moves them later."""
    steps = mb.judged_steps(mb.T_STEP)
    assert [round(math.degrees(d), 9) for _, d, _ in steps] == [30.0, 150.0]
    assert steps[0][0] == mb.T_STEP and steps[1][0] == steps[0][2]
    assert steps[1][2] == pytest.approx(mb.T_STEP + sum(mb.JUDGE_AFTER))
    seg = compare.judged_clock(steps)
    assert seg[0] == (0.0, 7e9) and seg[1][0] == mb.T_STEP and seg[2] == (mb.T_STEP + mb.JUDGE_RAMP, 7e9)
    e = np.array(md.clock_edges(seg, 0.0, steps[-1][2]))
    rise = e[::2]
    for lo, hi, turn in ((0.0, mb.T_STEP, 0.0), (mb.T_STEP + mb.JUDGE_RAMP, steps[1][0], 30 / 360),
                         (steps[1][0] + mb.JUDGE_RAMP, steps[1][2], 0.5)):
        r = rise[(rise > lo) & (rise < hi)]
        assert r.size > 10
        assert np.allclose(r * 7e9 + turn, np.round(r * 7e9 + turn), atol=1e-6)
    assert np.min(np.diff(e)) > md.EDGE          # no half period shorter than the PWL's edge
    back = compare.judged_clock(mb.judged_steps(mb.T_STEP, -1.0))
    assert back[1][1] < 7e9 and back[3][1] < 7e9
    assert mb.phase_step_sign(7.01e9, 7e9) == 1.0 and mb.phase_step_sign(6.99e9, 7e9) == -1.0


def test_predicted_phase_steps_follow_the_half_angle_law():
    """At zero detuning (A1) returns from a step dphi as tan(x / 2) = tan(dphi / 2)
    exp(-w_L t): within 10 % of the step after ln(tan(dphi / 2) / tan(dphi / 20)) / w_L, 2.33 /
    w_L from 30 degrees and 3.34 / w_L from 150, a ratio of 1.438 that no single pole gives
    (a linear return settles in ln(10) / w_L from any step: ratio 1). The steps in turn read
    as each one alone."""
    wl = 2 * math.pi * 60e6
    lk = dict(wl=wl, wi=wl, tau_s=3e-9)
    steps = [(10e-9, math.radians(30), 24e-9), (24e-9, math.radians(150), 44e-9)]
    ms = mb.predicted_phase_steps(7.0e9, 7.0e9, steps, 1 / 7e9, lk)
    law = [math.log(math.tan(d / 2) / math.tan(d / 20)) / wl for d in (math.radians(30), math.radians(150))]
    for m, d, ts in zip(ms, (30, 150), law):
        assert m["shift_rad"] == pytest.approx(math.radians(d), rel=1e-2)   # the last window: a little short
        assert m["t_settle_s"] == pytest.approx(ts, rel=0.03)     # the ramp and the cycle sampling
    assert ms[1]["t_settle_s"] / ms[0]["t_settle_s"] == pytest.approx(law[1] / law[0], rel=0.03)
    alone = mb.predicted_phase_steps(7.0e9, 7.0e9, steps[1:], 1 / 7e9, lk)[0]
    assert alone["t_settle_s"] == pytest.approx(ms[1]["t_settle_s"], rel=5e-3)
    # a detuned lock: the steps advance the clock away from the unstable point (+1) and the
    # 150 degree step still returns to the lock
    far = mb.predicted_phase_steps(7.0e9 + 30e6, 7.0e9, steps, 1 / 7e9, lk)
    assert far[1]["shift_rad"] == pytest.approx(math.radians(150), rel=5e-3)
    with pytest.raises(mb.adler.AdlerError):
        mb.predicted_phase_steps(7.0e9, 7.0e9, [], 1 / 7e9, lk)
    with pytest.raises(mb.adler.AdlerError):
        mb.predicted_phase_steps(7.0e9, 7.0e9, [(10e-9, 4.0, 20e-9)], 1 / 7e9, lk)


def test_step_errors_of_two_steps():
    """(a) and (b) of each step, (c) the settling times' ratio, (d) the bank step."""
    f = lambda sh, ts: dict(shift_rad=sh, t_settle_s=ts)  # noqa: E731
    deck = [f(0.5, 4e-9), f(2.6, 6e-9)]
    model = [f(0.55, 4.4e-9), f(2.6, 5.1e-9)]
    e = compare.step_errors(model, deck, 26e6, 25e6)
    assert e["shift_1"] == pytest.approx(10.0) and e["shift_2"] == pytest.approx(0.0)
    assert e["settle_1"] == pytest.approx(10.0) and e["settle_2"] == pytest.approx(15.0)
    ratio = 100 * (1.5 - 5.1 / 4.4) / 1.5                      # 1.159 against 1.5: 22.7 %
    assert e["settle_ratio"] == pytest.approx(ratio)
    assert e["bank_step"] == pytest.approx(4.0)
    assert compare.worst_error(e) == ("settle_ratio", pytest.approx(ratio))
    with pytest.raises(compare.measure.MeasureError):
        compare.step_errors(model[:1], deck[:1], 26e6, 25e6)
    with pytest.raises(compare.measure.MeasureError):
        compare.step_errors(model, deck[:1], 26e6, 25e6)
    with pytest.raises(compare.measure.MeasureError):
        compare.step_errors([f(0.5, 0.0), model[1]], [f(0.5, 0.0), deck[1]], 26e6, 25e6)


def test_extrapolated_residual_known_answers():
    assert mb.extrapolated_residual(0.1, 0.05, 0.01) == pytest.approx(0.05 * 1.5)   # r = 1/2
    assert mb.extrapolated_residual(-0.1, -0.025, 0.01) == pytest.approx(0.025 * (0.5 + 1 / 3))
    assert mb.extrapolated_residual(0.05, 0.05, 0.01) == math.inf        # no decay
    assert mb.extrapolated_residual(0.05, -0.03, 0.01) == pytest.approx(0.05)   # a ringing
    assert mb.extrapolated_residual(0.004, 0.0039, 0.01) == pytest.approx(0.004)  # within the floor
    with pytest.raises(compare.measure.MeasureError):
        mb.extrapolated_residual(float("nan"), 0.01, 0.01)


def test_step_figures_judge_the_extrapolated_residual_and_a_window_end():
    """A first-order return of 1.2 ns settles within 10 % by 2.8 ns and its residual is gone
    10 ns on; one of 3 ns, 10 ns on, still has 0.036 of its step to go by its decay: not
    settled, though its last window's halves differ by less than a quarter of the band."""
    t = np.arange(0, 40e-9, 1 / 7e9)
    psi = np.where(t >= 8e-9, 0.5 * (1 - np.exp(-(t - 8e-9) / 1.2e-9)), 0.0)
    r = mb.step_figures(t, psi, 8e-9, 2e-9, t_end=18e-9)
    assert r["t_settle_s"] == pytest.approx(1.2e-9 * math.log(10), rel=0.03)
    assert r["residual_rad"] < 0.025 * 0.5
    slow = np.where(t >= 8e-9, 0.5 * (1 - np.exp(-(t - 8e-9) / 3e-9)), 0.0)
    with pytest.raises(compare.measure.MeasureError, match="not settled"):
        mb.step_figures(t, slow, 8e-9, 2e-9, t_end=18e-9)
    # a second step after t_end does not enter the first's figures
    two = psi + np.where(t >= 18e-9, 2.0, 0.0)
    assert mb.step_figures(t, two, 8e-9, 2e-9, t_end=18e-9)["shift_rad"] == pytest.approx(r["shift_rad"])


def test_window_frequency_over_whole_beat_periods():
    """A tone at 7.404 GHz with 2 % of the 7.0 GHz clock added (the gated pair's
    feed-through): its crossings move with the 404 MHz beat. Over whole beat periods
    (T_FREE_FAR) it reads its frequency and passes the drift test; in a 4.5 ns run, where no
    whole beat period fits, the halves of a 2 ns window differ by more than 1 MHz."""
    f, fr = 7.404e9, 7.0e9
    t = np.linspace(0.0, mb.T_FREE_FAR, 1_200_001)
    v = np.sin(2 * math.pi * f * t) + 0.02 * np.sin(2 * math.pi * fr * t + 0.3)
    assert mb.window_frequency(t, v, "beat", t_end=mb.T_FREE_FAR) == pytest.approx(f, rel=2e-6)
    short = t <= mb.T_FREE
    with pytest.raises(mb.measure.MeasureError, match="not settled"):
        mb.window_frequency(t[short], v[short], "beat, short")
    # a real drift over whole beat periods still fails
    v2 = np.sin(2 * math.pi * (f * t + 0.5 * 3e6 / 1e-9 * t ** 2)) + 0.02 * np.sin(2 * math.pi * fr * t)
    with pytest.raises(mb.measure.MeasureError, match="not settled"):
        mb.window_frequency(t, v2, "beat, drifting", t_end=mb.T_FREE_FAR)
    with pytest.raises(mb.measure.MeasureError):
        mb.cycles_between(np.array([1e-9, 2e-9]), 0.5e-9, 1.5e-9)


def test_fit_step_goes_toward_the_oscillator():
    """FIT_STEP times the clock's distance from the gated frequency, toward it, at least
    FIT_STEP_MIN bank steps."""
    assert mb.fit_step_hz(7.035e9, 36e6) == pytest.approx(mb.FIT_STEP * 35e6)
    assert mb.fit_step_hz(7.001e9, 26e6) == pytest.approx(mb.FIT_STEP_MIN * 26e6)
    assert mb.fit_step_hz(6.99e9, 26e6) == pytest.approx(-mb.FIT_STEP * 10e6)
    with pytest.raises(mb.measure.MeasureError):
        mb.fit_step_hz(7.01e9, 0.0)


def test_osc_transfer_is_the_two_state_models():
    """The oscillator noise's transfer: |s G|^2 of (A7) at the locked dynamics' q, k, tau_s;
    Adler's |s / (s + q)|^2 when k = q, whatever tau_s."""
    q = 2 * math.pi * 70e6
    f = np.array([1e6, 70e6, 1e12])
    x = (2 * math.pi * f) ** 2 / ((2 * math.pi * f) ** 2 + q ** 2)
    assert mb.osc_transfer(f, dict(q=q, k=q, tau_s=2.5e-9)) == pytest.approx(x, rel=1e-9)
    y = mb.osc_transfer(f, dict(q=q, k=1.5 * q, tau_s=0.6e-9))
    assert y[0] == pytest.approx(x[0], rel=1e-3) and y[2] == pytest.approx(1.0, rel=1e-4)


def test_max_runs_is_one_or_two():
    assert mb.max_runs({}) == 2
    assert mb.max_runs({"IRESCLK_MAX_RUNS": "1"}) == 1
    for bad in ("0", "3", "two", ""):
        with pytest.raises(SystemExit):
            mb.max_runs({"IRESCLK_MAX_RUNS": bad})


def test_step_figures_pre_check_refuses_a_lock_still_moving():
    """With pre_check, a lock that still moves before the step (0.3 rad a window against a
    quarter band of 0.013) is not locked: no figure; a settled one passes."""
    t = np.arange(0, 40e-9, 1 / 7e9)
    step = np.where(t >= 20e-9, 0.5 * (1 - np.exp(-(t - 20e-9) / 1e-9)), 0.0)
    drift = np.where(t < 20e-9, 0.15e9 * (t - 20e-9), 0.0)
    assert mb.step_figures(t, step, 20e-9, 2e-9, pre_check=True)["shift_rad"] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(compare.measure.MeasureError, match="not locked before the step"):
        mb.step_figures(t, step + drift, 20e-9, 2e-9, pre_check=True)
    mb.step_figures(t, step + drift, 20e-9, 2e-9)      # without the check it reads a figure


@pytest.mark.parametrize("fc, fn, want", [
    (7.030e9, 6.994e9, 5),      # c a whole step above the clock, c + 1 just below: c + 1
    (7.008e9, 6.982e9, 4),      # c nearer: c
    (7.010e9, 6.990e9, 4),      # a tie: c
    (6.994e9, 7.030e9, None),   # not falling: refused
    (float("nan"), 6.99e9, None),
])
def test_compare_judged_code_is_the_nearer_of_c_and_the_next(fc, fn, want):
    if want is None:
        with pytest.raises(compare.measure.MeasureError):
            compare.judged_code(4, fc, fn)
    else:
        assert compare.judged_code(4, fc, fn) == want
        # both orders of distance: the same pair mirrored about the clock picks the other
        if fc - 7.0e9 != 7.0e9 - fn:
            assert compare.judged_code(4, 14.0e9 - fn, 14.0e9 - fc) == (9 - want)
