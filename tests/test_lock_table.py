"""The lock-run table generator: a summary's figures, failing figures, a failed run, a missing
folder, a garbled summary."""
import json

import lock_table


def _summary(**kw):
    s = dict(corner="slow", preset=-1, band_search_code=7, preset_code=6, amp_code=55,
             start_error_deg=-134.96, cycles_to_lock=4, settled=True, cycles_to_flag=61,
             flag_up=False, cycles_run=60, core_minutes=9.04, source="schematic",
             runs=[{}, {}], tail=dict(spur_dbc=-52.345, total_mw=27.126, quadrature_error_deg=4.567))
    s.update(kw)
    return s


def test_row_reads_the_summary(tmp_path):
    d = tmp_path / "run1"
    d.mkdir()
    (d / "lock_summary.json").write_text(json.dumps(_summary()))
    r = lock_table.row(d)
    assert ("| run1 | slow | -1 | 7 | 6 | 55 | -135.0 (after 1 rerun) | 4 | 61 (flag not up: fails) "
            "| -52.3 | 27.13 | 4.57 | 60 | 9.0 | schematic |") == r
    assert r.count("|") == lock_table.HEAD.count("|")


def test_row_tells_a_run_made_again_for_its_aim_from_a_rerun(tmp_path):
    d = tmp_path / "run4"
    d.mkdir()
    (d / "lock_summary.json").write_text(json.dumps(_summary(runs=[{"made_again": True}, {}])))
    assert "| -135.0 (1 made again for its aim) |" in lock_table.row(d)
    (d / "lock_summary.json").write_text(json.dumps(_summary(runs=[{"made_again": True}, {}, {}])))
    assert "| -135.0 (1 made again for its aim, after 1 rerun) |" in lock_table.row(d)


def test_row_of_an_unsettled_run_has_no_tail(tmp_path):
    d = tmp_path / "run3"
    d.mkdir()
    (d / "lock_summary.json").write_text(json.dumps(_summary(settled=False, cycles_to_lock=61, tail=None)))
    r = lock_table.row(d)
    assert "| 61 (not settled: fails) |" in r and "| - | - | - |" in r


def test_failed_run_missing_folder_and_garbled_summary(tmp_path, capsys):
    d = tmp_path / "run2"
    d.mkdir()
    assert "failed" in lock_table.row(d)
    assert lock_table.row(d).count("|") == lock_table.HEAD.count("|")
    assert lock_table.main([str(tmp_path / "none")]) == 1
    assert lock_table.main([]) == 2
    (d / "lock_summary.json").write_text(json.dumps({"corner": "tt"}))
    assert lock_table.main([str(d)]) == 1


def test_start_row_reads_the_release_pull_and_sidebands(tmp_path):
    d = tmp_path / "run5"
    d.mkdir()
    s = _summary(runs=[{"made_again": True},
                       {"release": "first", "edges_waited": 1, "clock_phase_deg": 262.5,
                        "predicted_error_deg": 138.7}],
                 flag_held=8.04, preset_check={"off_steps": -0.18},
                 gated_pull={"14": {"peak_mhz": 0.838}, "13": {"peak_mhz": 0.858}},
                 tail=dict(half_rate_dbc=-70.81, logic_load_mw=2.8796))
    (d / "lock_summary.json").write_text(json.dumps(s))
    r = lock_table.start_row(d)
    assert r == ("| run5 | slow | -1 | first edge, 1 waited, 1 made again | 262.5 | 138.7 / -135.0 | "
                 "8.0 | -0.18 | 13: 0.86; 14: 0.84 | -70.8 | 2.880 |")
    assert r.count("|") == lock_table.START_HEAD.count("|")
    assert "failed" in lock_table.start_row(tmp_path)
