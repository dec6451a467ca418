"""Tests of the logic's own modules (rtl/*.sv) in Icarus Verilog, and of its d_cosim bridge
(benches/cosim.py).

Each bench in tests/cases/rtl/ prints one PASS/FAIL line a check and ends with
"RESULT <bench> failures = N checks = M".  A bench passes when it compiles, runs to its
RESULT line, reports 0 failures and as many PASS lines as checks; a garbled source must make
the build fail.  The logic's rows (the closed-loop bench around the model, the reset test) and
whether planted faults are caught belong to signoff (bench `logic`, its [[fault]] entry), not
to pytest.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rtl"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import cosim   # noqa: E402
from bench import logic_sources   # noqa: E402

RTL = logic_sources()   # rtl/*.sv, with the bench-only qmon_ctrl stand-in while it is absent


# --- running a bench ------------------------------------------------------------------------

def parse_result(text: str, name: str) -> dict:
    """Figures of a bench's output: failures, checks, passes, fails, and `name = number` lines.

    Raises ValueError when the RESULT line of `name` is missing or garbled, or when the PASS and
    FAIL lines do not add up to the reported checks and failures.
    """
    m = re.search(rf"^RESULT {re.escape(name)} failures = (\d+) checks = (\d+)\s*$", text, re.M)
    if not m:
        raise ValueError(f"{name}: no RESULT line in the output")
    failures, checks = int(m.group(1)), int(m.group(2))
    passes = len(re.findall(r"^PASS: ", text, re.M))
    fails = len(re.findall(r"^FAIL: ", text, re.M))
    if passes + fails != checks or fails != failures:
        raise ValueError(f"{name}: {passes} PASS and {fails} FAIL lines for "
                         f"{checks} checks and {failures} failures")
    figs = {k: float(v) for k, v in re.findall(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", text, re.M)}
    return dict(failures=failures, checks=checks, passes=passes, fails=fails, figures=figs)


def run_bench(name: str, workdir: Path, sources=None) -> dict:
    """Compile tests/cases/rtl/<name>.sv with the logic's sources and run it in vvp."""
    srcs = [CASES / f"{name}.sv"] + list(sources if sources is not None else RTL)
    vvp = cosim.build(workdir, name, srcs, include_dirs=[CASES])
    proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if proc.returncode != 0:
        raise RuntimeError(f"{name}: vvp exit {proc.returncode}\n{text}")
    return parse_result(text, name)


def mutant(tmp_path: Path, module: str, old: str, new: str) -> list[Path]:
    """The logic's sources with one text replacement in rtl/<module>.sv."""
    d = tmp_path / "rtl_mutant"
    d.mkdir(parents=True, exist_ok=True)
    out = []
    for src in RTL:
        dst = d / src.name
        text = src.read_text()
        if src.stem == module:
            assert old in text, f"mutation target not found in {src.name}: {old!r}"
            text = text.replace(old, new)
        dst.write_text(text)
        out.append(dst)
    return out


BENCHES = {   # bench: the number of checks it runs
    "tb_dlf_bank": 37, "tb_dlf_amp": 20, "tb_lock_det": 40, "tb_seq": 31,
    "tb_lor_det": 11, "tb_regs": 39,
}


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench_passes(name, tmp_path):
    res = run_bench(name, tmp_path)
    assert res["failures"] == 0, (tmp_path / f"{name}.log").read_text()
    assert res["checks"] == BENCHES[name]
    assert res["passes"] == res["checks"]


@pytest.mark.parametrize("old, new", [
    ("return {g[1], g[1] ^ g[0]};", "return g;"),                          # binary, not Gray
    ("j_new   = pend;", "j_new   = 1'b0;"),                                 # a jump not a beat
    ("(tr_nx >= TW'(2)) || (tr_nx <= -TW'(2))", "(tr_nx >= TW'(3)) || (tr_nx <= -TW'(3))"),
                                                                            # a travel of 3
    ("2'd3:    st_new = -2'sd1;", "2'd3:    st_new = 2'sd1;"),              # the sign lost
    ("judged = !fresh && nsamp >= NW'(PH_SETTLE);", "judged = !fresh;"),    # no pull-in
    ("pend_nx = !pend;", "pend_nx = 1'b0;"),                                # no glitch filter
    ("lol_now = beat && (brun + HW'(1) >= HW'(LOL_HOLD));", "lol_now = beat;"),  # no hold
    ("tr_nx = tr + TW'(st_new) - TW'(st_old);", "tr_nx = tr + TW'(st_new);"),     # no window
])
def test_lock_det_phase_mutants_fail(tmp_path, old, new):
    """tb_lock_det catches a lock detector that reads osc_ph wrongly."""
    res = run_bench("tb_lock_det", tmp_path / "w", mutant(tmp_path, "lock_det", old, new))
    assert res["failures"] >= 1


def test_dlf_bank_override_with_en_low_fails(tmp_path):
    """The override's old path (the code follows ovr_code while en is low and inj_en low: in
    the wait for injection and on the edge on which inj_en rises) must fail tb_dlf_bank."""
    srcs = mutant(tmp_path, "dlf_bank", "            fail    <= 1'b0;\n        end else if (!inj_en) begin",
                  "            fail    <= 1'b0;\n            if (ovr && !inj_en) code <= ovr_code;\n"
                  "        end else if (!inj_en) begin")
    res = run_bench("tb_dlf_bank", tmp_path / "w", srcs)
    assert res["failures"] >= 2


def test_dlf_bank_farther_code_fails(tmp_path):
    """Band search that ends on the farther code of its bracket (the travel's comparison turned
    round) must fail tb_dlf_bank."""
    srcs = mutant(tmp_path, "dlf_bank", "if (prev_abs < trv_abs) code", "if (prev_abs > trv_abs) code")
    res = run_bench("tb_dlf_bank", tmp_path / "w", srcs)
    assert res["failures"] >= 4


@pytest.mark.parametrize("bench, module, old, new", [
    ("tb_dlf_bank", "dlf_bank", "full && (age == 2'd2) && ok", "full && ok"),
    ("tb_dlf_amp", "dlf_amp", "LAND_AGE = 2'd2", "LAND_AGE = 2'd0"),
])
def test_step_without_a_confirming_level_change_fails(tmp_path, bench, module, old, new):
    """A loop filter that applies a step on a level change of ref_tick already in the
    synchroniser when the step was decided (before the 3rd edge after it) must fail its bench."""
    res = run_bench(bench, tmp_path / "w", mutant(tmp_path, module, old, new))
    assert res["failures"] >= 1


def test_reset_test_checks_every_cycle(tmp_path):
    """tb_reset on the logic: 0 unknown output bits; with lock_det's lol left out of its reset
    (x until a clear), 1, and with an output that goes x some cycles after the release (the
    sequencer's band_fail from an unreset flop read only from cycle 128 on), 1 too."""
    res = run_bench("tb_reset", tmp_path / "ok")
    assert res["failures"] == 0 and res["figures"]["reset_unknown_outputs"] == 0
    srcs = mutant(tmp_path / "m1", "lock_det", "            lock   <= 1'b0;\n            lol    <= 1'b0;\n",
                  "            lock   <= 1'b0;\n")
    res = run_bench("tb_reset", tmp_path / "w1", srcs)
    assert res["failures"] >= 1 and res["figures"]["reset_unknown_outputs"] == 1
    srcs = mutant(tmp_path / "m2", "seq", "band_fail <= (state_nx == FAIL);",
                  "band_fail <= (state_nx == FAIL) || (cnt == CW'(BIAS_WAIT - 2) && 1'bx);")
    res = run_bench("tb_reset", tmp_path / "w2", srcs)
    assert res["failures"] == 1 and res["figures"]["reset_unknown_outputs"] == 1


def test_garbled_source_fails_to_build(tmp_path):
    srcs = mutant(tmp_path, "dlf_bank", "module dlf_bank", "module dlf_bank ((")
    with pytest.raises(cosim.CosimError, match="iverilog failed"):
        run_bench("tb_dlf_bank", tmp_path / "w", srcs)


def test_missing_source_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, "tb_dlf_bank", [CASES / "tb_dlf_bank.sv", tmp_path / "nothere.sv"])


# --- parse_result on known text -------------------------------------------------------------

def test_parse_result_known_text():
    text = "PASS: a\nFAIL: b\nx_cycles = 12\nPASS: c\nRESULT tb_x failures = 1 checks = 3\n"
    res = parse_result(text, "tb_x")
    assert (res["failures"], res["checks"], res["passes"], res["fails"]) == (1, 3, 2, 1)
    assert res["figures"]["x_cycles"] == 12


@pytest.mark.parametrize("text", [
    "PASS: a\n",                                               # no RESULT line
    "PASS: a\nRESULT tb_x failures = 0 checks = 2\n",          # a check missing
    "FAIL: a\nRESULT tb_x failures = 0 checks = 1\n",          # a FAIL not counted
    "PASS: a\nRESULT tb_x failures = zero checks = 1\n",       # garbled
    "PASS: a\nRESULT tb_y failures = 0 checks = 1\n",          # another bench's line
])
def test_parse_result_rejects_bad_output(text):
    with pytest.raises(ValueError):
        parse_result(text, "tb_x")


# --- cosim.py ---------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def top_vvp(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("top"), "iresclk_ctrl", RTL)


def test_ports_in_module_order(top_vvp):
    p = cosim.ports(top_vvp)
    assert [(n, w) for d, w, n in p if d == "input"] == [
        ("clk", 1), ("rst_n", 1), ("bb_early", 1), ("bb_late", 1), ("ref_tick", 1),
        ("osc_ph", 2), ("pk_high", 1), ("qmon_high", 1), ("spi_sclk", 1), ("spi_csn", 1),
        ("spi_mosi", 1)]
    assert [(n, w) for d, w, n in p if d == "output"] == [
        ("bias_en", 1), ("amp_code", 6), ("bank_code", 5), ("inj_code", 6), ("inj_en", 1),
        ("qinj", 1), ("qmon_code", 6), ("qmon_swap", 1), ("qmon_en", 1), ("lock", 1), ("lol", 1),
        ("lor", 1), ("band_fail", 1), ("spi_miso", 1)]


def test_instance_orders_bits_msb_first(top_vvp):
    text = cosim.instance("u1", top_vvp, [("n_clk", "clk"), ("n_rst", "rst_n")],
                          [("amp_code[0]", "a0"), ("amp_code[5]", "a5"), ("lock", "lk")], 1.2)
    main = next(ln for ln in text.splitlines() if ln.startswith("Au1 "))
    ins, outs = re.findall(r"\[([^\]]*)\]", main)
    ins, outs = ins.split(), outs.split()
    assert len(ins) == 12 and len(outs) == 33
    assert ins[:2] == ["u1_i_clk", "u1_i_rst_n"] and set(ins[2:]) == {"u1_lo"}
    assert outs[1] == "u1_o_amp_code_5" and outs[6] == "u1_o_amp_code_0"
    dac = next(ln for ln in text.splitlines() if ln.startswith("Au1_dac "))
    d_in, a_out = (s.split() for s in re.findall(r"\[([^\]]*)\]", dac))
    assert dict(zip(d_in, a_out)) == {"u1_o_amp_code_0": "a0", "u1_o_amp_code_5": "a5",
                                      "u1_o_lock": "lk"}
    assert "in_low=0.6 in_high=0.6" in text and "out_high=1.2" in text
    assert "t_rise=2e-11" in text and "rise_delay=1e-11" in text and "delay=1e-11" in text
    assert 'simulation="ivlng"' in text and f'sim_args=["{top_vvp.resolve()}"]' in text


@pytest.mark.parametrize("ins, outs, vdd", [
    ([("n", "nosuch")], [], 1.2),            # no such port
    ([("n", "lock")], [], 1.2),              # an output used as input
    ([], [("clk", "n")], 1.2),               # an input used as output
    ([], [("amp_code", "n")], 1.2),          # a vector without its bit
    ([], [("amp_code[6]", "n")], 1.2),       # no such bit
    ([("n", "clk"), ("m", "clk")], [], 1.2),  # connected twice
    ([("bad node", "clk")], [], 1.2),        # not a node name
    ([("n", "clk")], [], 0),                 # vdd
    ([("n", "clk")], [], "x"),
    ([("n",)], [], 1.2),                     # not a pair
])
def test_instance_rejects_bad_connections(top_vvp, ins, outs, vdd):
    with pytest.raises(cosim.CosimError):
        cosim.instance("u1", top_vvp, ins, outs, vdd)


def test_instance_rejects_missing_vvp(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.instance("u1", tmp_path / "none.vvp", [], [], 1.2)


@pytest.mark.parametrize("args", [(32, 40), (-1, 40), (16, 64), (16, 40, 64), (16, 40, 32, 0), (16.0, 40)])
def test_build_lock_preset_rejects_out_of_range(tmp_path, args):
    with pytest.raises(cosim.CosimError):
        cosim.build_lock_preset(tmp_path, *args)


def test_lock_preset_ports_match_top(tmp_path, top_vvp):
    vvp = cosim.build_lock_preset(tmp_path, 20, 41, 30, 5)
    assert cosim.ports(vvp) == cosim.ports(top_vvp)


def test_dcosim_bit_mapping_in_ngspice(tmp_path):
    """b=1, a=0010 through d_cosim must give z=0, y=0011 (module cosim_map)."""
    import spice
    vvp = cosim.build(tmp_path, "cosim_map", [CASES / "cosim_map.sv"])
    levels = {"b": 1, "a3": 0, "a2": 0, "a1": 1, "a0": 0}
    lines = ["* d_cosim port and bit mapping", ".options method=trap"]
    for n, v in levels.items():
        lines += [f"V{n} {n}_s 0 {1.2 * v}", f"R{n} {n}_s {n} 1k"]
    lines.append(cosim.instance("m", vvp, [("b", "b")] + [(f"a{i}", f"a[{i}]") for i in range(4)],
                                [("z", "z")] + [(f"y[{i}]", f"y{i}") for i in range(4)], 1.2))
    lines += [".tran 10p 2n", ".control", "run"]
    lines += [f"meas tran map_{n} find v({n}) at=1.5n" for n in ("z", "y0", "y1", "y2", "y3")]
    lines += [".endc", ".end", ""]
    fig = spice.figures(spice.run("\n".join(lines), tmp_path, name="map"))
    bits = {n: int(fig[f"map_{n}"] > 0.6) for n in ("z", "y0", "y1", "y2", "y3")}
    assert bits == {"z": 0, "y0": 1, "y1": 1, "y2": 0, "y3": 0}, bits


def test_cosim_demo(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import cosim_demo
    res = cosim_demo.run(tmp_path)
    assert abs(res["inj_en_clk_edge"] - res["expected_inj_clk_edge"]) < 0.5
    assert res["bank_code_end"] == cosim_demo.PRESET["PRESET_BANK"]
    assert res["amp_code_end"] == cosim_demo.PRESET["PRESET_AMP"]
    assert res["inj_code_end"] == cosim_demo.PRESET["PRESET_INJ"]
    assert (res["bank_code_reset"], res["amp_code_reset"], res["inj_code_reset"]) == (16, 28, 48)
    assert res["lol_end"] == 0 and res["band_fail_end"] == 0
    # lock_det reads no decision; osc_ph (tied low by cosim.instance) holds and ref_tick runs,
    # so lock rises on sample LOCK_AT = 11 whatever the decisions do after inj_en.
    assert round(res["inj_to_lock_clk_cycles"]) == 11


def test_lock_preset_holds_the_codes_from_the_operating_point(tmp_path):
    """lock_preset with PRESET_AT_OP = 1: masked outputs stay 0 from reset to injection."""
    srcs = list(RTL) + [cosim.LOCK_PRESET]
    res = run_bench("tb_lock_preset_op", tmp_path, srcs)
    assert res["failures"] == 0, (tmp_path / "tb_lock_preset_op.log").read_text()
    assert res["checks"] >= 7 and res["passes"] == res["checks"]


def test_lock_preset_without_the_mask_moves_the_outputs(tmp_path):
    """The same bench with PRESET_AT_OP = 0 must see the outputs move (it checks the mask)."""
    text = (CASES / "tb_lock_preset_op.sv").read_text().replace(".PRESET_AT_OP(1'b1)", ".PRESET_AT_OP(1'b0)")
    case = tmp_path / "tb_lock_preset_op.sv"
    case.write_text(text)
    vvp = cosim.build(tmp_path / "w", "tb_lock_preset_op", [case] + list(RTL) + [cosim.LOCK_PRESET],
                      include_dirs=[CASES])
    proc = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    res = parse_result(proc.stdout + proc.stderr, "tb_lock_preset_op")
    assert res["failures"] >= 1


# --- synthesis: the logic reads and maps in Yosys with no latch ----------------------------

def test_logic_synthesises_without_latches(tmp_path):
    """Yosys (read_slang, synth) maps iresclk_ctrl: no error, no latch, flops present.  The
    logic's own check that it is synthesisable SystemVerilog; timing and the flow are not
    judged here."""
    srcs = " ".join(str(s) for s in RTL)
    script = f"read_slang {srcs} --top iresclk_ctrl; synth -top iresclk_ctrl; stat"
    proc = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (tmp_path / "yosys.log").write_text(log)
    assert proc.returncode == 0, log[-3000:]
    stat = log[log.rindex("=== iresclk_ctrl ==="):]
    assert "DLATCH" not in stat and "$dlatch" not in stat, stat
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+\s*$", stat, re.M))
    assert flops > 150, stat


def test_the_benches_inject_at_the_logic_s_reset_code():
    """Every bench that injects runs at the injection code in use, inj_code's reset value
    (rtl/regs.sv, register INJ): the analog benches' constant, the logic bench's, and the
    cosim wrapper's default and the seeded starts' preset."""
    import spice
    import logic_trace
    m = re.search(r"inj_code\s*<=\s*6'd(\d+);", (ROOT / "rtl" / "regs.sv").read_text())
    assert m, "rtl/regs.sv: no reset value of inj_code"
    code = int(m.group(1))
    assert spice.INJ_CODE == code and logic_trace.INJ_CODE == code
    assert f"PRESET_INJ  = {code}," in (ROOT / "benches" / "cosim" / "lock_preset.sv").read_text()
    assert f".PRESET_INJ({code})" in (ROOT / "benches" / "logic" / "tb_starts.sv").read_text()
    assert f"[{code}]" in (ROOT / "rtl" / "regs.sv").read_text().split("0x0C  INJ")[1].splitlines()[0]
