"""Known answers of the logic bench's own measurements (benches/logic/logic_trace.py) and of its
result reading (benches/logic/bench.py): counts on hand-made traces, unequal values in both
orders where a worst is picked, and garbled or missing inputs, which must fail."""
from __future__ import annotations

import json
import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "logic"))

import bench  # noqa: E402
import logic_trace as lt  # noqa: E402


def trace(**cols):
    n = len(next(iter(cols.values())))
    return [{k: v[i] for k, v in cols.items()} for i in range(n)]


def test_cmp_cycles_to_counts_two_a_clk_cycle():
    t = trace(lor=[0, 0, 0, 0, 0, 0, 0, 1, 1, 1], inj_en=[1, 1, 1, 1, 1, 0, 0, 0, 0, 0])
    assert lt.cmp_cycles_to(t, "lor", 2) == 10          # edge 7 from edge 2
    assert lt.cmp_cycles_to(t, "inj_en", 2, level=0) == 6
    assert lt.cmp_cycles_to(t, "lor", 8) == 0
    assert lt.cmp_cycles_to(trace(lor=[0, 0, 0]), "lor", 0) is None


def test_first_high_and_low():
    t = trace(f=[0, 1, 1, 0, 1])
    assert (lt.first_high(t, "f"), lt.first_high(t, "f", 2), lt.first_low(t, "f", 1)) == (1, 2, 3)
    assert lt.first_low(trace(f=[1, 1]), "f") is None


def test_code_changes_from_start():
    t = trace(bank_code=[16, 16, 8, 8, 12, 12], amp_code=[40, 39, 39, 39, 39, 40])
    assert lt.code_changes(t) == 4
    assert lt.code_changes(t, start=3) == 2            # 8 -> 12 at 4, 39 -> 40 at 5
    assert lt.code_changes(t, start=4) == 2            # the value at 3 counts as the one before
    assert lt.code_changes(t, keys=("bank_code",), start=0) == 2


def test_moves_under_injection_counts_only_gated_edges():
    # a change after a cycle with inj_en high counts; one after inj_en low does not
    t = trace(bank_code=[5, 6, 6, 7, 7], inj_en=[0, 0, 1, 0, 0])
    assert lt.moves_under(t) == 1
    t2 = trace(bank_code=[5, 6, 6, 7, 7], inj_en=[1, 0, 0, 0, 0])
    assert lt.moves_under(t2) == 1
    assert lt.moves_under(trace(bank_code=[5, 6, 7], inj_en=[0, 0, 0])) == 0


def test_moves_from_wait_counts_the_wait_and_injection():
    # inj_en rises at row 6; with wait 3 WAIT_INJ began at row 3: changes on the edges of rows
    # 4 to 9 (the edge after the last injected row 8) count, those at rows 2, 3 and 10 do not
    t = trace(bank_code=[1, 1, 2, 3, 4, 4, 5, 5, 5, 6, 7],
              inj_en=[0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 0])
    assert lt.moves_from_wait(t, 3) == 3          # rows 4, 6, 9
    assert lt.moves_from_wait(t, 0) == 1          # row 9: the edges after injected rows alone
    assert lt.moves_from_wait(t, 0) == lt.moves_under(t)
    assert lt.moves_from_wait(t, 5) == 5          # from row 2 on: rows 2, 3, 4, 6, 9
    # a run starting at row 0 counts from its start; two runs each with their wait
    t2 = trace(bank_code=[1, 2, 2, 3, 3, 3, 4, 4], inj_en=[1, 1, 0, 0, 0, 1, 0, 0])
    assert lt.moves_from_wait(t2, 2) == 2         # row 1; rows 4 to 6: row 6
    assert lt.moves_from_wait(trace(bank_code=[3, 3, 4], inj_en=[0, 0, 0]), 8) == 0


@pytest.mark.parametrize("wait", [-1, 1.5, True, "8"])
def test_moves_from_wait_rejects_bad_wait(wait):
    with pytest.raises(lt.TraceError):
        lt.moves_from_wait(trace(bank_code=[1, 2], inj_en=[0, 1]), wait)


def test_both_high_and_high_cycles():
    t = trace(inj_en=[1, 1, 0, 1], lor=[0, 1, 1, 1])
    assert lt.both_high(t, "inj_en", "lor") == 2
    assert lt.high_cycles(t, "lor", 2) == 2


FREQ = [7.5e9 - 35e6 * c for c in range(32)]   # falling 35 MHz a code


@pytest.mark.parametrize("f_ref, code", [(7.0e9, 14), (7.49e9, 0), (6.42e9, 30), (7.0001e9, 14),
                                         (6.97e9, 15)])
def test_expected_band_code(f_ref, code):
    # f(14) = 7.010 GHz, f(15) = 6.975 GHz
    assert lt.expected_band_code(FREQ, f_ref) == code


@pytest.mark.parametrize("f_ref", [7.6e9, 6.3e9])
def test_expected_band_code_outside_is_none(f_ref):
    assert lt.expected_band_code(FREQ, f_ref) is None


@pytest.mark.parametrize("freq", [FREQ[:31], FREQ[:5] + [FREQ[6]] + FREQ[5:6] + FREQ[7:]])
def test_expected_band_code_garbled(freq):
    with pytest.raises(lt.TraceError):
        lt.expected_band_code(freq, 7.0e9)


def test_spi_frame_bits_known_frame():
    bits = lt.spi_frame_bits(True, 0x0C, 0x28)
    assert bits == [1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0]
    assert lt.bits_value(bits[8:]) == 0x28
    assert lt.bits_value(bits[1:8]) == 0x0C
    assert lt.spi_frame_bits(False, 0x01, 0)[:8] == [0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("addr, data", [(128, 0), (-1, 0), (0, 256), (0, -1), (1.0, 0)])
def test_spi_frame_bits_rejects(addr, data):
    with pytest.raises(lt.TraceError):
        lt.spi_frame_bits(True, addr, data)


@pytest.mark.parametrize("bad", [[], [{"lor": 0}, {}], [{"lor": 2}], [{"lor": "1"}],
                                 [{"lor": True}], "lor"])
def test_garbled_trace_fails(bad):
    with pytest.raises(lt.TraceError):
        lt.first_high(bad, "lor")


def test_start_outside_trace_fails():
    with pytest.raises(lt.TraceError):
        lt.cmp_cycles_to(trace(lor=[0, 1]), "lor", 2)


def test_lor_figures_worst_in_both_orders():
    a = dict(lor=10, gate=8, changes=0)
    b = dict(lor=14, gate=12, changes=1)
    want = dict(lor_cycles=14, lor_gate_cycles=12, lor_code_changes=1)
    assert lt.lor_figures([a, b]) == want
    assert lt.lor_figures([b, a]) == want


def test_lor_figures_take_fractional_counts_from_stops_inside_a_period():
    a = dict(lor=14.163, gate=13.609, changes=0)
    b = dict(lor=10.25, gate=14, changes=0)
    want = dict(lor_cycles=14.163, lor_gate_cycles=14, lor_code_changes=0)
    assert lt.lor_figures([a, b]) == want
    assert lt.lor_figures([b, a]) == want
    for bad in (dict(lor=float("nan"), gate=0, changes=0), dict(lor=1.5, gate=-0.5, changes=0),
                dict(lor=2, gate=2, changes=0.5), dict(lor=True, gate=2, changes=0)):
        with pytest.raises(lt.TraceError):
            lt.lor_figures([a, bad])


def test_lor_figures_missing_count_prints_nothing():
    assert lt.lor_figures([dict(lor=10, gate=8, changes=0), dict(lor=None, gate=0, changes=0)]) is None
    assert lt.lor_figures([]) is None
    with pytest.raises(lt.TraceError):
        lt.lor_figures([dict(lor=-1, gate=0, changes=0)])


def test_flag_time_figures_worst_and_distribution_in_both_orders():
    want = dict(locked_runs=4, locked_flag_missing=0, locked_flag_cmp_min=20,
                locked_flag_cmp_max=24, locked_flag_at_20_cmp=2, locked_flag_at_22_cmp=1,
                locked_flag_at_24_cmp=1)
    assert lt.flag_time_figures([20, 24, 20, 22], "locked") == want
    assert lt.flag_time_figures([22, 20, 24, 20], "locked") == want


def test_flag_time_figures_missing_flag_gives_no_worst():
    f = lt.flag_time_figures([20, None, 22], "locked")
    assert f == dict(locked_runs=3, locked_flag_missing=1)


@pytest.mark.parametrize("bad", [[], [20, -2], [20, 21.0], [True], ["20"]])
def test_flag_time_figures_rejects(bad):
    with pytest.raises(lt.TraceError):
        lt.flag_time_figures(bad, "locked")


def test_monitor_reading_bounds_known_answers():
    # no error: 63 or 62, one more code either way
    assert lt.monitor_reading_bounds(0.0, 0.08, 0.001) == (61, 64)
    # sin(e) gain / lsb = 2 codes of product: 2 x 2 = 4 more in the sum, and the sign follows e
    e = math.degrees(math.asin(2 * 0.001 / 0.08))
    assert lt.monitor_reading_bounds(e, 0.08, 0.001) == (65, 68)
    assert lt.monitor_reading_bounds(-e, 0.08, 0.001) == (57, 60)


@pytest.mark.parametrize("args", [(float("nan"), 0.08, 0.001), (0.0, 0.0, 0.001),
                                  (0.0, 0.08, -1.0), ("1", 0.08, 0.001), (0.0, None, 0.001)])
def test_monitor_reading_bounds_rejects(args):
    with pytest.raises(lt.TraceError):
        lt.monitor_reading_bounds(*args)


# --- bench.py: reading the reset test and the cases' results -------------------------------

RESET_OK = "PASS: a\nPASS: b\nPASS: c\nreset_unknown_outputs = 0\nRESULT tb_reset failures = 0 checks = 3\n"


def test_parse_reset_known_text():
    assert bench.parse_reset(RESET_OK) == dict(unknown=0, failures=0, checks=3)
    text = RESET_OK.replace("outputs = 0", "outputs = 3").replace("failures = 0", "failures = 2")
    assert bench.parse_reset(text)["unknown"] == 3


@pytest.mark.parametrize("text, rc", [(RESET_OK, 1), ("PASS: a\n", 0),
                                      (RESET_OK.replace("reset_unknown_outputs = 0\n", ""), 0),
                                      (RESET_OK.replace("= 0\nRESULT", "= x\nRESULT"), 0)])
def test_parse_reset_rejects(text, rc):
    with pytest.raises(bench.BenchFailed):
        bench.parse_reset(text, rc)


def write_results(folder, cases, fails=()):
    folder.mkdir(parents=True, exist_ok=True)
    for c in cases:
        items = [dict(case=c, ok=True, what="x"), dict(case=c, ok=c not in fails, what="y")]
        (folder / f"{c}.json").write_text(json.dumps(dict(case=c, checks=items,
                                                         figures={f"{c}_fig": 1})))


def test_read_results_counts_failures_and_missing(tmp_path):
    write_results(tmp_path, bench.CASES[:-1], fails=("no_lock", "spi"))
    res = bench.read_results(tmp_path)
    # one failed check in no_lock (spi is the missing case) and one for the missing case
    assert res["failures"] == 2 and res["missing"] == [bench.CASES[-1]]
    assert res["checks"] == 2 * (len(bench.CASES) - 1)
    assert res["figures"]["cold_start_fig"] == 1


def test_read_results_all_pass(tmp_path):
    write_results(tmp_path, bench.CASES)
    res = bench.read_results(tmp_path)
    assert res["failures"] == 0 and res["checks"] == 2 * len(bench.CASES)


def test_read_results_crashed_case_counts(tmp_path):
    write_results(tmp_path, bench.CASES)
    xml = tmp_path / "r.xml"
    xml.write_text('<testsuites><testsuite><testcase name="no_lock"><failure/></testcase>'
                   '<testcase name="spi"/></testsuite></testsuites>')
    res = bench.read_results(tmp_path, xml)
    assert res["failures"] == 1 and res["crashed"] == ["no_lock"]


def test_read_results_garbled_or_no_xml(tmp_path):
    write_results(tmp_path, bench.CASES)
    (tmp_path / "spi.json").write_text("{not json")
    with pytest.raises(bench.BenchFailed):
        bench.read_results(tmp_path)
    write_results(tmp_path, bench.CASES)
    with pytest.raises(bench.BenchFailed):
        bench.read_results(tmp_path, tmp_path / "none.xml")


def test_read_results_listed_miss_is_apart_from_failures(tmp_path):
    write_results(tmp_path, bench.CASES)
    items = [dict(case="no_lock", ok=True, what="a"), dict(case="no_lock", ok=False, what="b"),
             dict(case="no_lock", ok=False, what="c", listed=True),
             dict(case="no_lock", ok=True, what="d", listed=True)]
    (tmp_path / "no_lock.json").write_text(json.dumps(dict(case="no_lock", checks=items, figures={})))
    res = bench.read_results(tmp_path)
    assert (res["failures"], res["listed_misses"]) == (1, 1)
    assert "MISS: no_lock: c" in res["lines"] and "FAIL: no_lock: b" in res["lines"]
    assert "PASS: no_lock: d" in res["lines"]


@pytest.mark.parametrize("item", [dict(ok="yes", what="x"), dict(ok=False, what="x", listed=1),
                                  dict(what="x"), dict(ok=True)])
def test_read_results_garbled_check_fails(tmp_path, item):
    write_results(tmp_path, bench.CASES)
    (tmp_path / "spi.json").write_text(json.dumps(dict(case="spi", checks=[item], figures={})))
    with pytest.raises(bench.BenchFailed):
        bench.read_results(tmp_path)


def test_read_results_of_some_cases(tmp_path):
    write_results(tmp_path, ["spi", "no_lock"], fails=("spi",))
    res = bench.read_results(tmp_path, cases=["spi", "no_lock"])
    assert (res["failures"], res["missing"]) == (1, [])
    assert bench.read_results(tmp_path, cases=["spi", "cold_start"])["missing"] == ["cold_start"]


def test_result_word():
    assert lt.result_word(dict(ok=True)) == "PASS"
    assert lt.result_word(dict(ok=False)) == "FAIL"
    assert lt.result_word(dict(ok=False, listed=True)) == "MISS"
    assert lt.result_word(dict(ok=True, listed=True)) == "PASS"
    with pytest.raises(lt.TraceError):
        lt.result_word(dict(ok=1))


def test_gate_run_refuses_a_missing_netlist_or_cell_models(tmp_path, monkeypatch):
    with pytest.raises(bench.BenchFailed, match="no netlist"):
        bench.gate_case(tmp_path, tmp_path / "none.v", tmp_path / "x.vcd")
    net = tmp_path / "net.v"
    net.write_text("module iresclk_ctrl; endmodule\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(bench.BenchFailed, match="cell model"):
        bench.gate_case(tmp_path, net, tmp_path / "x.vcd")


def test_case_with_no_check_fails(tmp_path):
    write_results(tmp_path, bench.CASES)
    (tmp_path / "spi.json").write_text(json.dumps(dict(case="spi", checks=[], figures={})))
    assert bench.read_results(tmp_path)["failures"] == 1


# --- the lock flag sweep's summary (bench.nolock_summary) -----------------------------------

def sweep_row(kind, lock_cmp, high, locked_end=0, ever=0):
    return dict(kind=kind, seed=1, side=1, lock_cmp=lock_cmp, lock_high_cmp=high, lol_cmp=None,
                plant_locked_end=locked_end, plant_ever_locked=ever)


def test_nolock_summary_known_answers():
    rows = [sweep_row("no_lock", 28, 110), sweep_row("no_lock", None, 0),
            sweep_row("no_lock", 28, 76), sweep_row("lock", 30, 370, 1, 1),
            sweep_row("lock", 28, 372, 1, 1), sweep_row("lock", None, 0, 0, 1)]
    s = bench.nolock_summary(rows, 3)
    assert s["sweep_nolock_flag_rose"] == 2
    assert s["sweep_nolock_flag_high_cmp_max"] == 110
    assert s["sweep_nolock_plant_locked"] == 0
    assert s["sweep_lock_plant_not_locked"] == 1
    assert s["sweep_lock_flag_missing"] == 1
    assert (s["sweep_lock_flag_cmp_min"], s["sweep_lock_flag_cmp_max"]) == (28, 30)
    # the worst in the other order
    rows[0]["lock_high_cmp"], rows[2]["lock_high_cmp"] = 76, 110
    assert bench.nolock_summary(rows, 3)["sweep_nolock_flag_high_cmp_max"] == 110


def test_nolock_summary_missing_or_garbled_fails():
    rows = [sweep_row("no_lock", 28, 110), sweep_row("lock", 28, 372, 1, 1)]
    with pytest.raises(bench.BenchFailed):
        bench.nolock_summary(rows, 2)
    del rows[0]["lock_high_cmp"]
    with pytest.raises(bench.BenchFailed):
        bench.nolock_summary(rows, 1)


# --- the loss-of-reference sweep's summary (bench.lor_summary) ------------------------------

def lor_row(d, changes, after, lor=12):
    return dict(offset=0, lor=lor, changes=changes, code_after=after, stop_from_step=d,
                step_edge=100, code_without_stop=13, code_before_step=12)


def test_lor_summary_steps_known_answers():
    rows = [lor_row(d, 1 if d in (-2, -1, 0) else 0, 13 if d in (-2, -1, 0) else 12)
            for d in range(-5, 2)]
    rows[3]["lor"] = 10
    s = bench.lor_summary(rows, 1, "steps")
    assert s == dict(sweep_steps=1, sweep_steps_landed_as_without_stop=3,
                     sweep_step_offsets_with_changes="-2,-1,+0", sweep_stops=7,
                     sweep_lor_cycles_max=12, sweep_code_changes=3, sweep_stops_with_changes=3)
    # a stop that moved the code elsewhere is not counted as landing as without a stop
    rows[4]["code_after"] = 11
    assert bench.lor_summary(rows, 1, "steps")["sweep_steps_landed_as_without_stop"] == 2
    # the worst lor in both orders
    rows[0]["lor"] = 14
    assert bench.lor_summary(rows, 1, "steps")["sweep_lor_cycles_max"] == 14
    assert bench.lor_summary(rows[::-1], 1, "steps")["sweep_lor_cycles_max"] == 14


def test_lor_summary_spread_and_bad_rows():
    rows = [lor_row(0, 0, 12), lor_row(0, 2, 12, lor=10)]
    s = bench.lor_summary(rows, 2)
    assert (s["sweep_stops"], s["sweep_code_changes"], s["sweep_stops_with_changes"]) == (2, 2, 1)
    with pytest.raises(bench.BenchFailed):
        bench.lor_summary(rows, 3)                       # a stop missing
    with pytest.raises(bench.BenchFailed):
        bench.lor_summary([lor_row(0, 0, 12, lor=None)], 1)   # no lor
    del rows[0]["changes"]
    with pytest.raises(bench.BenchFailed):
        bench.lor_summary(rows, 2)                       # garbled


# --- the phase sampler's code and the mean offset (logic_trace) ------------------------------

def test_gray_travel_known_answers():
    # 00 01 11 10 00: +4 net; then back 10 11: -2; a jump 11 -> 00
    t = trace(osc_ph=[0b00, 0b01, 0b11, 0b10, 0b00, 0b10, 0b11, 0b00])
    tr = lt.gray_travel(t)
    assert tr == dict(net=2, span=4, jumps=1)
    assert lt.gray_travel(t, 4) == dict(net=-2, span=2, jumps=1)
    with pytest.raises(lt.TraceError):
        lt.gray_travel(trace(osc_ph=[0, 4]))
    with pytest.raises(lt.TraceError):
        lt.gray_travel(trace(osc_ph=[0, 1]), 5)


def test_mean_offset_is_the_mean_over_periods():
    # two periods of 64 cycles at 7.0 and 7.1 GHz: 128 cycles in 64/7.0 + 64/7.1 ns
    t = trace(f_osc_hz=[7.0e9, 7.1e9])
    want = 2 / (1 / 7.0e9 + 1 / 7.1e9) - 7.0e9
    assert lt.mean_offset_hz(t, 0, 7.0e9) == pytest.approx(want, rel=1e-12)
    assert lt.mean_offset_hz(t, 1, 7.0e9) == pytest.approx(0.1e9, rel=1e-9)
    with pytest.raises(lt.TraceError):
        lt.mean_offset_hz(trace(f_osc_hz=[7e9, float("nan")]), 0, 7e9)


# --- the seeded-start counts (benches/logic/starts.py) ---------------------------------------

import starts  # noqa: E402


def starts_text(runs, n=None):
    lines = [f"run {i} inj_ok {r[0]} lock_first {r[1]} lock_rows {r[2]} lol_first {r[3]} "
             f"lock_last {r[4]}" for i, r in enumerate(runs)]
    return "\n".join(lines + [f"tb_starts done {len(runs) if n is None else n}"]) + "\n"


def test_starts_parse_and_good_lock():
    run = starts.RUN
    text = starts_text([(1, 11, run - 11, -1, 1), (1, 16, run - 16, -1, 1),
                        (1, 11, 5, 20, 0), (1, -1, 0, 9, 0)])
    rs = starts.parse(text, 4)
    assert [starts.good_lock(r) for r in rs] == [True, False, False, False]
    # the flag at 15 samples (30 comparison cycles) is still good; one row short is not
    assert starts.good_lock(dict(lock_first=15, lock_rows=run - 15, lol_first=-1, lock_last=1))
    assert not starts.good_lock(dict(lock_first=11, lock_rows=run - 12, lol_first=-1, lock_last=1))


@pytest.mark.parametrize("text", [
    "run 0 inj_ok 1 lock_first 11 lock_rows 25 lol_first -1 lock_last 1\n",        # no done line
    "run 0 inj_ok 0 lock_first 11 lock_rows 25 lol_first -1 lock_last 1\ntb_starts done 1\n",
    "run 1 inj_ok 1 lock_first 11 lock_rows 25 lol_first -1 lock_last 1\ntb_starts done 1\n",
    "run 0 inj_ok 1 lock_first x lock_rows 25 lol_first -1 lock_last 1\ntb_starts done 1\n",
])
def test_starts_parse_rejects(text):
    with pytest.raises(starts.StartsError):
        starts.parse(text, 1)


def test_starts_figure_names():
    assert starts.figure_name(0.98, +1) == "starts_98pct_of_edge_above_flag_dropped"
    assert starts.figure_name(1.02, -1) == "starts_2pct_beyond_edge_below_flag_rose"


def test_start_counts_need_the_no_lock_figures(tmp_path):
    with pytest.raises(bench.BenchFailed):
        bench.start_counts(tmp_path, {"held_bank_code": 13})


def test_lor_summary_window_counts_twenty_a_step():
    rows = [dict(lor_row(d, 1 if (d, f) == (-1, 0.5) else 0, 13 if (d, f) == (-1, 0.5) else 12),
                 stop_fraction=f, steps_on_decisions_after_stop=int((d, f) == (-1, 0.5)))
            for d in range(-4, 1) for f in (0.0, 0.25, 0.5, 0.75)]
    s = bench.lor_summary(rows, 1, "window")
    assert (s["sweep_stops"], s["sweep_stops_with_changes"],
            s["sweep_steps_landed_as_without_stop"],
            s["sweep_steps_on_decisions_after_stop"]) == (20, 1, 1, 1)
    with pytest.raises(bench.BenchFailed):
        bench.lor_summary(rows[:-1], 1, "window")
    with pytest.raises(bench.BenchFailed):
        bench.lor_summary(rows, 1, "sideways")
