"""The logic bench's seeded-start counts: the lock flag over many plant seeds near the lock edge.

For each set (the incoming clock at a ratio of the lock edge of the 7.0 GHz code, above or
below it; bank and amplitude held at the 7.0 GHz code and the amplitude loop's code, as the
cases no_lock and lock_near_edge hold them), N seeded plants (model/plant.py, each seed draws
the divider chains' starting states and so the phase at injection enable) run PRE rows with
injection gated and then RUN rows with it on. With the codes held the plant no longer depends
on the logic's outputs, so its rows are made here first and played into iresclk_ctrl by
benches/logic/tb_starts.sv in Icarus (one simulation for all runs; the sequencer deposited in
WAIT_INJ at each release of reset by benches/cosim/lock_preset.sv), which checks that inj_en
rises on the row where the plant's injection starts.

Counts (the bench prints them as `name = number`; diagnostics, not rows of the limits file):
  inside the lock range (ratio < 1): starts whose flag does not rise within 30 comparison
      cycles of inj_en and stay up with no lol to the run's end (the flag drops);
  beyond the edge (ratio > 1): starts whose flag rises at all after inj_en.
A count above 0 is a listed miss of the case, not a failure. The sweep reads no signal inside
the logic but it deposits the sequencer's state, so it runs on the RTL only (not in --gate).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
sys.path.insert(0, str(HERE))
from logic_trace import INJ_CODE  # noqa: E402

PRE = 4            # rows with injection gated before it starts (tb_starts: the release to inj_en)
INJ_WAIT = 3       # lock_preset's wait: inj_en high from row PRE on (the reset synchroniser
                   # takes the first rows)
RUN = 36           # rows with injection on (72 comparison cycles)
FLAG_MAX = 30      # comparison cycles from inj_en to the flag (row lock_flag_time)


class StartsError(RuntimeError):
    pass


def rows_of(plant, code: int, amp: int) -> list[tuple[int, int]]:
    """PRE + RUN rows of a plant: (byte for tb_starts, the plant locked at the row's end)."""
    out = []
    for k in range(PRE + RUN):
        o = plant.cycle(bias_en=1, amp_code=amp, bank_code=code, inj_code=INJ_CODE,
                        inj_en=int(k >= PRE), qmon_code=0, qmon_swap=0, qmon_en=0)
        byte = (o["osc_ph"] & 3) | o["bb_early"] << 2 | o["bb_late"] << 3 | o["ref_tick"] << 4
        out.append((byte, int(bool(plant.state["locked"]))))
    return out


def parse(text: str, n: int) -> list[dict]:
    """The runs' lines of tb_starts; StartsError when a run is missing, garbled or its
    injection did not start on the plant's row."""
    runs = {}
    for m in re.finditer(r"^run (\d+) inj_ok (\d) lock_first (-?\d+) lock_rows (\d+) "
                         r"lol_first (-?\d+) lock_last (\d)\s*$", text, re.M):
        runs[int(m.group(1))] = dict(inj_ok=int(m.group(2)), lock_first=int(m.group(3)),
                                     lock_rows=int(m.group(4)), lol_first=int(m.group(5)),
                                     lock_last=int(m.group(6)))
    if sorted(runs) != list(range(n)) or not re.search(rf"^tb_starts done {n}\s*$", text, re.M):
        raise StartsError(f"tb_starts reported {len(runs)} of {n} runs")
    bad = [i for i, r in runs.items() if not r["inj_ok"]]
    if bad:
        raise StartsError(f"inj_en did not rise on the plant's row in run(s) {bad[:5]}")
    return [runs[i] for i in range(n)]


def good_lock(r: dict, run: int = RUN) -> bool:
    """The flag rose within FLAG_MAX comparison cycles and stayed up, no lol, to the end."""
    f = r["lock_first"]
    return (0 <= f and 2 * f <= FLAG_MAX and r["lol_first"] < 0
            and r["lock_rows"] == run - f and r["lock_last"] == 1)


def replay(workdir: Path, runs: list[list[int]], code: int, amp: int) -> list[dict]:
    """Play the runs' rows (bytes) through tb_starts; the parsed runs."""
    workdir.mkdir(parents=True, exist_ok=True)
    n = len(runs)
    if n == 0 or any(len(r) != PRE + RUN for r in runs):
        raise StartsError("no runs, or a run of the wrong length")
    hexfile = workdir / "starts_rows.hex"
    hexfile.write_text("".join(f"{b:02x}\n" for r in runs for b in r))
    srcs = [HERE / "tb_starts.sv", cosim.LOCK_PRESET] + list(cosim.rtl_sources())
    vvp = cosim.build(workdir, "tb_starts", srcs,
                      params=dict(NRUN=n, L=PRE + RUN, PRE=PRE, INJ_WAIT=INJ_WAIT, BANK=code,
                                  AMP=amp))
    p = subprocess.run(["vvp", "-n", str(vvp), f"+rows={hexfile}"], capture_output=True,
                       text=True, timeout=1200)
    text = p.stdout + p.stderr
    (workdir / "tb_starts.log").write_text(text)
    if p.returncode != 0:
        raise StartsError(f"tb_starts: vvp exit {p.returncode}")
    return parse(text, n)


def counts(workdir: Path, plant_cls, params, fc: list, code: int, amp: int, edges: dict,
           sets, n: int, seed0: int) -> dict:
    """For each (ratio, sign) of sets, n seeded starts; returns {(ratio, sign): dict(count,
    runs, plant_locked)} with count as the module's text defines it."""
    plan, rows = [], []
    for j, (ratio, sign) in enumerate(sets):
        f = fc[code] + sign * ratio * edges[sign]
        for i in range(n):
            seed = seed0 + 1000 * j + i
            rr = rows_of(plant_cls(params, f_ref_hz=f, seed=seed), code, amp)
            plan.append((ratio, sign, rr[-1][1]))
            rows.append([b for b, _ in rr])
    res = replay(workdir, rows, code, amp)
    out = {}
    for (ratio, sign, locked), r in zip(plan, res):
        d = out.setdefault((ratio, sign), dict(count=0, runs=0, plant_locked=0))
        d["runs"] += 1
        d["plant_locked"] += locked
        if ratio < 1.0:
            d["count"] += not good_lock(r)
        else:
            d["count"] += r["lock_rows"] > 0
    return out


def figure_name(ratio: float, sign: int) -> str:
    side = "above" if sign > 0 else "below"
    if ratio < 1.0:
        return f"starts_{round(100 * ratio)}pct_of_edge_{side}_flag_dropped"
    return f"starts_{round(100 * (ratio - 1.0))}pct_beyond_edge_{side}_flag_rose"
