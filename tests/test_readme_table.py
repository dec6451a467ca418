"""benches/readme_table.py: the README's table from a sign-off run's values.csv."""
import pytest

import readme_table


def write_values(tmp_path, lines):
    d = tmp_path / "spec"
    d.mkdir()
    (d / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return tmp_path


def test_worst_per_corner_and_status(tmp_path):
    build = write_values(tmp_path, [
        "lock_time,tt preset=-1,2.0,cycles,schematic",
        "lock_time,tt preset=1,3.0,cycles,schematic",
        "lock_time,slow preset=-1,31.0,cycles,schematic",
        "bank_low_spare,fast,2.0,codes,schematic",
    ])
    out = {ln.split(" | ")[0].strip("| "): ln for ln in readme_table.rows(build)}
    assert "| 3 (2) / 31 / - cycles |" in out["lock_time"]
    assert "**unmet**" in out["lock_time"]          # 31 > 30 at slow
    assert "| - / - / 2 codes |" in out["bank_low_spare"]
    assert "| met |" in out["bank_low_spare"]       # at least 1
    assert "not measured" in out["quadrature_error"]


def test_missing_values_fails(tmp_path):
    with pytest.raises(SystemExit):
        readme_table.rows(tmp_path)


def test_extracted_cells_named_in_source(tmp_path):
    build = write_values(tmp_path, ["bank_low_spare,tt,12.0,codes,schematic",
                                    "monitor_accuracy,tt,0.8,deg,schematic"])
    cfg = tmp_path / "cfg.toml"
    cfg.write_text('[[cell]]\nname = "cap_bank"\nlayout = "x.gds"\n'
                   '[[bench]]\nname = "bank"\ncell = ["qosc", "cap_bank"]\n'
                   '[[bench]]\nname = "monitor"\ncell = ["qmon_mixer"]\n')
    out = {ln.split(" | ")[0].strip("| "): ln for ln in readme_table.rows(build, cfg)}
    assert out["bank_low_spare"].endswith("| schematic; cap_bank extracted |")
    assert out["monitor_accuracy"].endswith("| schematic |")


def test_goal_line_takes_signoff_verdict(tmp_path):
    import json
    build = write_values(tmp_path, ["power,tt preset=-1,19.48,mW,schematic",
                                    "power,tt preset=1,19.47,mW,schematic",
                                    "logic_power,tt,2.613,mW,routed"])
    (build / "report.json").write_text(json.dumps({"checks": {"goals": {"items": [
        {"name": "total_power_mw", "status": "pass"}]}}}))
    goal = [ln for ln in readme_table.rows(build) if ln.startswith("| goal ")]
    assert len(goal) == 1
    assert "22.09 = 19.48 (spec.power) + 2.613 (spec.logic_power)" in goal[0]
    assert "| met |" in goal[0]
    (build / "report.json").write_text(json.dumps({"checks": {"goals": {"items": [
        {"name": "total_power_mw", "status": "error", "text": "no figure"}]}}}))
    goal = [ln for ln in readme_table.rows(build) if ln.startswith("| goal ")]
    assert "not judged" in goal[0] and "open:" in goal[0]


def test_goal_without_report_is_not_judged(tmp_path):
    build = write_values(tmp_path, ["power,tt,19.48,mW,schematic"])
    goal = [ln for ln in readme_table.rows(build) if ln.startswith("| goal ")]
    assert "not judged" in goal[0]
