"""The lock-run table generator: a summary's figures, a failed run, a missing folder."""
import json

import lock_table


def test_row_reads_the_summary(tmp_path):
    d = tmp_path / "run1"
    d.mkdir()
    (d / "lock_summary.json").write_text(json.dumps(dict(
        corner="slow", preset=-1, nearest_code=7, preset_code=6, start_error_deg=-134.96,
        cycles_to_lock=4, settled=True, cycles_to_flag=31, flag_up=False, source="schematic")))
    r = lock_table.row(d)
    assert "| slow | -1 | 7 | 6 | -135.0 | 4 | 31 (lower bound: flag not up) |" in r


def test_failed_run_and_missing_folder(tmp_path, capsys):
    d = tmp_path / "run2"
    d.mkdir()
    assert "failed" in lock_table.row(d)
    assert lock_table.main([str(tmp_path / "none")]) == 1
    assert lock_table.main([]) == 2
