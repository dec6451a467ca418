"""The logic's plant (model/plant.py): known answers of its equations, and bad inputs."""
import math
import shutil

import numpy as np
import pytest

from model import bank
from model.params import ParamError, load_params
from model.plant import Plant, PlantError

IDLE = dict(qmon_code=0, qmon_swap=0, qmon_en=0)


def params():
    return load_params("tt")


def run(pl, n, **codes):
    args = dict(bias_en=1, amp_code=40, bank_code=16, inj_code=32, inj_en=0, **IDLE)
    args.update(codes)
    return [pl.cycle(**args) for _ in range(n)]


def f_free(pl, code):
    return float(bank.frequency(code, pl.a, pl.b))


@pytest.mark.parametrize("side", [+1, -1])
def test_locks_inside_the_lock_range(side):
    p = params()
    pl = Plant(p, seed=2)
    half = pl.lock_range_hz(32, pl.p["injection"]["amp_v"]) / 2
    pl.amp = p["injection"]["amp_v"]
    p["amplitude"]["codes"], p["amplitude"]["amp_v"] = [0, 63], [pl.amp, pl.amp]  # hold the amplitude
    f_ref = f_free(pl, 16) + pl.f_shift - side * 0.8 * half
    pl.set_reference(f_ref)
    run(pl, 30, inj_en=1)
    st = pl.state
    assert st["locked"]
    assert st["f_osc_hz"] == pytest.approx(f_ref, rel=1e-7)
    # the locked phase of Adler's equation: psi - psi0 = asin(dw / wL) = asin(+-0.8)
    want = math.degrees(math.asin(side * 0.8) + p["injection"]["psi0_rad"])
    assert (st["phase_deg"] - want + 180.0) % 360.0 - 180.0 == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("side", [+1, -1])
def test_does_not_lock_outside_the_lock_range(side):
    p = params()
    pl = Plant(p, seed=2)
    p["amplitude"]["codes"], p["amplitude"]["amp_v"] = [0, 63], [p["injection"]["amp_v"]] * 2
    half = pl.lock_range_hz(32, p["injection"]["amp_v"]) / 2
    f0 = f_free(pl, 16) + pl.f_shift          # injection on moves the oscillator by f_shift
    pl.set_reference(f0 - side * 1.2 * half)
    run(pl, 60, inj_en=1)
    st = pl.state
    assert not st["locked"]
    # pulled toward the reference but beating: the mean frequency lies between the two
    f_mean = st["f_osc_hz"]
    assert abs(f_mean - f0) < 1.2 * half


def test_free_running_frequency_follows_the_bank_law():
    pl = Plant(params(), seed=1)
    run(pl, 2, bank_code=5)
    assert pl.state["f_osc_hz"] == pytest.approx(f_free(pl, 5), rel=1e-9)
    run(pl, 2, bank_code=25)
    assert pl.state["f_osc_hz"] == pytest.approx(f_free(pl, 25), rel=1e-9)
    assert f_free(pl, 5) > f_free(pl, 25)


@pytest.mark.parametrize("offset_codes,want_early", [(-4, 1), (+4, 0), (-1, 1), (+1, 0)])
def test_band_search_sees_the_right_sign(offset_codes, want_early):
    """Injection gated: an oscillator faster than the reference (a lower code) is early."""
    pl = Plant(params(), seed=5)
    near = bank.nearest_code(7.0e9, pl.a, pl.b)
    code = near + offset_codes
    # the reference between the codes near and near +-1, so that +-1 is one whole step off
    f_ref = 0.5 * (f_free(pl, near) + f_free(pl, near + (1 if offset_codes > 0 else -1)))
    f_ref = f_ref if abs(offset_codes) == 1 else 7.0e9
    pl.set_reference(f_ref)
    # a phase-frequency detector reads the phase until the beat has slipped once: half a
    # step (about 18 MHz, 0.56 MHz at the divided clocks) takes some 200 clk_ctl periods
    outs = run(pl, 64 if abs(offset_codes) > 1 else 800, bank_code=code)
    early = sum(o["bb_early"] for o in outs)
    assert all(o["bb_early"] + o["bb_late"] == 1 for o in outs)
    # the blind time after each reset loses edges: right for about 1 - t_blind / T of them
    if want_early:
        assert early >= 0.7 * len(outs)
    else:
        assert early <= 0.3 * len(outs)


def test_locked_decision_is_constant():
    pl = Plant(params(), seed=7)
    near = bank.nearest_code(7.0e9, pl.a, pl.b)
    outs = run(pl, 40, bank_code=near, inj_en=1)[20:]
    assert len({o["bb_early"] for o in outs}) == 1


def test_ref_tick_changes_every_four_comparison_cycles():
    pl = Plant(params(), seed=3)
    near = bank.nearest_code(7.0e9, pl.a, pl.b)
    ticks = [o["ref_tick"] for o in run(pl, 48, bank_code=near, inj_en=1)][16:]
    changes = sum(a != b for a, b in zip(ticks, ticks[1:]))
    # locked: a clk_ctl period is two comparison cycles, a level lasts two periods
    assert changes == len(ticks) // 2 - 1 or changes == len(ticks) // 2


def test_stopped_reference():
    pl = Plant(params(), seed=3)
    near = bank.nearest_code(7.0e9, pl.a, pl.b)
    run(pl, 20, bank_code=near, inj_en=1)
    pl.stop_reference()
    outs = run(pl, 20, bank_code=near, inj_en=1)
    assert len({o["ref_tick"] for o in outs}) == 1
    assert all(o["bb_early"] == 1 and o["bb_late"] == 0 for o in outs[1:])
    assert not pl.state["locked"]
    assert pl.state["f_osc_hz"] == pytest.approx(f_free(pl, near), rel=1e-9)


def test_peak_comparator():
    p = params()
    trip = p["amplitude"]["trip_v"]
    codes = np.arange(64)
    from model import amplitude
    amps = [amplitude.target(c, p["amplitude"]["codes"], p["amplitude"]["amp_v"]) for c in codes]
    lo = max(c for c, a in zip(codes, amps) if a < trip - 0.02)
    hi = min(c for c, a in zip(codes, amps) if a > trip + 0.02)
    pl = Plant(p, seed=1)
    assert run(pl, 30, amp_code=int(hi))[-1]["pk_high"] == 1
    assert run(pl, 30, amp_code=int(lo))[-1]["pk_high"] == 0


def test_monitor_comparator_against_code():
    p = params()
    m = p["monitor"]
    p["quadrature"]["error_deg_at_zero"] = 2.0      # a known error inside the monitor's range
    pl = Plant(p, seed=1)
    # free-running: the quadrature error is error_deg_at_zero; the reading in codes
    err = math.radians(p["quadrature"]["error_deg_at_zero"])
    reading = m["mid_code"] + (m["gain_v_per_rad"] * math.sin(err) + m["offset_v"]) / m["lsb_v"]
    below, above = int(math.floor(reading)) - 1, int(math.ceil(reading)) + 1
    assert run(pl, 10, qmon_en=1, qmon_code=below)[-1]["qmon_high"] == 1
    assert run(pl, 10, qmon_en=1, qmon_code=above)[-1]["qmon_high"] == 0
    # gated off: holds
    assert run(pl, 3, qmon_en=0, qmon_code=below)[-1]["qmon_high"] == 0


def test_bad_inputs_fail():
    pl = Plant(params(), seed=1)
    with pytest.raises(PlantError):
        pl.cycle(bias_en=0, amp_code=40, bank_code=16, inj_code=32, inj_en=0, **IDLE)
    with pytest.raises(PlantError):
        pl.cycle(bias_en=1, amp_code=40, bank_code=32, inj_code=32, inj_en=0, **IDLE)
    with pytest.raises(PlantError):
        pl.cycle(bias_en=1, amp_code=-1, bank_code=3, inj_code=32, inj_en=0, **IDLE)
    p = params()
    p["amplitude"]["codes"], p["amplitude"]["amp_v"] = [10, 40], [0.05, 0.45]   # 0 V below code 9
    with pytest.raises(PlantError):
        Plant(p, seed=1).cycle(bias_en=1, amp_code=5, bank_code=3, inj_code=32, inj_en=0, **IDLE)


def test_missing_and_garbled_parameter_files(tmp_path):
    with pytest.raises(ParamError):
        load_params("tt", folder=tmp_path)
    with pytest.raises(ParamError):
        load_params("nokit")
    src = load_params.__module__  # noqa: F841
    from model.params import path_for
    shutil.copy(path_for("tt"), tmp_path / "tt.toml")
    assert load_params("tt", folder=tmp_path)["bank"]["codes"]
    text = (tmp_path / "tt.toml").read_text()
    (tmp_path / "tt.toml").write_text(text.replace("[pfd]", "[pfd\n"))
    with pytest.raises(ParamError):
        load_params("tt", folder=tmp_path)
    (tmp_path / "tt.toml").write_text(text.replace("lock_range_hz", "lock_rang_hz"))
    with pytest.raises(ParamError):
        load_params("tt", folder=tmp_path)
    (tmp_path / "tt.toml").write_text(text.replace("trip_v = ", "trip_v = \"x\" #"))
    with pytest.raises(ParamError):
        load_params("tt", folder=tmp_path)


# --- the phase sampler's code (osc_ph) --------------------------------------------------------

STATE = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}      # Gray code to the divide-by-2 state


def gray_steps(codes):
    """Signed steps between consecutive codes: +1, -1, 0, or 2 (a jump)."""
    out = []
    for a, b in zip(codes, codes[1:]):
        out.append({0: 0, 1: 1, 2: 2, 3: -1}[(STATE[b] - STATE[a]) % 4])
    return out


@pytest.mark.parametrize("sign", [+1, -1])
def test_phase_code_steps_half_a_cycle_in_gray_order(sign):
    """Injection off, the reference 1/1280 of the oscillator below (sign +1: the oscillator
    fast) or above it: the phase moves 128 x 1/1280 = 0.1 half oscillator cycles a clk_ctl
    period, so 200 periods give 20 steps, each +1 (fast) or -1 (slow) in the order 00 01 11 10."""
    pl = Plant(params(), seed=4)
    f_osc = f_free(pl, 16)
    pl.set_reference(f_osc * (1.0 - sign / 1280.0))
    codes = [o["osc_ph"] for o in run(pl, 202)][1:]   # the first: the flop before any sample
    assert set(codes) <= set(STATE)
    steps = [s for s in gray_steps(codes) if s != 0]
    assert set(steps) == {sign}
    assert 19 <= len(steps) <= 21


def test_phase_code_holds_when_locked_at_the_state_of_its_phase():
    """Locked, the code holds the divide-by-2 state of (S1) for the locked phase; which of the
    four depends on the seed (the chains' starting states)."""
    seen = set()
    for seed in range(1, 13):
        pl = Plant(params(), seed=seed)
        near = bank.nearest_code(7.0e9, pl.a, pl.b)
        codes = [o["osc_ph"] for o in run(pl, 40, bank_code=near, inj_en=1)][20:]
        assert pl.state["locked"]
        assert len(set(codes)) == 1
        psi = pl.phi - pl.phi_ref        # unwrapped: the state repeats every 2 cycles (4 pi)
        assert STATE[codes[0]] == math.floor((psi + pl.ref_off) / math.pi) % 4
        seen.add(codes[0])
    assert len(seen) >= 3


def test_phase_code_holds_when_the_reference_stops():
    pl = Plant(params(), seed=3)
    pl.set_reference(f_free(pl, 16) * (1.0 - 1.0 / 300.0))
    run(pl, 10)
    pl.stop_reference()
    codes = [o["osc_ph"] for o in run(pl, 20)]
    assert len(set(codes[1:])) == 1


def test_phase_code_retimed_from_the_latest_sample_old_enough():
    """The retiming flop at time t takes the sample of the latest reference edge at least
    SA_DELAY_S before t."""
    from model.plant import SA_DELAY_S
    pl = Plant(params(), seed=1)
    pl._ph_samples = [(1.0e-9, 1), (5.0e-9, 2), (9.0e-9, 3)]
    assert pl._sampled_state(5.0e-9 + 0.5 * SA_DELAY_S) == 1
    assert pl._sampled_state(5.0e-9 + 1.5 * SA_DELAY_S) == 2
    assert pl._sampled_state(20e-9) == 3


# --- drifts and faults a bench may apply ------------------------------------------------------

def locked_plant(seed=5, n=40):
    pl = Plant(params(), seed=seed)
    near = bank.nearest_code(7.0e9, pl.a, pl.b)
    outs = run(pl, n, bank_code=near, inj_en=1)
    assert pl.state["locked"]
    return pl, near, outs


def test_sampler_delay_moves_the_code_by_its_phase():
    """A sampler delay d moves the locked code by floor(w d / pi) states: one oscillator
    period (1 / f) is two states."""
    pl, near, outs = locked_plant()
    k0 = STATE[outs[-1]["osc_ph"]]
    psi = pl.phi - pl.phi_ref
    d = 1.0 / 7.0e9                       # one period: two states
    pl.set_sampler_delay(d)
    codes = [o["osc_ph"] for o in run(pl, 6, bank_code=near, inj_en=1)][2:]
    assert len(set(codes)) == 1
    want = math.floor((psi + pl.ref_off + 2 * math.pi * pl.f_ref * d) / math.pi) % 4
    assert STATE[codes[0]] == want == (k0 + 2) % 4
    with pytest.raises(PlantError):
        pl.set_sampler_delay(float("nan"))


def test_free_shift_moves_the_free_running_frequency():
    pl = Plant(params(), seed=2)
    run(pl, 3)
    f0 = pl.state["f_osc_hz"]
    pl.set_free_shift(-30e6)
    run(pl, 1)
    assert pl.state["f_osc_hz"] == pytest.approx(f0 - 30e6, rel=1e-9)
    with pytest.raises(PlantError):
        pl.set_free_shift(float("inf"))


def test_glitch_reads_one_code_two_states_off():
    pl, near, outs = locked_plant()
    k0 = STATE[outs[-1]["osc_ph"]]
    pl.glitch_phase_sample(1)
    codes = [STATE[o["osc_ph"]] for o in run(pl, 4, bank_code=near, inj_en=1)]
    assert codes == [(k0 + 2) % 4, k0, k0, k0]


def test_edges_together_make_the_decision_dither():
    """A plant whose chain phase puts the locked divided edges together (ref_off_for_edges(0))
    dithers its decision (the detector's resolution, PFD_WINDOW_S); 10 ps apart it holds."""
    for dt, dithers in ((0.0, True), (10e-12, False)):
        pl, near, _ = locked_plant(seed=7)
        x = pl.ref_off_for_edges(dt)
        pl2 = Plant(params(), seed=7)
        pl2.set_chain_phase(x)
        decs = [o["bb_early"] for o in run(pl2, 80, bank_code=near, inj_en=1)][40:]
        assert pl2.state["locked"]
        assert (len(set(decs)) == 2) == dithers


def test_detector_window_decides_by_the_seed_inside_and_by_order_outside():
    from model.pfd import PFD
    p = PFD(0.0, 3.7e-10, 6.6e-10, window_s=1e-12, seed=3)
    t = 1e-9
    got = set()
    for k in range(40):
        p.feed([t], [t + 0.2e-12 * (1 if k % 2 else -1)], t + 2e-9)
        got.add(p.decision_at(t + 1.9e-9))
        t += 5e-9
    assert got == {True, False}
    q = PFD(0.0, 3.7e-10, 6.6e-10, window_s=1e-12, seed=3)
    q.feed([1e-9], [1e-9 + 2e-12], 3e-9)            # the oscillator's edge 2 ps late: late
    assert q.decision_at(2.9e-9) is False
    with pytest.raises(ValueError):
        PFD(0.0, 3.7e-10, 6.6e-10, window_s=-1.0)


def test_stop_inside_a_period():
    """stop_reference(after): the reference runs that far into the next period (its edges and
    ref_tick), then stops; with injection on too, the oscillator then running free."""
    pl = Plant(params(), seed=3)
    run(pl, 4)
    t_per = 64 / pl.state["f_osc_hz"]
    pr0 = pl.phi_ref
    pl.stop_reference(0.5 * t_per)
    run(pl, 1)
    assert pl.ref_on is False
    assert pl.phi_ref - pr0 == pytest.approx(2 * math.pi * pl.f_ref * 0.5 * t_per, rel=1e-9)
    pr1 = pl.phi_ref
    run(pl, 3)
    assert pl.phi_ref == pr1
    pl2 = Plant(params(), seed=3)
    near = bank.nearest_code(7.0e9, pl2.a, pl2.b)
    run(pl2, 30, bank_code=near, inj_en=1)
    assert pl2.state["locked"]
    pr0 = pl2.phi_ref
    pl2.stop_reference(1e-9)
    run(pl2, 1, bank_code=near, inj_en=1)
    assert pl2.ref_on is False and not pl2.state["locked"]
    assert pl2.phi_ref - pr0 == pytest.approx(2 * math.pi * pl2.f_ref * 1e-9, rel=1e-9)
    run(pl2, 2, bank_code=near, inj_en=1)
    # after the stop the oscillator runs free, at its gated law (no clock: no injection)
    assert pl2.state["f_osc_hz"] == pytest.approx(f_free(pl2, near), rel=1e-9)
    with pytest.raises(PlantError):
        pl2.stop_reference(-1.0)


def ref_tick_changes(outs):
    ticks = [o["ref_tick"] for o in outs]
    return sum(a != b for a, b in zip(ticks, ticks[1:]))


def test_reference_chain_counts_on_until_its_gate_holds():
    """After a stop the reference chain counts on at REF_CHAIN_FREE_HZ for chain_gate_s, then
    holds: the count it gains is that rate times the gate time, whatever the seed."""
    from model.plant import REF_CHAIN_FREE_HZ, REF_CHAIN_GATE_S
    for seed in (1, 2, 3):
        pl = Plant(params(), seed=seed)
        run(pl, 10)
        pl.stop_reference()
        outs = run(pl, 30)
        assert pl.chain_extra == pytest.approx(2 * math.pi * REF_CHAIN_FREE_HZ * REF_CHAIN_GATE_S)
        # 17.7 input cycles counted on: at most one level change, in the first period
        assert ref_tick_changes(outs) <= 1 and ref_tick_changes(outs[1:]) == 0
    # a gate of 0: the chain holds at the stop
    pl = Plant(params(), seed=1, chain_gate_s=0.0)
    run(pl, 10)
    pl.stop_reference()
    run(pl, 5)
    assert pl.chain_extra == 0.0


def test_a_reference_chain_that_never_holds_goes_on_counting():
    """chain_gate_s = inf, the chain without its gate: after the stop ref_tick goes on changing
    level at the free-running divider's rate (a level every 128 counts: 14.4 ns, 1.6 clk_ctl
    periods), and the detector goes on getting the chain's edges."""
    from model.plant import REF_CHAIN_FREE_HZ
    pl = Plant(params(), seed=3, chain_gate_s=math.inf)
    run(pl, 10)
    pl.stop_reference()
    outs = run(pl, 40)
    t_run = 40 * 64 / pl.state["f_osc_hz"]
    want = t_run * REF_CHAIN_FREE_HZ / 128
    assert abs(ref_tick_changes(outs) - want) <= 1.5
    # the chain's edges, now faster than the oscillator's, still reach the detector: late
    assert all(o["bb_late"] == 1 for o in outs[1:])


@pytest.mark.parametrize("bad", [-1e-9, float("nan"), "2n"])
def test_the_chain_gate_time_is_checked(bad):
    with pytest.raises(PlantError):
        Plant(params(), seed=1, chain_gate_s=bad)


def test_next_tick_change_is_where_ref_tick_changes():
    """next_tick_change_s: the time of ref_tick's next level change; the period that holds it
    is the first whose output differs."""
    pl = Plant(params(), seed=5)
    run(pl, 3)
    t_call = pl.t
    t_next = pl.next_tick_change_s()
    assert 0 < t_next - t_call <= 128 / pl.f_ref * (1 + 1e-12)   # within one level
    first = run(pl, 1)[0]["ref_tick"]
    outs = [first]
    while pl.t < t_next:
        outs.append(run(pl, 1)[0]["ref_tick"])
    # ref_tick is read at each period's end: the period that ends past t_next shows the change
    assert len(set(outs[:-1])) == 1 and outs[-1] != outs[0]
    pl.stop_reference()
    with pytest.raises(PlantError):
        pl.next_tick_change_s()
