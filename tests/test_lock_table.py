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
