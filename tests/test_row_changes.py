"""benches/row_changes.py: old and new worst figures of two runs' values.csv."""
import pytest

import row_changes


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_and_moved(tmp_path):
    old = write(tmp_path / "old.csv", ["lock_time,tt preset=-1,2.0,cycles,schematic",
                                       "lock_time,tt preset=1,3.0,cycles,schematic",
                                       "bank_low_spare,fast,2.0,codes,schematic"])
    new = write(tmp_path / "new.csv", ["lock_time,tt preset=-1,2.0,cycles,schematic",
                                       "lock_time,tt preset=1,3.0,cycles,schematic",
                                       "bank_low_spare,fast,3.0,codes,schematic",
                                       "bank_low_spare,fast,5.0,codes,schematic"])
    out = row_changes.table(old, new)
    assert "| lock_time | tt | 3 | 3 | no |" in out          # the worst of a max row: the largest
    assert "| bank_low_spare | fast | 2 | 3 | yes |" in out   # of a min row: the smallest


def test_garbled_or_missing(tmp_path):
    bad = write(tmp_path / "bad.csv", ["lock_time,tt,notanumber,cycles,schematic"])
    with pytest.raises(SystemExit):
        row_changes.table(bad, bad)
    with pytest.raises(SystemExit):
        row_changes.table(tmp_path / "none.csv", bad)
