"""The bench cost line (benches/cost.py) and its sums (benches/ci_cost.py)."""
import pytest

import ci_cost
import cost


def test_parse_reads_the_last_cost_line():
    text = "# corner tt\nx = 1\n# cost: 12.5 core-seconds (...)\n# cost: 30.0 core-seconds (...)\n"
    assert cost.parse(text) == 30.0


def test_parse_without_a_line_is_none_not_zero():
    assert cost.parse("x = 1\n") is None


def test_parse_garbled_line_raises():
    with pytest.raises(ValueError):
        cost.parse("# cost: many core-seconds\n")


def test_line_is_not_a_figure():
    import spice
    assert spice.figures(cost.line()) == {}


def test_collect_groups_runs_by_bench(tmp_path):
    for run, sec in (("tt", 60.0), ("slow", 120.0)):
        d = tmp_path / "spec" / "osc" / run
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"# cost: {sec} core-seconds (x)\n")
    d = tmp_path / "spec" / "lock" / "tt_preset_1"
    d.mkdir(parents=True)
    (d / "command.log").write_text("cycles_to_lock = 3\n")
    found, missing = ci_cost.collect(tmp_path)
    assert found[("spec", "osc")] == [120.0, 60.0]
    assert missing[("spec", "lock")] == ["spec/lock/tt_preset_1"]
    md = ci_cost.table(found, missing)
    assert "| spec | osc | 2 | 3.0 | 2.0 |  |" in md
    assert "**3.0**" in md


def test_collect_missing_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        ci_cost.collect(tmp_path / "none")


def test_schedule_from_the_run_folders_times(tmp_path):
    import os
    t0 = 1_000_000.0
    for name, start, end in (("spec/lock/tt", 0, 900), ("spec/lock/slow", 0, 960),
                             ("spec/flow/tt", 600, 1000), ("faults/qosc/tt", 1000, 1100)):
        d = tmp_path / name
        d.mkdir(parents=True)
        (d / "command.log.cmd").write_text("cmd\n")
        (d / "command.log").write_text("log\n")
        os.utime(d / "command.log.cmd", (t0 + start, t0 + start))
        os.utime(d / "command.log", (t0 + end, t0 + end))
    runs = ci_cost.spans(tmp_path)
    assert sorted(runs[("spec", "lock")]) == [(t0, t0 + 900), (t0, t0 + 960)]
    md = ci_cost.schedule(runs)
    assert "| spec | lock | 2 | 0.0 | 0.0 | 16.0 | 16.0 |" in md
    assert "| faults | qosc | 1 | 16.7 | 16.7 | 18.3 | 1.7 |" in md
    busy = [float(x) for x in md.splitlines()[-1].split()]
    assert busy[0] == 2.0 and busy[12] == 3.0 and len(busy) == 19
    (tmp_path / "spec/lock/tt/command.log.cmd").unlink()
    with pytest.raises(SystemExit):
        ci_cost.spans(tmp_path)
