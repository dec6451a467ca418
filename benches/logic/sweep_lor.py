"""A longer sweep of the logic bench (not part of sign-off): the reference stops at many points,
one run each, as in the case loss_of_reference. Two forms (LOGIC_SWEEP_MODE):

  spread  LOGIC_SWEEP_N stops spread evenly over the band search (sequencer state 2, over 2400
          cycles) or the amplitude loop (state 1, over 320 cycles; LOGIC_SWEEP_STATE), a new
          plant seed each;
  steps   one plant seed; a first run without a stop finds the edges on which the state's code
          moves (the bank code in state 2, the amplitude code in state 1); then, for each of the
          first LOGIC_SWEEP_N of those steps, the reference stops at each of the 7 clk edges
          from 5 before the step's edge to 1 after it (the same seed, so each run is the first
          one up to its stop). A step that lands after the stop was decided and confirmed
          before it when it moves the code to the value of the run without a stop;
  window  as steps, but the stops lie inside the synchroniser's window around each step: in
          the periods of the 4 edges before the step's edge and of that edge (from 4 before to
          0), each at 0, 1/4, 1/2 and 3/4 of the clk period (LOGIC_SWEEP_FRACS, a list, sets
          others; the plant's reference runs that far into the period and stops there:
          model/plant.py, stop_reference), 20 stops a step with the default four.  For each stop that moved a code it also records whether the step's decision
          (the vote's last sample in band search, dlf_bank's vote full; the amplitude loop's
          decision, dlf_amp's pending step) came from an input taken after the stop (the
          plant's decision_after_stop for the detector's decision, pk_after_stop for the peak
          comparator's sample, of the row two before: the retiming flop and the input
          register), which no step may rest on, with the rows of the stop, of the
          decisions near it, of the code changes and of the decisions latched after the stop.

For each stop it records the comparison cycles to lor and the bank or amplitude code changes
from the stop to LOR_TAIL cycles after it, and writes LOGIC_RESULTS/sweep_lor.json. Run by
`python3 benches/logic/bench.py --sweep-lor N [--sweep-state S] [--sweep-mode M]`; its results
are recorded in docs/results/logic.md. It reads the sequencer's state inside the logic, so it
runs on the RTL only.
"""
from __future__ import annotations

import json
import os

import cocotb

from cases import LOR_TAIL, RESULTS, SEED, START_LIMIT, F_REF, loop_of, new_plant
from logic_trace import cmp_cycles_to, code_changes

N = int(os.environ.get("LOGIC_SWEEP_N", "20"))
STATE = int(os.environ.get("LOGIC_SWEEP_STATE", "2"))
MODE = os.environ.get("LOGIC_SWEEP_MODE", "spread")
SPAN = {1: 320, 2: 2400}[STATE]    # clk cycles of the state over which the stops are spread
CODE = {1: "amp_code", 2: "bank_code"}[STATE]
AFTER = {1: "pk_after_stop", 2: "after_stop"}[STATE]   # the decision's input taken after the stop
OFFSETS = range(-5, 2)             # steps mode: stops from 5 edges before a step to 1 after
WINDOW = range(-4, 1)              # window mode: the periods of the 4 edges before a step's
FRACTIONS = tuple(float(x) for x in os.environ.get("LOGIC_SWEEP_FRACS",
                                                  "0,0.25,0.5,0.75").split(","))
                                   # edge and of that edge, each at these parts of the period
CLK_S = 64 / F_REF                 # s: a clk_ctl period at 7.0 GHz (the reference's stop time
                                   # into the period; the oscillator runs near it)


async def to_state(loop, dut, seed: int, what: str) -> None:
    await loop.reset(new_plant(F_REF, seed))
    loop.new_trace()
    await loop.run(START_LIMIT, until=lambda r: int(dut.u_seq.state.value) == STATE)
    if int(dut.u_seq.state.value) != STATE:
        raise RuntimeError(f"{what}: state {STATE} not reached")


def decided_rows(dut, n: int):
    """Rows (trace indices) on which the state's loop filter took a step's decision: dlf_bank's
    vote full rising (state 2), dlf_amp's pending step rising (state 1)."""
    return int((dut.u_bank.full if STATE == 2 else dut.u_amp.pend).value)


async def run_watch(loop, dut, n: int, marks: list) -> None:
    """Step n cycles, appending to marks the rows on which a step's decision was taken."""
    for _ in range(n):
        prev = decided_rows(dut, 0)
        await loop.step()
        if decided_rows(dut, 0) and not prev:
            marks.append(len(loop.trace) - 1)


async def stop_at(loop, off: int, frac: float = 0.0, dut=None) -> dict:
    """Run `off` cycles, stop the reference (frac of the next period into it), run LOR_TAIL
    cycles; the stop's figures (the changes counted from the row of the stop, whose edge the
    stop follows)."""
    if off < 0:
        raise RuntimeError(f"a stop {-off} cycles before the state was reached")
    marks = []
    if dut is None:
        await loop.run(off)
    else:
        await run_watch(loop, dut, off, marks)
    k = len(loop.trace)
    loop.plant.stop_reference(frac * CLK_S)
    if dut is None:
        await loop.run(LOR_TAIL)
    else:
        await run_watch(loop, dut, LOR_TAIL, marks)
    t = loop.trace
    out = dict(offset=off, lor=cmp_cycles_to(t, "lor", k),
               changes=code_changes(t, ("bank_code", "amp_code"), k), state_at_stop=STATE,
               code_after=t[-1][CODE])
    if dut is not None:
        # the decision behind each code change after the stop: the last mark before it; its
        # sample came from the plant's row two before the mark
        late = 0
        for c in range(max(k, 1), len(t)):
            if t[c][CODE] != t[c - 1][CODE]:
                m = [x for x in marks if x <= c]
                if m and m[-1] >= 2 and t[m[-1] - 2][AFTER]:
                    late += 1
        out["steps_on_decisions_after_stop"] = late
        out["stop_row"] = k
        out["decision_rows"] = [x for x in marks if x >= k - 12]
        out["change_rows"] = [c for c in range(max(k, 1), len(t)) if t[c][CODE] != t[c - 1][CODE]]
        out["rows_after_stop"] = [c for c in range(max(k - 2, 0), min(k + 4, len(t)))
                                  if t[c][AFTER]]
    return out


async def steps_without_stop(loop, dut):
    """The run without a stop (seed SEED + 100) over SPAN cycles of the state: its trace and
    the rows of its first N code steps."""
    await to_state(loop, dut, SEED + 100, "the run without a stop")
    await loop.run(SPAN)
    ref = loop.trace
    steps = [n for n in range(1, len(ref)) if ref[n][CODE] != ref[n - 1][CODE]][:N]
    if len(steps) < N:
        raise RuntimeError(f"{len(steps)} steps of {CODE} in {SPAN} cycles, {N} asked for")
    return ref, steps


@cocotb.test()
async def sweep_lor(dut):
    loop = loop_of(dut)
    rows = []
    if MODE == "spread":
        for i in range(N):
            await to_state(loop, dut, SEED + 100 + i, f"stop {i}")
            rows.append(await stop_at(loop, 5 + (SPAN * i) // N))
    elif MODE == "steps":
        ref, steps = await steps_without_stop(loop, dut)
        for y in steps:
            for d in OFFSETS:
                await to_state(loop, dut, SEED + 100, f"step at {y}, stop {d:+d}")
                r = await stop_at(loop, y + d - len(loop.trace))   # the stop at row y + d
                r.update(step_edge=y, stop_from_step=d, code_without_stop=ref[y][CODE],
                         code_before_step=ref[y - 1][CODE])
                rows.append(r)
    elif MODE == "window":
        ref, steps = await steps_without_stop(loop, dut)
        for y in steps:
            for d in WINDOW:
                for fr in FRACTIONS:
                    await to_state(loop, dut, SEED + 100, f"step at {y}, stop {d:+d} {fr}")
                    r = await stop_at(loop, y + d - len(loop.trace), fr, dut)
                    r.update(step_edge=y, stop_from_step=d, stop_fraction=fr,
                             code_without_stop=ref[y][CODE], code_before_step=ref[y - 1][CODE])
                    rows.append(r)
    else:
        raise RuntimeError(f"LOGIC_SWEEP_MODE {MODE!r}: spread, steps or window")
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / "sweep_lor.json").write_text(json.dumps(rows, indent=1))
