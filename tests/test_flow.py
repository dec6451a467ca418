"""flow/run.py: what it reads from the flow's, the timer's, the DRC's and the LVS's reports;
flow/unconstrained.tcl, flow/liberty.py, flow/logic_current.py, flow/drc_split.py, the
fill's rules (flow/fill.json, flow/density_fill.tcl) and the front-end fill, and the SDC's
kit-cell figures."""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import drc_split  # noqa: E402
import liberty  # noqa: E402
import logic_current as lc  # noqa: E402
import run as flow_run  # noqa: E402

RDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'AFil.g'</name><description>5.6. AFil.g: Min. global Activ density [%]: 35.00.</description></category>
  <category><name>'GFil.g'</name><description>5.9. GFil.g: Min. global GatPoly density [%]: 15.00.</description></category>
  <category><name>'M1.j'</name><description>5.16. M1.j: Min. global Metal1 density [%]: 35.00.</description></category>
  <category><name>'M1.b'</name><description>5.16. M1.b: Min. Metal1 space = 0.18 um</description></category>
  {antenna}
 </categories>
 <items>
{items}
 </items>
</report-database>
"""
ANTENNA = ("<category><name>'Ant.a'</name><description>7.1 Ant.a</description></category>"
           "<category><name>'Ant.i'</name><description>7.1 Ant.i</description></category>")


def item(rule):
    return f"  <item><category>'{rule}'</category><cell>iresclk_ctrl</cell></item>"


def write_rdb(tmp_path, rules, antenna=ANTENNA):
    f = tmp_path / "x_full.lyrdb"
    f.write_text(RDB.format(items="\n".join(item(r) for r in rules), antenna=antenna))
    return f


def test_route_count_is_the_last():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_run.route_violations(log) == 0
    assert flow_run.route_violations(log + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow_run.FlowFailed):
        flow_run.route_violations("[INFO DRT-0195] Start detailed routing.\n")


def test_drc_counts_every_item(tmp_path):
    """Every item counts, whatever its rule: the front end's and the metals' global density
    minimums as much as a spacing rule; the antenna and density shares inside the count."""
    tmp = tmp_path
    zero = dict(errors=0, antenna=0, density=0, by_rule={})
    assert flow_run.count_drc([write_rdb(tmp, [])]) == zero
    got = flow_run.count_drc([write_rdb(tmp, ["AFil.g", "GFil.g", "M1.j"])])
    assert got == dict(errors=3, antenna=0, density=3, by_rule={"AFil.g": 1, "GFil.g": 1, "M1.j": 1})
    got = flow_run.count_drc([write_rdb(tmp, ["M1.b", "Ant.a", "M1.b", "Ant.i", "AFil.g"])])
    assert got == dict(errors=5, antenna=2, density=1,
                       by_rule={"M1.b": 2, "Ant.a": 1, "Ant.i": 1, "AFil.g": 1})
    # a rule the report does not describe counts as an error
    assert flow_run.count_drc([write_rdb(tmp, ["X.a"])])["errors"] == 1
    assert not hasattr(flow_run, "DRC_APART")


def test_drc_counts_every_report(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    a = write_rdb(tmp_path / "a", ["M1.b", "AFil.g"])
    # the extra rules' parts: no antenna deck of their own
    b = write_rdb(tmp_path / "b", ["M2Fil.b", "M2Fil.b", "LU.a"], antenna="")
    for order in ([a, b], [b, a]):
        got = flow_run.count_drc(order)
        assert (got["errors"], got["antenna"], got["density"]) == (5, 0, 1)
        assert got["by_rule"] == {"M1.b": 1, "AFil.g": 1, "M2Fil.b": 2, "LU.a": 1}
    assert flow_run.report_rules(b) == {"AFil.g", "GFil.g", "M1.j", "M1.b"}


def test_drc_without_the_antenna_deck_fails(tmp_path):
    with pytest.raises(flow_run.FlowFailed, match="antenna"):
        flow_run.count_drc([write_rdb(tmp_path, ["M1.b"], antenna="")])


def test_drc_report_with_no_rule_fails(tmp_path):
    """A report with no rule in it (a deck that computed nothing) is not a clean one."""
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("<report-database><categories></categories><items/></report-database>")
    (tmp_path / "a").mkdir()
    with pytest.raises(flow_run.FlowFailed, match="no rule"):
        flow_run.count_drc([write_rdb(tmp_path / "a", []), empty])
    log = "x : Executing rule M1.a\n"
    with pytest.raises(flow_run.FlowFailed, match="holds no rule"):
        flow_run.check_rules("main", log, empty)


@pytest.mark.parametrize("text", [None, "<report-database><items>", "<other/>"])
def test_drc_garbled_or_missing_report_fails(tmp_path, text):
    f = tmp_path / "report.lyrdb"
    if text is not None:
        f.write_text(text)
    with pytest.raises(flow_run.FlowFailed):
        flow_run.count_drc([write_rdb(tmp_path, []), f])


@pytest.mark.parametrize("cores,shares", [(1, (1, 1)), (2, (2, 1)), (3, (3, 2)), (4, (4, 3)),
                                          (6, (6, 4)), (7, (7, 4)), (12, (12, 4))])
def test_drc_shares(cores, shares):
    assert flow_run.drc_shares(cores) == shares


@pytest.mark.parametrize("name,switches,logs", flow_run.DRC_RUNS)
def test_drc_run_check(tmp_path, name, switches, logs):
    for deck in logs:
        (tmp_path / f"6_final_{flow_run.DESIGN}_{deck}.log").write_text("done\n")
    done = "INFO | Total DRC Run time: 12.0 seconds\n"
    flow_run.check_drc_run(done, tmp_path, "6_final", logs)
    # a deck that failed, an unfinished run, a deck without its log
    with pytest.raises(flow_run.FlowFailed, match="failed deck"):
        flow_run.check_drc_run(f"ERROR | {name} generated an exception: x\n" + done, tmp_path,
                               "6_final", logs)
    with pytest.raises(flow_run.FlowFailed, match="did not finish"):
        flow_run.check_drc_run("INFO | Running checks\n", tmp_path, "6_final", logs)
    (tmp_path / f"6_final_{flow_run.DESIGN}_{logs[0]}.log").unlink()
    with pytest.raises(flow_run.FlowFailed, match=logs[0]):
        flow_run.check_drc_run(done, tmp_path, "6_final", logs)


def test_drc_runs_are_every_deck():
    """Every rule table, the antenna and the density deck, each in one run; the extra rules
    apart (in parts)."""
    switches = [sw for _, sws, _ in flow_run.DRC_RUNS for sw in sws]
    assert "--antenna_only" in switches and "--density_only" in switches
    main = dict((n, sws) for n, sws, _ in flow_run.DRC_RUNS)["main"]
    assert set(main) == {"--disable_extra_rules", "--no_density"}
    assert not any(sw.startswith(("--table", "--no_feol", "--no_beol", "--no_offgrid", "--no_angle",
                                  "--no_recommended", "--precheck")) for sw in switches)


def _cats(tmp_path, rules, items=(), name="r.lyrdb"):
    """A report database with categories `rules` and one item for each of `items`."""
    f = tmp_path / name
    cats = "".join(f"<category><name>'{r}'</name></category>" for r in rules)
    f.write_text(f"<report-database><categories>{cats}</categories><items>"
                 + "".join(item(r) for r in items) + "</items></report-database>")
    return f


STAMP = "2026-12-20 22:03:30 +0000: Memory Usage (417812K) : "


def test_ran_rules():
    log = "".join(STAMP + ln + "\n" for ln in (
        "Starting 5.6 Activ:filler table", "Executing rule AFil.c1", "Executing rule seal.b_psd",
        "Executing rules Ant.b and Ant.e", "Executing rule Padb.f"))
    assert flow_run.ran_rules(log) == ["AFil.c1", "seal.b_psd", "Ant.b", "Ant.e", "Padb.f"]
    assert flow_run.ran_rules(STAMP + "Tiling mode is enabled for Seal.l rule.\n") == []


def test_drc_rules_ran_are_in_the_report(tmp_path):
    """Each rule a deck's log says it ran must be in its report, by its name or its name and
    a suffix, in any case; only the rules that write on a finding alone may be missing."""
    log = "".join(STAMP + f"Executing rule {r}\n" for r in ("NW.b", "seal.b_psd", "MIM.gR", "Seal.l"))
    log += STAMP + "Executing rules Ant.b and Ant.e\n"
    held = _cats(tmp_path, ["NW.b", "Seal.b_psd", "Ant.b_Metal1", "Ant.e_Metal1"])
    flow_run.check_rules("main", log, held)
    # a rule that ran and left no category
    with pytest.raises(flow_run.FlowFailed, match="NW.b"):
        flow_run.check_rules("main", log, _cats(tmp_path, ["Seal.b_psd", "Ant.b_Metal1", "Ant.e_Metal1"],
                                               name="lost.lyrdb"))
    # MIM.gR and Seal.l only in the rule tables' run
    with pytest.raises(flow_run.FlowFailed, match="MIM.gR, Seal.l"):
        flow_run.check_rules("antenna", log, held)
    # a log that names no rule: the deck ran nothing
    with pytest.raises(flow_run.FlowFailed, match="names no rule"):
        flow_run.check_rules("main", STAMP + "Starting IHP-SG13G2 DRC rules.\n", held)
    # a prefix of a rule name is not the rule
    with pytest.raises(flow_run.FlowFailed, match="NW.b1"):
        flow_run.check_rules("main", STAMP + "Executing rule NW.b1\n", held)


def density_log(densities=None, rules=None, drop=()):
    """A density deck's log as the kit's deck writes it: its rules run, then its table."""
    dens = {"Activ": (30.87, 35.0, 55.0), "GatPoly": (19.46, 15.0, None),
            **{f"Metal{n}": (48.0, 35.0, 60.0) for n in range(1, 6)},
            "TopMetal1": (38.4, 25.0, 70.0), "TopMetal2": (37.2, 25.0, 70.0),
            "LBE": (0.0, None, 20.0), **(densities or {})}
    rules = rules if rules is not None else [*flow_run.DENSITY_GLOBAL, *flow_run.DENSITY_LOCAL,
                                             "Slt.i_M1"]
    out = [STAMP + f"Executing rule {r}" for r in rules]
    out += [STAMP + "Total Area     = 82900.81 um^2"]
    for lay, (d, lo, hi) in dens.items():
        if lay in drop:
            continue
        lims = ",  ".join(f"{k} = {v:.2f}%" for k, v in (("Min", lo), ("Max", hi)) if v is not None)
        out += [STAMP + f"{lay:<10s} Area      = 1.00 \u00b5m\u00b2",
                STAMP + f"{lay:<10s} Density % = {d:5.2f}%  [{lims}]", STAMP]
    return "\n".join(out) + "\n"


def test_density_table_against_its_report(tmp_path):
    """The density deck's table in its log: each global rule has an item exactly where its
    layer lies beyond its limit (Activ at 30.87 % below 35 %: AFil.g)."""
    report = _cats(tmp_path, ["AFil.g", "Slt.i_M1"], ["AFil.g"])
    table = flow_run.check_density(density_log(), report)
    assert table["Activ"] == (30.87, 35.0, 55.0)
    assert table["GatPoly"] == (19.46, 15.0, None) and table["LBE"] == (0.0, None, 20.0)
    assert len(table) == 10
    flow_run.check_rules("density", density_log(), report)
    # above a maximum, and below a minimum on a metal
    report = _cats(tmp_path, ["AFil.g", "M5.k", "M2.j", "Slt.i_M1"], ["AFil.g", "M5.k", "M2.j"])
    flow_run.check_density(density_log({"Metal5": (61.2, 35.0, 60.0), "Metal2": (34.1, 35.0, 60.0)}),
                           report)
    # within the table's rounding of its limit: either way
    for items in ([], ["GFil.g"]):
        flow_run.check_density(density_log({"Activ": (40.0, 35.0, 55.0), "GatPoly": (15.0, 15.0, None)}),
                               _cats(tmp_path, ["Slt.i_M1", *items], items))


@pytest.mark.parametrize("case,what", [
    ("lost_item", "disagree on AFil.g"), ("extra_item", "disagree on M3.j"),
    ("no_table", "no density of"), ("no_layer", "no density of TopMetal2"),
    ("rule_not_run", "did not run M4Fil.h"), ("nothing_ran", "did not run AFil.g")])
def test_density_deck_that_computed_nothing_fails(tmp_path, case, what):
    log, items = density_log(), ["AFil.g"]
    if case == "lost_item":
        items = []
    elif case == "extra_item":
        items = ["AFil.g", "M3.j"]
    elif case == "no_table":
        log = log.split(STAMP + "Total Area")[0]
    elif case == "no_layer":
        log = density_log(drop=("TopMetal2",))
    elif case == "rule_not_run":
        log = density_log(rules=[r for r in (*flow_run.DENSITY_GLOBAL, *flow_run.DENSITY_LOCAL)
                                 if r != "M4Fil.h"])
    elif case == "nothing_ran":
        log = density_log(rules=[])
    with pytest.raises(flow_run.FlowFailed, match=what):
        flow_run.check_density(log, _cats(tmp_path, ["Slt.i_M1", *items], items))


def test_density_rules_are_the_decks():
    """The density rules that the bench holds the deck to are the ones the kit's density
    deck runs (its 'Executing rule' lines, the metals' loops written out)."""
    deck = (flow_run.KLAYOUT_TECH / "drc/rule_decks/density.drc").read_text()
    said = set(re.findall(r"Executing rule ([A-Za-z0-9._#{}]+)", deck))
    expand = {"M#{met_no}.j": [f"M{n}.j" for n in range(2, 6)],
              "M#{met_no}.k": [f"M{n}.k" for n in range(2, 6)],
              "M#{metalfiller_no}Fil.h": [f"M{n}Fil.h" for n in range(1, 6)],
              "M#{metalfiller_no}Fil.k": [f"M{n}Fil.k" for n in range(1, 6)],
              "Slt.i_#{met_abbrev}": []}
    names = {r for s in said for r in expand.get(s, [s])}
    assert names == set(flow_run.DENSITY_GLOBAL) | set(flow_run.DENSITY_LOCAL)
    # and the table names each layer that a global rule judges
    for lay, _ in flow_run.DENSITY_GLOBAL.values():
        assert f"log_layer_density(logger, '{lay}'," in deck


def test_sta_lines():
    assert flow_run.read_sta("setup_slack_ns 1.5e-9\nhold_slack_ns 2e-11\n"
                             "unconstrained_endpoints 0\n") == {
        "setup_slack_ns": 1.5e-9, "hold_slack_ns": 2e-11, "unconstrained_endpoints": 0}
    with pytest.raises(flow_run.FlowFailed):
        flow_run.read_sta("hold_slack_ns\n")
    with pytest.raises(flow_run.FlowFailed):
        flow_run.read_sta("setup_slack_ns INF\n")


def test_timing_takes_the_worst_of_every_session():
    a = dict(setup_slack_ns=1.0e-9, hold_slack_ns=0.2e-9, unconstrained_endpoints=0)
    b = dict(setup_slack_ns=2.0e-9, hold_slack_ns=0.1e-9, unconstrained_endpoints=3)
    c = dict(setup_slack_ns=1.5e-9, hold_slack_ns=0.15e-9, unconstrained_endpoints=0)
    for slow, fast in ((a, b), (b, a)):
        t = flow_run.timing({"slow": slow, "fast": fast})
        assert t["setup_slack_ns"] == pytest.approx(1.0)
        assert t["hold_slack_ns"] == pytest.approx(0.1)
        assert t["unconstrained_endpoints"] == 3
    # the sessions with the fill grounded count as much as the flow's own
    worse = dict(c, setup_slack_ns=0.9e-9, hold_slack_ns=0.05e-9)
    for order in (("slow", c), ("slow_fill", worse)), (("slow_fill", worse), ("slow", c)):
        t = flow_run.timing(dict(order))
        assert t["setup_slack_ns"] == pytest.approx(0.9)
        assert t["hold_slack_ns"] == pytest.approx(0.05)


def test_timing_without_the_unconstrained_count_fails():
    a = dict(setup_slack_ns=1.0e-9, hold_slack_ns=0.2e-9, unconstrained_endpoints=0)
    b = dict(setup_slack_ns=2.0e-9, hold_slack_ns=0.1e-9)
    for slow, fast in ((a, b), (b, a)):
        with pytest.raises(flow_run.FlowFailed, match="unconstrained_endpoints"):
            flow_run.timing({"slow": slow, "fast": fast})
    with pytest.raises(flow_run.FlowFailed):
        flow_run.timing({"slow": a, "fast": dict(a, unconstrained_endpoints=1.5)})
    with pytest.raises(flow_run.FlowFailed, match="no timing session"):
        flow_run.timing({})


def _tcl_count(text):
    """flow/unconstrained.tcl in tclsh on a report's text (a script file, so that an error
    ends tclsh with a non-zero exit)."""
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "report.txt").write_text(text)
        script = Path(d) / "count.tcl"
        script.write_text(f"source {{{ROOT / 'flow' / 'unconstrained.tcl'}}}\n"
                          f"set f [open {{{Path(d) / 'report.txt'}}}]\n"
                          "puts [unconstrained_count [read $f]]\n")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


@pytest.mark.parametrize("text,n", [
    ("", 0),
    ("\n", 0),
    ("Warning: There are 2 unconstrained endpoints.\n  a/D\n  b/D\n", 2),
    ("Warning: There is 1 unconstrained endpoint.\n  u_lor.s1/D\n", 1)])
def test_unconstrained_count(text, n):
    p = _tcl_count(text)
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == str(n)


@pytest.mark.parametrize("text", [
    "Warning: There are 3 unconstrained endpoints.\n  a/D\n",
    "Error: no clock\n",
    "There are two unconstrained endpoints.\n  a\n  b\n"])
def test_unconstrained_garbled_report_fails(text):
    p = _tcl_count(text)
    assert p.returncode != 0 and p.stdout.strip() == ""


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


def test_orfs_stages(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "x\nElapsed time: 6:37.02[h:]min:sec. CPU time: user 698.75 sys 2.35 (176%). Peak\n")
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 0:07.91[h:]min:sec. CPU time: user 7.56 sys 0.38 (100%). Peak\n")
    (tmp_path / "4_1_cts.log").write_text("unfinished\n")
    got = flow_run.orfs_stages(tmp_path, 2)
    assert [s["step"] for s in got] == ["1_2_yosys", "5_2_route"]
    assert got[1]["wall_s"] == pytest.approx(397.02)
    assert got[1]["core_s"] == pytest.approx(701.1)


# ----------------------------------------------------------------------------- liberty
LIBERTY = """library (t) {
  time_unit : "1ns";
  cell (c1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("1.0, 2.0", "3.0, 4.0");
        }
        cell_fall (t2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.5", "0.5, 0.5");
        }
        rise_transition (t2) { index_1 ("0.1"); index_2 ("0.01"); values ("0.2"); }
        fall_transition (t2) { index_1 ("0.1"); index_2 ("0.01"); values ("0.1"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (p) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 1", "3, 3"); }
        fall_power (scalar) { values ("2"); }
      }
    }
  }
}
"""


def test_liberty_lookup(tmp_path):
    f = tmp_path / "t.lib"
    f.write_text(LIBERTY)
    d = liberty.delay(f, "c1", "Y", "A", 0.1, 0.01)
    assert d["rise"] == pytest.approx(1.0) and d["fall"] == pytest.approx(0.5)
    assert liberty.delay(f, "c1", "Y", "A", 0.2, 0.02)["rise"] == pytest.approx(2.5)
    # beyond the table: linear from its last two points
    assert liberty.delay(f, "c1", "Y", "A", 0.5, 0.01)["rise"] == pytest.approx(5.0)
    assert liberty.delay(f, "c1", "Y", "A", 0.1, 0.01)["rise_transition"] == pytest.approx(0.2)
    e = liberty.pin_energy(f, "c1", "Y", 0.2, 0.0)
    assert e == dict(rise=pytest.approx(2.0), fall=pytest.approx(2.0))
    assert liberty.pin_energy(f, "c1", "A", 0.2, 0.0) == dict(rise=0.0, fall=0.0)
    for bad in (("c2", "Y", "A"), ("c1", "Z", "A"), ("c1", "Y", "B")):
        with pytest.raises(liberty.LibertyError):
            liberty.delay(f, *bad, 0.1, 0.01)


def test_liberty_garbled_fails(tmp_path):
    f = tmp_path / "bad.lib"
    f.write_text(LIBERTY.replace('values ("1.0, 2.0", "3.0, 4.0");', 'values ("1.0, 2.0");'))
    with pytest.raises(liberty.LibertyError):
        liberty.delay(f, "c1", "Y", "A", 0.1, 0.01)
    f.write_text(LIBERTY[:-4])
    liberty._library.cache_clear()
    with pytest.raises(liberty.LibertyError):
        liberty.cell(f, "c1")


def _sdc_delay(port, which):
    text = (ROOT / "flow" / "iresclk_ctrl.sdc").read_text()
    m = re.search(r"set_input_delay -clock clk_ctl(?: -clock_fall)? -%s ([\d.]+) "
                  r"\[get_ports \{?%s" % (which, re.escape(port)), text)
    assert m, f"no -{which} input delay on {port}"
    return float(m.group(1))


def test_sdc_osc_ph_delay_is_the_kit_flops():
    lib = flow_run.LIB
    s = liberty.delay(lib / "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_dfrbpq_1", "Q", "CLK",
                      0.15, 0.010)
    f = liberty.delay(lib / "sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_dfrbpq_1", "Q", "CLK",
                      0.15, 0.010)
    hi, lo = max(s["rise"], s["fall"]), min(f["rise"], f["fall"])
    assert hi <= _sdc_delay("osc_ph", "max") < hi + 0.0101
    assert lo - 0.0101 < _sdc_delay("osc_ph", "min") <= lo


# ----------------------------------------------------------------------------- logic current
def synthetic_vcd(cycles=100, lock_at=20, lock_off=None, period=9142, toggles=("n1",)):
    """A VCD of iresclk_ctrl's clk (rising at k * period), lock rising at cycle lock_at, and
    nets that toggle once a cycle on the rising edge."""
    ids = {"clk": "!", "lock": '"', **{n: chr(35 + k) for k, n in enumerate(toggles)}}
    head = ["$timescale 1ps $end", "$scope module iresclk_ctrl $end"]
    head += [f"$var wire 1 {i} {n} $end" for n, i in ids.items()]
    head += ["$scope module cell $end", "$var wire 1 % inner $end", "$upscope $end",
             "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars",
             *[f"0{i}" for i in ids.values()], "$end"]
    body, val = [], {n: 0 for n in toggles}
    for k in range(cycles + 1):
        t = k * period
        body.append(f"#{t}")
        body.append(f"1{ids['clk']}")
        if k == lock_at:
            body.append(f"1{ids['lock']}")
        if lock_off is not None and k == lock_off:
            body.append(f"0{ids['lock']}")
        for n in toggles:
            val[n] ^= 1
            body.append(f"{val[n]}{ids[n]}")
        body.append(f"#{t + period // 2}")
        body.append(f"0{ids['clk']}")
    return "\n".join(head + body) + "\n"


def test_locked_window_and_cut():
    text = synthetic_vcd()
    w = lc.locked_window(text)
    # from LOCK_SKIP cycles after lock rises to the end, whole cycles, boundaries between edges
    assert w["cycles"] == 100 - 20 - lc.LOCK_SKIP - 1
    assert w["period"] == pytest.approx(9142)
    assert w["t0"] % 9142 == pytest.approx(9142 * 3 / 4, abs=2)
    cut = lc.cut_vcd(text, w)
    assert "$enddefinitions" in cut and "\n#0\n$dumpvars\n" in cut
    changes = [ln for ln in cut.split("$dumpvars", 1)[1].split("$end", 1)[1].splitlines()
               if ln and not ln.startswith("#")]
    # every cycle of the window: one clk rise and fall, one toggle of n1
    assert sum(1 for ln in changes if ln.endswith("#")) == w["cycles"]
    assert sum(1 for ln in changes if ln.endswith("!")) == 2 * w["cycles"]


@pytest.mark.parametrize("text,what", [
    (synthetic_vcd(lock_at=1000), "lock never rises"),
    (synthetic_vcd(lock_at=20, lock_off=50), "fewer than"),
    (synthetic_vcd(period=8000), "period"),
    (synthetic_vcd().replace("$var wire 1 \" lock $end", ""), "no top-level signal lock"),
    (synthetic_vcd().replace("#9142\n", "#91x42\n"), "unreadable time"),
    (synthetic_vcd().replace("$enddefinitions $end", ""), "enddefinitions"),
    ("", "enddefinitions")])
def test_locked_window_garbled_or_unlocked_fails(text, what):
    with pytest.raises(lc.CurrentFailed, match=what):
        lc.locked_window(text)


def _table(power, pins):
    rows = [f"D\t{power[0]}\t{power[1]}\t{power[2]}\t{sum(power)}",
            f"I\tu1\tc1\t{power[0]}\t{power[1]}\t{power[2]}\t{sum(power)}"]
    rows += [f"P\tu1\t{p}\t{d}\t{a[0]}\t{a[1]}\t{s}\t{s}\t{rate}\t0.5\tvcd"
             for p, d, a, s, rate in pins]
    return "\n".join(rows + ["E"]) + "\n"


def test_waveform_known_answer():
    T = lc.PERIOD_NS
    dt = T / lc.N_ROWS
    n_cycles = 100
    window_s = n_cycles * T * 1e-9
    # one output toggling once a cycle (a rise every other cycle), switching energy only,
    # arriving at 1 ns rising, 5 ns falling, 2 rows wide
    e_cycle = 1e-12                     # J a cycle
    p = e_cycle / (T * 1e-9)
    k0 = 22
    tab = lc.read_table(_table((0.0, p, 0.0), [("Y", "output", ((k0 + 1) * dt, 5.0), 2 * dt, 1 / (T * 1e-9))]))
    i_ma, info = lc.waveform(tab, window_s, energy=lambda *a: 1.0)
    assert sum(i_ma) / len(i_ma) * 1e-3 * lc.VDD == pytest.approx(p, rel=1e-9)
    k = [j for j, v in enumerate(i_ma) if v > 1e-9 * max(i_ma)]
    # all of it in the two rows of the rising transition: none at the falling one
    assert k == [k0, k0 + 1]
    q = e_cycle / lc.VDD
    assert i_ma[k[0]] == pytest.approx(q / 2 / (dt * 1e-9) * 1e3, rel=1e-6)
    lc.check(i_ma, p)
    # internal energy split by the Liberty's weight: three times as much on the falling edge
    tab = lc.read_table(_table((p, 0.0, 0.0), [("Y", "output", (1.0, 5.0), dt / 4, 1 / (T * 1e-9))]))
    i_ma, _ = lc.waveform(tab, window_s, energy=lambda c, pin, d, s, o: 1.0 if d == "rise" else 3.0)
    half = lc.N_ROWS // 2
    assert sum(i_ma[half:]) == pytest.approx(3 * sum(i_ma[:half]), rel=1e-9)
    assert sum(i_ma) / len(i_ma) * 1e-3 * lc.VDD == pytest.approx(p, rel=1e-9)
    # a transition across the period's end wraps round to its start
    tab = lc.read_table(_table((0.0, p, 0.0), [("Y", "output", (T, 5.0), 2 * dt, 1 / (T * 1e-9))]))
    i_ma, _ = lc.waveform(tab, window_s, energy=lambda *a: 1.0)
    assert i_ma[0] == pytest.approx(i_ma[-1]) and i_ma[0] > 0
    assert lc.harmonic([1.0] * 200, 2) == pytest.approx(0.0, abs=1e-12)
    assert lc.harmonic([1.0 + math.cos(4 * math.pi * j / 200) for j in range(200)], 2) == pytest.approx(1.0)


def test_waveform_check_fails_off_by_more_than_two_percent():
    with pytest.raises(lc.CurrentFailed):
        lc.check([1.0] * 200, 1.0e-3 * lc.VDD * 1.03)
    lc.check([1.0] * 200, 1.0e-3 * lc.VDD * 1.015)


@pytest.mark.parametrize("text", [
    "D\t1\t1\t1\t3\n",                                        # no end line
    "I\tu1\tc1\t0\t0\t0\t0\nE\n",                              # no design power
    "D\t1\t1\t1\t3\nP\tu9\tY\toutput\t1\t1\t0.1\t0.1\t1\t0.5\tvcd\nE\n",   # a pin of no instance
    "D\t1\t1\t1\t3\nI\tu1\tc1\t0\t0\t0\t0\nP\tu1\tY\toutput\tx\t1\t0.1\t0.1\t1\t0.5\tvcd\nE\n",
    ""])
def test_garbled_timing_table_fails(text):
    with pytest.raises(lc.CurrentFailed):
        lc.read_table(text)


def test_logic_current_without_its_input_fails(tmp_path, capsys):
    assert lc.main(["--flow", str(tmp_path), "--out", str(tmp_path / "x.csv")]) == 1
    assert not (tmp_path / "x.csv").exists()
    assert "no " in capsys.readouterr().err


def test_logic_current_file():
    """The committed file: its header, its rows from 0 to one period on a step of at most
    0.05 ns, and its check."""
    f = ROOT / "flow" / "logic_current_tt.csv"
    lines = f.read_text().splitlines()
    assert lines[0].startswith("# generated by flow/logic_current.py")
    k = lines.index("t_ns,i_ma")
    assert all(ln.startswith("#") for ln in lines[:k])
    rows = [tuple(map(float, ln.split(","))) for ln in lines[k + 1:]]
    t = [r[0] for r in rows]
    assert t[0] == 0.0 and t[-1] < lc.PERIOD_NS
    steps = [b - a for a, b in zip(t, t[1:])]
    assert max(steps) - min(steps) < 2e-6 and max(steps) <= 0.05
    assert lc.PERIOD_NS - t[-1] == pytest.approx(t[1] - t[0], abs=1e-6)
    m = re.search(r"= ([\d.]+) mW against the window's ([\d.]+) mW", f.read_text())
    assert m and abs(float(m.group(1)) / float(m.group(2)) - 1) <= lc.CHECK_TOL
    mean = sum(r[1] for r in rows) / len(rows)
    assert mean * lc.VDD == pytest.approx(float(m.group(1)), rel=1e-3)


# ----------------------------------------------------------------------------- fill
def test_fill_rules_are_the_kits():
    """flow/fill.json, the platform's fill step's rules: every shape and space inside the
    kit's filler rules, as its decks hold them (the extra rules' MnFil.a1 and MnFil.b,
    TMnFil.a and TMnFil.b written into the deck; MnFil.a2, MnFil.c, TMnFil.a1, TMnFil.c from
    the rule file that run_drc.py gives the tables)."""
    import json
    fill = json.loads((ROOT / "flow/fill.json").read_text())["layers"]
    platform = json.loads((Path(flow_run.os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
                           / "platforms/ihp-sg13g2/fill.json").read_text())["layers"]
    rules = json.loads((flow_run.KLAYOUT_TECH.parent / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
                       .read_text())["drc_rules"]
    deck = flow_run.EXTRA_DECK.read_text()

    def deck_value(layer, check):
        m = re.search(rf"{layer}_filler\.ext_{check}\(([\d.]+)\.um", deck)
        assert m, (layer, check)
        return float(m.group(1))

    assert set(fill) == set(platform) == {f"Metal{n}" for n in range(1, 6)} | {"TopMetal1", "TopMetal2"}
    for name, lay in fill.items():
        assert (lay["layer"], lay["datatype"]) == (platform[name]["layer"], 0)
        f = lay["non-opc"]
        assert f["datatype"] == 22
        assert len(f["width"]) == len(f["height"]) > 0
        if name.startswith("Metal"):
            lo, hi, c = deck_value(name, "width"), rules["MFil_a2"], rules["MFil_c"]
        else:
            n = name[-1]
            lo, hi, c = deck_value(name, "width"), rules[f"TM{n}Fil_a1"], rules[f"TM{n}Fil_c"]
        assert all(lo <= v <= hi for v in f["width"] + f["height"]), name
        assert f["space_to_fill"] >= deck_value(name, "space"), name
        assert f["space_to_non_fill"] >= c, name
        if name.startswith("TopMetal"):
            assert lay == platform[name]


def test_fill_edge_is_half_the_widest_fill_space():
    import json
    fill = json.loads((ROOT / "flow/fill.json").read_text())["layers"]
    widest = max(lay["non-opc"]["space_to_fill"] for lay in fill.values())
    m = re.search(r"^set EDGE_UM ([\d.]+)$", (ROOT / "flow/density_fill.tcl").read_text(), re.M)
    assert m and float(m.group(1)) == widest / 2
    config = (ROOT / "flow/config.mk").read_text()
    assert re.search(r"^export POST_DENSITY_FILL_TCL = \$\(FLOW_DIR\)density_fill.tcl$", config, re.M)
    assert re.search(r"^override export FILL_CONFIG = \$\(FLOW_DIR\)fill.json$", config, re.M)
    assert not re.search(r"^\s*export USE_FILL", config, re.M)


def _gds(tmp_path, size_um, shapes=(), name="6_final.gds", outline=True):
    """A GDS of one top cell: a die outline (189/4, as the flow's GDS carries) of size_um
    square and shapes (layer, datatype, x1, y1, x2, y2 in um)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(flow_run.DESIGN)
    s = int(round(size_um * 1000))
    if outline:
        top.shapes(ly.layer(189, 4)).insert(kdb.Box(0, 0, s, s))
    for lay, dt, *xy in shapes:
        top.shapes(ly.layer(lay, dt)).insert(kdb.Box(*[int(round(v * 1000)) for v in xy]))
    f = tmp_path / name
    ly.write(str(f))
    return f


def test_frame_for_the_kits_filler(tmp_path):
    """The frame on EdgeSeal: the die less FRAME_UM at each side is its one hole."""
    import klayout.db as kdb
    src = _gds(tmp_path, 40.0, [(8, 0, 1.0, 1.0, 39.0, 2.0)])
    out = tmp_path / "framed.gds"
    flow_run.frame(src, out)
    ly = kdb.Layout()
    ly.read(str(out))
    ring = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*flow_run.EDGESEAL)))
    m = flow_run.FRAME_UM
    assert ring.area() * 1e-6 == pytest.approx(40.0 ** 2 - (40.0 - 2 * m) ** 2, rel=1e-9)
    # (GDS has no holes: the ring is written cut, and merges back to one)
    holes = [p for p in ring.merged().each() if p.holes()]
    assert len(holes) == 1 and holes[0].holes() == 1
    assert kdb.Polygon(list(holes[0].each_point_hole(0))).bbox() == kdb.Box(400, 400, 39600, 39600)
    assert flow_run.layer_counts(out) == {(189, 4): 1, (8, 0): 1, flow_run.EDGESEAL: 1}
    back = tmp_path / "back.gds"
    flow_run.unframe(out, back)
    assert flow_run.layer_counts(back) == flow_run.layer_counts(src)


@pytest.mark.parametrize("case", ["sealed", "filled", "no_outline", "outline_short"])
def test_frame_refuses_a_gds_it_cannot_frame(tmp_path, case):
    shapes = {"sealed": [(39, 0, 0.0, 0.0, 40.0, 1.0)], "filled": [(1, 22, 5.0, 5.0, 8.0, 8.0)],
              "no_outline": [(8, 0, 0.0, 0.0, 1.0, 1.0)], "outline_short": [(8, 0, 0.0, 0.0, 41.0, 1.0)]}
    src = _gds(tmp_path, 40.0, shapes[case], outline=case != "no_outline")
    with pytest.raises(flow_run.FlowFailed):
        flow_run.frame(src, tmp_path / "framed.gds")


def test_frontend_fill_changes_only_the_filler_layers():
    before = {(1, 0): 10, (8, 0): 5, (189, 4): 1}
    flow_run.check_frontend_fill(before, {**before, (1, 22): 3, (5, 22): 2})
    with pytest.raises(flow_run.FlowFailed, match="changed layers"):
        flow_run.check_frontend_fill(before, {**before, (1, 22): 3, (5, 22): 2, (8, 0): 4})
    with pytest.raises(flow_run.FlowFailed, match="changed layers"):
        flow_run.check_frontend_fill(before, {**before, (1, 22): 3, (5, 22): 2, (39, 0): 1})
    with pytest.raises(flow_run.FlowFailed, match="nothing on"):
        flow_run.check_frontend_fill(before, {**before, (1, 22): 3})


def test_frontend_fill_by_the_kits_filler(tmp_path):
    """The kit's filler.py on an empty die of 40 um: Activ and GatPoly filler inside the
    frame's hole only, nothing else changed, the frame gone."""
    import klayout.db as kdb
    res = tmp_path / "res"
    res.mkdir()
    _gds(res, 40.0, [(8, 0, 1.0, 1.0, 39.0, 2.0)])
    out = flow_run.frontend_fill(tmp_path, res)
    counts = flow_run.layer_counts(out)
    assert counts[(1, 22)] > 10 and counts[(5, 22)] > 5
    assert {k: v for k, v in counts.items() if k not in flow_run.FILLER_LAYERS} == \
        {(189, 4): 1, (8, 0): 1}
    ly = kdb.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    inner = kdb.Region(kdb.Box(400, 400, 39600, 39600))
    for lay in flow_run.FILLER_LAYERS:
        fill = kdb.Region(top.begin_shapes_rec(ly.layer(*lay)))
        assert (fill - inner).is_empty()
    assert not (tmp_path / "6_final_framed.gds").exists()


# ----------------------------------------------------------------------------- DRC parts
DECK = """# frozen_string_literal: true
setup_line = 1
$start_time = Time.now
A = source.polygons("1/0")
B = A.sized(1.um)
C = source.polygons("2/0")
D = C & A
E = source.polygons("3/0")
# a comment
-> do
    B.width(0.2.um)
end.().output("R1", "rule one: B")
-> (;x) do
    x = D.dup
    x.space(0.3.um)
end.().output("R2", "rule two, naming E in a string only")
if $switch
\t-> do
\t    C.width(0.1.um)
\tend.().output("R3", "rule three: C")
\t-> do
\t    E.width(0.1.um)
\tend.().output("R4", "rule four: E")
end
T = Time.now
puts("done in #{T}")
"""


def _part_names(part):
    return [c.name for c in drc_split.read_deck(part)[1] if c.kind == "derive"]


def test_split_keeps_what_each_rule_needs():
    parts = drc_split.split(DECK, 2)
    assert len(parts) == 2
    rules = [drc_split.rules_of(p) for p in parts]
    assert sorted(r for rs in rules for r in rs) == ["R1", "R2", "R3", "R4"]
    for part, rs in zip(parts, rules):
        names = _part_names(part)
        need = set()
        if "R1" in rs:
            need |= {"A", "B"}
        if "R2" in rs:
            need |= {"A", "C", "D"}
        if "R3" in rs:
            need |= {"C"}
        if "R4" in rs:
            need |= {"E"}
        # and every part what its closing line interpolates
        need |= {"T"}
        assert set(names) == need
        # in the deck's order, with the set-up and the closing line
        assert names == [n for n in "ABCDET" if n in need]
        assert part.startswith("# frozen_string_literal: true\nsetup_line = 1\n$start_time")
        assert 'puts("done in #{T}")' in part
        # a rule under the switch keeps its switch
        for r in ("R3", "R4"):
            if r in rs:
                assert re.search(r'if \$switch\n\t-> do\n[^\n]*\n\tend\.\(\)\.output\("%s"' % r, part)
    # one part is the whole deck's rules and derivations
    whole = drc_split.split(DECK, 1)[0]
    assert drc_split.rules_of(whole) == ["R1", "R2", "R3", "R4"]
    assert _part_names(whole) == list("ABCDET")
    assert len(drc_split.split(DECK, 10)) == 4


@pytest.mark.parametrize("bad,what", [
    (DECK.replace("$start_time = Time.now\n", ""), "no line"),
    (DECK.replace('end.().output("R1", "rule one: B")\n', ""), "does not close"),
    (DECK.replace('"R2"', '"R1"'), "twice"),
    (DECK.replace("D = C & A\n", "D = C.and(\n  A)\n"), "spans lines"),
    (DECK.split("-> do", 1)[0], "no rule")])
def test_split_refuses_a_deck_it_cannot_read(bad, what):
    with pytest.raises(drc_split.SplitFailed, match=what):
        drc_split.split(bad, 2)


def test_split_of_the_kits_deck(tmp_path):
    """The kit's extra-rule deck in EXTRA_PARTS parts: every rule once, and every name that a
    part's statements use that the deck derives is derived in that part before its use."""
    text = flow_run.EXTRA_DECK.read_text()
    setup, chunks = drc_split.read_deck(text)
    derived = {c.name for c in chunks if c.kind == "derive"}
    all_rules = drc_split.rules_of(text)
    assert len(all_rules) > 250 and "LU.a" in all_rules
    paths = drc_split.write_parts(flow_run.EXTRA_DECK, tmp_path, flow_run.EXTRA_PARTS)
    assert len(paths) == flow_run.EXTRA_PARTS
    seen = []
    for f in paths:
        part = f.read_text()
        assert part.startswith("# frozen_string_literal: true\n# generated by flow/drc_split.py")
        seen += drc_split.rules_of(part)
        have = set()
        for c in drc_split.read_deck(part)[1]:
            assert not (c.uses & derived) - have - ({c.name} if c.name else set()), c.text
            if c.kind == "derive":
                have.add(c.name)
    assert sorted(seen) == sorted(all_rules)


def test_split_parts_hide_no_rule():
    """The parts together output each of the deck's rules once, read by the rules' outputs
    alone: a part that lost a rule, or a rule in two parts, fails the split."""
    parts = drc_split.split(DECK, 2)
    drc_split.check_parts(DECK, parts)
    lost = [p.replace('end.().output("R4", "rule four: E")', "end.()") for p in parts]
    with pytest.raises(drc_split.SplitFailed, match="missing: R4"):
        drc_split.check_parts(DECK, lost)
    with pytest.raises(drc_split.SplitFailed, match="more than once: R1"):
        drc_split.check_parts(DECK, parts + ['-> do\nend.().output("R1", "again")\n'])
    assert drc_split.outputs(DECK) == ["R1", "R2", "R3", "R4"]


@pytest.mark.parametrize("case", ["whole", "unfinished", "rule_missing"])
def test_extra_part_checks_its_run(tmp_path, monkeypatch, case):
    """A part of the extra-rule deck counts only when its log ends with the deck's closing
    line and its report holds every rule of the part (the KLayout run itself stood in for)."""
    deck = tmp_path / "part.drc"
    deck.write_text(drc_split.split(DECK, 2)[0])
    rules = drc_split.rules_of(deck.read_text())
    gds = tmp_path / "6_final_fill.gds"

    def fake_run(cmd, log, **kw):
        args = dict(a.split("=", 1) for a in map(str, cmd) if "=" in a)
        closing = "KLayout DRC run for maximum ruleSet completed in 1.0 seconds\n"
        Path(args["log"]).write_text("start\n" + ("" if case == "unfinished" else closing))
        held = rules[:-1] if case == "rule_missing" else rules
        cats = "".join(f"<category><name>{r}</name></category>" for r in held)
        Path(args["report"]).write_text(f"<report-database><categories>{cats}</categories>"
                                        f"<items/></report-database>")
        return 0

    monkeypatch.setattr(flow_run, "run", fake_run)
    if case == "whole":
        report = flow_run.extra_part(tmp_path, gds, 0, deck)
        assert report.name == f"6_final_fill_{flow_run.DESIGN}_sg13g2_maximal_1.lyrdb"
        assert flow_run.report_rules(report) == set(rules)
    else:
        with pytest.raises(flow_run.FlowFailed, match="did not finish" if case == "unfinished"
                           else rules[-1]):
            flow_run.extra_part(tmp_path, gds, 0, deck)
