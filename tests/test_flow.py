"""flow/run.py: what it reads from the flow's, the timer's, the DRC's and the LVS's reports."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run as flow_run  # noqa: E402

RDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'M1.j'</name><description>5.16. M1.j: Min. global Metal1 density [%]: 35.00.</description></category>
  <category><name>'M1.b'</name><description>5.16. M1.b: Min. Metal1 space = 0.18 um</description></category>
  <category><name>'M2.k'</name><description>Min. Metal2 coverage ratio for any 800 x 800 um2 chip area</description></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def item(rule):
    return f"  <item><category>'{rule}'</category><cell>iresclk_ctrl</cell></item>"


def write_rdb(tmp_path, rules):
    f = tmp_path / "x_full.lyrdb"
    f.write_text(RDB.format(items="\n".join(item(r) for r in rules)))
    return f


def test_route_count_is_the_last():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_run.route_violations(log) == 0
    assert flow_run.route_violations(log + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.FlowFailed):
        flow_run.route_violations("[INFO DRT-0195] Start detailed routing.\n")


def test_drc_counts_all_but_global_density(tmp_path):
    assert flow_run.count_drc(write_rdb(tmp_path, [])) == (0, 0)
    assert flow_run.count_drc(write_rdb(tmp_path, ["M1.j"])) == (0, 1)
    # a local density window and a spacing error are errors
    assert flow_run.count_drc(write_rdb(tmp_path, ["M1.j", "M1.b", "M2.k", "M1.b"])) == (3, 1)
    # a rule the report does not describe counts as an error
    assert flow_run.count_drc(write_rdb(tmp_path, ["X.a"])) == (1, 0)


@pytest.mark.parametrize("text", [None, "<report-database><items>", "<other/>"])
def test_drc_garbled_or_missing_report_fails(tmp_path, text):
    f = tmp_path / "report.lyrdb"
    if text is not None:
        f.write_text(text)
    with pytest.raises(flow_run.FlowFailed):
        flow_run.count_drc(f)


def test_sta_lines():
    assert flow_run.read_sta("setup_slack_ns 1.5e-9\nhold_slack_ns 2e-11\n") == {
        "setup_slack_ns": 1.5e-9, "hold_slack_ns": 2e-11}
    with pytest.raises(flow_run.FlowFailed):
        flow_run.read_sta("hold_slack_ns\n")
    with pytest.raises(flow_run.FlowFailed):
        flow_run.read_sta("setup_slack_ns INF\n")


def test_unconstrained():
    assert flow_run.unconstrained("") == 0
    assert flow_run.unconstrained("Warning: There are 4 unconstrained endpoints.\n  a/D\n") == 4
    assert flow_run.unconstrained("Warning: There is 1 unconstrained endpoint.\n") == 1


def test_lvs_unreadable_database_fails(tmp_path):
    f = tmp_path / "x.lvsdb"
    f.write_text("not a database\n")
    with pytest.raises(flow_run.FlowFailed):
        flow_run.count_lvs(f)


def test_no_flow_home_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow_run.main(["--workdir", str(tmp_path / "w")]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "FLOW_HOME" in out.err
