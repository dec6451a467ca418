"""Demonstration of the logic running inside ngspice (XSPICE d_cosim with Icarus Verilog).

The bench-only wrapper benches/cosim/lock_preset.sv (iresclk_ctrl with a deposit of preset
codes right after reset) runs under d_cosim in a tiny deck:
  clk      109.375 MHz pulse source (0 to vdd, 100 ps edges) through 50 ohm, with an estimated
           10 fF wire load on the node;
  rst_n    released at 20 ns through 1 kohm;
  ref_tick a level change every 2 clk cycles (the reference chain's 27.34 MHz toggle) through
           1 kohm, for the lock detector's frequency check;
  bb_early / bb_late  from PWL sources through 1 kohm: they alternate every clk cycle (an
           unlocked oscillator's beat) until SETTLE_CYCLES clk cycles after the expected
           injection enable, then stay "early" (a locked oscillator keeps a constant phase);
           they change at clk's falling edges, as the analog side's retiming flop would
           present them half a period before the logic samples;
  outputs  every output bit through a dac_bridge onto an analog node.
Prints the times at which inj_en and lock rise, the number of clk cycles between them, the
outputs during reset (the values that start the oscillator) and the codes at the end, as
`name = number` lines, and demo_failures = 0 when all of them are as expected.  Logic only: no kit device is simulated, so the
figures do not depend on the corner.

Run: python3 benches/blocks/cosim_demo.py [workdir]   (default /tmp/work/rtl/cosim_demo)
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import cosim   # noqa: E402
import spice   # noqa: E402

F_CLK = 109.375e6
T_CLK = 1.0 / F_CLK
T_RST = 20e-9           # rst_n release
PRESET = dict(PRESET_BANK=21, PRESET_AMP=44, PRESET_INJ=30, INJ_WAIT=8)
SETTLE_CYCLES = 3       # decisions keep alternating this many clk cycles after inj_en
N_AFTER = 24            # clk cycles simulated after the decisions settle

IN_PORTS = ["clk", "rst_n", "bb_early", "bb_late", "ref_tick", "pk_high", "qmon_high",
            "spi_sclk", "spi_csn", "spi_mosi"]
OUT_PORTS = ["bias_en", ("amp_code", 6), ("bank_code", 5), ("inj_code", 6), "inj_en",
             ("qmon_code", 6), "qmon_swap", "qmon_en", "lock", "lol", "lor", "band_fail",
             "spi_miso"]


def expected_inj_edge() -> int:
    """Index k of the clk rising edge (at k*T) on which inj_en should rise.

    Two synchroniser edges after the release (the second releases the logic and the wrapper
    deposits WAIT_INJ), then INJ_WAIT edges.
    """
    first = math.floor(T_RST / T_CLK) + 1
    return first + 1 + PRESET["INJ_WAIT"]


def pwl_decisions(vdd: float, t_settle: float, t_end: float):
    """PWL points of bb_early (alternating each clk cycle, then high from t_settle) and bb_late."""
    tr = 50e-12
    pe, pl = [(0.0, 0.0)], [(0.0, vdd)]
    level = 0
    k = 0
    while True:
        t = (k + 0.5) * T_CLK               # clk falling edge
        if t > t_end:
            break
        new = 1 if t >= t_settle else 1 - level
        if new != level:
            pe += [(t, level * vdd), (t + tr, new * vdd)]
            pl += [(t, (1 - level) * vdd), (t + tr, (1 - new) * vdd)]
            level = new
        k += 1
    return pe, pl


def fmt_pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(vvp: Path, vdd: float) -> tuple[str, float]:
    k_inj = expected_inj_edge()
    t_settle = (k_inj + SETTLE_CYCLES) * T_CLK
    t_end = t_settle + N_AFTER * T_CLK
    ins, outs = cosim.top_ports(IN_PORTS, OUT_PORTS)
    pe, pl = pwl_decisions(vdd, t_settle, t_end)
    lines = [
        "* cosim_demo: lock_preset (iresclk_ctrl) under d_cosim",
        ".options method=trap",
        f"Vdd vdd 0 {vdd}",
        f"Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p {T_CLK / 2 - 100e-12:.6e} {T_CLK:.6e})",
        "Rclk clk_src clk 50",
        "Cw_clk clk 0 10f   $ estimated wiring parasitic",
        f"Vrst rst_src 0 PWL(0 0 {T_RST:.6e} 0 {T_RST + 100e-12:.6e} {vdd})",
        "Rrst rst_src rst_n 1k",
        f"Vearly early_src 0 PWL({fmt_pwl(pe)})",
        "Rearly early_src bb_early 1k",
        f"Vlate late_src 0 PWL({fmt_pwl(pl)})",
        "Rlate late_src bb_late 1k",
    ]
    # ref_tick: the reference chain's incoming clock / 256, a level change every 2 clk cycles
    # (at clk's falling edges), through 1 kohm: lock_det's frequency check needs it.
    lines += [f"Vtick tick_src 0 PULSE(0 {vdd} {T_CLK / 2:.6e} 50p 50p "
              f"{2 * T_CLK - 50e-12:.6e} {4 * T_CLK:.6e})",
              "Rtick tick_src ref_tick 1k"]
    # Unused inputs held low through resistors (they are real nodes of the deck).
    for name in IN_PORTS[5:]:
        lines.append(f"R{name} {name} 0 10k")
    lines.append(cosim.instance("ctrl", vvp, ins, outs, vdd))
    half = vdd / 2
    lines += [
        f".tran 20p {t_end:.6e}",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran demo_t_inj when v(inj_en)={half} rise=1",
        f"meas tran demo_t_lock when v(lock)={half} rise=1",
        f"meas tran demo_t_rel when v(rst_n)={half} rise=1",
    ]
    names = []
    for p in OUT_PORTS:
        if isinstance(p, tuple):
            names += [f"{p[0]}{b}" for b in range(p[1])]
        else:
            names.append(p)
    for n in names:
        lines.append(f"meas tran end_{n} find v({n}) at={t_end - 1e-9:.6e}")
        lines.append(f"meas tran rst_{n} find v({n}) at={T_RST / 2:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), t_end


def code(fig: dict, name: str, width: int, vdd: float, when: str = "end") -> int:
    value = 0
    for b in range(width):
        v = fig[f"{when}_{name}{b}"]
        if not (v < 0.2 * vdd or v > 0.8 * vdd):
            raise spice.SimulationError(f"{name}[{b}] = {v} V is not a logic level")
        value |= (v > vdd / 2) << b
    return value


def run(workdir: Path) -> dict:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]
    vvp = cosim.build_lock_preset(workdir, PRESET["PRESET_BANK"], PRESET["PRESET_AMP"],
                                  PRESET["PRESET_INJ"], PRESET["INJ_WAIT"])
    text, t_end = deck(vvp, vdd)
    out = spice.run(text, workdir, name="cosim_demo")
    fig = spice.figures(out)
    for key in ("demo_t_inj", "demo_t_lock", "demo_t_rel"):
        if key not in fig:
            raise spice.SimulationError(f"cosim_demo: {key} was not measured (see {workdir})")
    t_inj, t_lock = fig["demo_t_inj"], fig["demo_t_lock"]
    res = {
        "t_rst_release_ns": fig["demo_t_rel"] * 1e9,
        "t_inj_en_ns": t_inj * 1e9,
        "t_lock_ns": t_lock * 1e9,
        "inj_en_clk_edge": t_inj / T_CLK,
        "inj_to_lock_clk_cycles": (t_lock - t_inj) / T_CLK,
        "bank_code_end": code(fig, "bank_code", 5, vdd),
        "amp_code_end": code(fig, "amp_code", 6, vdd),
        "inj_code_end": code(fig, "inj_code", 6, vdd),
        "lol_end": int(fig["end_lol"] > vdd / 2),
        "band_fail_end": int(fig["end_band_fail"] > vdd / 2),
        "bias_en_end": int(fig["end_bias_en"] > vdd / 2),
        # During reset (at 10 ns): the values that start the oscillator.
        "bias_en_reset": int(fig["rst_bias_en"] > vdd / 2),
        "amp_code_reset": code(fig, "amp_code", 6, vdd, "rst"),
        "bank_code_reset": code(fig, "bank_code", 5, vdd, "rst"),
        "inj_code_reset": code(fig, "inj_code", 6, vdd, "rst"),
        "inj_en_reset": int(fig["rst_inj_en"] > vdd / 2),
    }
    res["inj_to_lock_comparison_cycles"] = 2 * res["inj_to_lock_clk_cycles"]
    res["expected_inj_clk_edge"] = expected_inj_edge()
    return res


def main() -> int:
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("/tmp/work/rtl/cosim_demo")
    res = run(workdir)
    for k, v in res.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    ok = (res["bank_code_end"] == PRESET["PRESET_BANK"] and res["amp_code_end"] == PRESET["PRESET_AMP"]
          and res["inj_code_end"] == PRESET["PRESET_INJ"] and res["lol_end"] == 0
          and abs(res["inj_en_clk_edge"] - res["expected_inj_clk_edge"]) < 0.5
          and res["inj_to_lock_comparison_cycles"] <= 30
          and (res["bias_en_reset"], res["amp_code_reset"], res["bank_code_reset"],
               res["inj_code_reset"], res["inj_en_reset"]) == (1, 28, 16, 48, 0))
    print(f"demo_failures = {0 if ok else 1}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
