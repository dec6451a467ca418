"""The cases of the logic bench (cocotb, Icarus): iresclk_ctrl closed around the model's plant.

Run by benches/logic/bench.py, never on its own. Each case resets the logic, takes a new plant
(model/plant.py at corner LOGIC_CORNER, fixed seed; the cases held at a code through the register
block's overrides take a new plant at each restart), runs a fixed number of clk_ctl cycles
(limits by count, never by time), and writes LOGIC_RESULTS/<case>.json: its checks (PASS or
FAIL, each with what it checked; a check marked listed is a listed miss when it fails) and its
figures. A case that raises writes nothing, and the bench counts it as failed. The cases read
the logic's pins and its register block only, never a signal inside it, so that they run on a
routed netlist as well. Every frequency comes from the plant's parameters (its bank law, its
lock edges measured on probe plants); the only ones typed in are the specification's: 7.0 GHz,
points of its band (6.85 to 7.15 GHz) and 6.5 and 7.5 GHz. Cycle counts: clk_ctl cycles unless
named comparison cycles (two a clk_ctl cycle).

Every case also checks, over its whole trace: the bank code never moves from the sequencer's
entry into WAIT_INJ (INJ_WAIT cycles before inj_en rises) to the edge after inj_en falls; inj_en
is never high together with lor or with band_fail.
"""
from __future__ import annotations

import json
import math
import os
import random
from pathlib import Path

import cocotb

import harness
from harness import BenchError, Checks, Loop
from logic_trace import (CMP_PER_CLK, both_high, cmp_cycles_to, code_changes, expected_band_code,
                         first_high, first_low, flag_time_figures, gray_travel, high_cycles,
                         lor_figures, mean_offset_hz, monitor_reading_bounds, moves_from_wait)
from model.plant import REF_CHAIN_FREE_HZ, REF_CHAIN_GATE_S, Plant, load_params

CORNER = os.environ.get("LOGIC_CORNER", "tt")
SEED = int(os.environ.get("LOGIC_SEED", "1"))
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "build/logic/results"))
F_REF = 7.0e9
START_LIMIT = 8000        # clk cycles from reset to injection or band_fail (bias 128, amplitude
                          # at most 2048, band search some 2600)
BAND_TOL = 1.4           # bank steps from the reference a search may end at, within half a
                          # step of the bank's end (rtl/dlf_bank.sv)
NEAR_TOL_HZ = 2e6         # the phase sampler's travel tells two codes' distances apart when
                          # they differ by more than this (rtl/dlf_bank.sv, M = 64)
NEAR_OFF_HZ = 5e6         # band_search's placed references: this far from a code's frequency
LOCK_FLAG_MAX = 30        # comparison cycles from inj_en to the lock flag (the lock bench's row)
LOR_MAX = 16              # comparison cycles from the reference stopping to lor, and to inj_en low
INJ_WAIT = 8              # clk cycles from WAIT_INJ entry to inj_en (iresclk_ctrl's INJ_WAIT)
LOR_TAIL = 100            # clk cycles run after the reference stops (200 comparison cycles, at
                          # least 64 as the row asks)
LOR_PHASES = 32           # stops while locked spread over one ref_tick period (four clk_ctl
                          # periods), an eighth of a period (a quarter of a comparison cycle)
                          # apart: lor's latency hangs on where the stop falls against
                          # ref_tick's level changes
LOR_AIMED_S = (0.01e-9, 0.01e-9 - REF_CHAIN_GATE_S * REF_CHAIN_FREE_HZ / F_REF)
                          # s: two stops more, placed against ref_tick's next level change: just
                          # after one (the longest wait for the next one, which no longer
                          # comes), and just short of as far ahead of one as the reference
                          # chain's count on after the stop reaches (model/plant.py), so that
                          # the change still comes, at the end of that count: the latest a
                          # level change can come after a stop
NO_LOCK_RATIOS = ((1.15, False), (1.05, True), (1.02, True))
                          # (incoming clock beyond the lock edge, as a ratio to it; whether the
                          # flag's check is a listed miss when it fails): 15 % is the
                          # specification's case, 5 % and 2 % lie closer than it asks
NEAR_RUN = 60             # clk cycles run after inj_en at 5 % and 2 % (the flag would rise by 15)
LOCKED_RATIOS = (0.5, 0.7, 0.85, 0.95, 0.98)   # locked loops: the incoming clock inside the lock
                          # range, as a ratio to the lock edge
LOCKED_SEEDS = 2          # plant seeds a ratio and side
LOCKED_RUN = 40           # clk cycles run after inj_en in a locked loop (80 comparison cycles)
DRIFT_CYCLES = 1000       # clk cycles of the drift case (2000 comparison cycles)
SAMPLER_DELAY_S = (540.9e-12, 733.0e-12)
                          # the reference chain's delay from input to sample at tt and at slow
                          # (Divider chains, section On the present design; schematic): the
                          # drift case's span
GLITCH_RUN = 60           # clk cycles run after the glitch
DITHER_RUN = 100          # clk cycles run after inj_en with the divided edges within the
                          # detector's resolution
RELOCK_WAIT = 8           # iresclk_ctrl's RELOCK_WAIT: cycles of lol before the relock
BEAT_TOL = 0.25           # no_lock: the plant's mean offset against Adler's beat, relative
TRACE_KEYS = ("n", "bank_code", "amp_code", "inj_en", "lock", "lol", "lor", "band_fail",
              "f_osc_hz", "phase_deg", "locked")

PARAMS = load_params(CORNER)
_loop = None
_edges = {}


def loop_of(dut) -> Loop:
    global _loop
    if _loop is None or _loop.dut is not dut:
        _loop = Loop(dut)
    return _loop


def new_plant(f_ref: float, seed: int = SEED) -> Plant:
    return Plant(PARAMS, f_ref_hz=f_ref, seed=seed)


def f_codes():
    return harness.f_free_codes(Plant, PARAMS, F_REF, SEED)


def trip_code() -> int:
    """The lowest amplitude code at which the plant's peak comparator reads high (64: none)."""
    for a in range(64):
        p = new_plant(F_REF)
        out = None
        try:
            for _ in range(40):
                out = p.cycle(bias_en=1, amp_code=a, bank_code=16, inj_code=harness.INJ_CODE, inj_en=0,
                              qmon_code=0, qmon_swap=0, qmon_en=0)
        except Exception:          # the plant's oscillator does not run at this code
            continue
        if out["pk_high"]:
            return a
    return 64


def slip_bound(ratio: float, edge: float) -> int:
    """Comparison cycles within which lock_det's frequency check must have dropped lock for an
    incoming clock `ratio` times the lock edge `edge` (Hz) away from the free-running
    oscillator: the oscillator then beats at the mean offset f_beat = edge sqrt(ratio^2 - 1)
    (Adler), and a drift of 2 clk cycles, a slip of 4 comparison cycles, takes 4 F_REF / f_beat
    comparison cycles (rtl/lock_det.sv), plus 30 for the lock window."""
    f_beat = edge * math.sqrt(ratio ** 2 - 1.0)
    return int(4 * F_REF / f_beat) + LOCK_FLAG_MAX


def band_ok(chk: Checks, fc, f_ref: float, code: int, tag: str) -> bool:
    """The code band search ended at: the nearer to f_ref of the bracket's codes c and c + 1
    (f(c) > f_ref > f(c + 1); either when their distances differ by NEAR_TOL_HZ or less). A
    vote under its resolution goes either way, and the neighbour check may end a code off the
    bracket; the phase sampler's travel then walks to it (rtl/dlf_bank.sv)."""
    c = expected_band_code(fc, f_ref)
    if c is None:
        return chk.check(False, f"{tag}: {f_ref / 1e9:.4f} GHz lies outside the plant's bank")
    off = abs(fc[code] - f_ref)
    if c == 31:
        ok = code == 31
    else:
        d_c, d_n = fc[c] - f_ref, f_ref - fc[c + 1]
        nearer = {c, c + 1} if abs(d_c - d_n) <= NEAR_TOL_HZ else {c if d_c < d_n else c + 1}
        ok = code in nearer
    return chk.check(ok, f"{tag}: band search ends at code {code}, {off / 1e6:.1f} MHz from the "
                         f"reference (bracket {c}, {c + 1}: f({c}) = {fc[c] / 1e9:.4f} GHz > "
                         f"{f_ref / 1e9:.4f} GHz > {fc[min(c + 1, 31)] / 1e9:.4f} GHz: the nearer "
                         f"of the two)")


def invariants(chk: Checks, trace) -> None:
    n = moves_from_wait(trace, INJ_WAIT)
    chk.check(n == 0, f"bank code moved on {n} edges from WAIT_INJ entry to injection off (must be 0)")
    chk.check(both_high(trace, "inj_en", "lor") == 0,
              f"inj_en high with lor on {both_high(trace, 'inj_en', 'lor')} cycles (must be 0)")
    chk.check(both_high(trace, "inj_en", "band_fail") == 0,
              f"inj_en high with band_fail on {both_high(trace, 'inj_en', 'band_fail')} cycles")


def save(case: str, chk: Checks, figures: dict | None = None, trace=None) -> None:
    RESULTS.mkdir(parents=True, exist_ok=True)
    data = dict(case=case, checks=chk.items, figures=figures or {})
    if trace is not None:
        data["trace"] = [{k: r.get(k) for k in TRACE_KEYS} for r in trace]
    (RESULTS / f"{case}.json").write_text(json.dumps(data, indent=1))


async def start_up(loop: Loop, f_ref: float, seed: int = SEED):
    """Reset with a new plant at f_ref and run to injection or band_fail; returns the cycle
    index (in loop.trace) of the first cycle with inj_en or band_fail high, or None."""
    await loop.reset(new_plant(f_ref, seed))
    loop.new_trace()
    await loop.run(START_LIMIT, until=lambda r: r["inj_en"] or r["band_fail"])
    last = loop.trace[-1]
    return len(loop.trace) - 1 if (last["inj_en"] or last["band_fail"]) else None


async def start_and_lock(loop: Loop, chk: Checks, f_ref: float, tag: str, seed: int = SEED):
    """Start-up at f_ref, then up to 40 cycles for the lock flag; returns (k_inj, k_lock)."""
    k_inj = await start_up(loop, f_ref, seed)
    if not chk.check(k_inj is not None and loop.trace[k_inj]["inj_en"] == 1,
                     f"{tag}: injection enabled within {START_LIMIT} cycles of reset"):
        return None, None
    await loop.run(40, until=lambda r: r["lock"])
    k_lock = first_high(loop.trace, "lock", k_inj)
    n = cmp_cycles_to(loop.trace, "lock", k_inj)
    chk.check(n is not None and n <= LOCK_FLAG_MAX,
              f"{tag}: lock flag {n} comparison cycles after inj_en (at most {LOCK_FLAG_MAX})")
    return k_inj, k_lock


def edge_setup():
    """The 7.0 GHz code, the amplitude code the amplitude loop leaves (one below the peak
    comparator's trip), the plant's code frequencies and the lock edges above and below that
    code (probe plants, harness.lock_edge), measured once."""
    if not _edges:
        fc = f_codes()
        code = expected_band_code(fc, F_REF)
        trip = trip_code()
        amp = trip - 1 if trip <= 63 else 63
        _edges.update(fc=fc, code=code, amp=amp,
                      edge={s: harness.lock_edge(Plant, PARAMS, fc[code], code, amp, s, SEED)
                            for s in (+1, -1)})
    return _edges


async def hold_codes(loop: Loop, code: int, amp: int, seed: int) -> None:
    """Reset with a plant at F_REF, then hold the bank at `code` and the amplitude at `amp`
    through the register block (OVR_BANK, OVR_AMP, then OVR bits 0 and 1)."""
    await loop.reset(new_plant(F_REF, seed))
    loop.new_trace()
    await loop.run(150)
    await loop.spi(True, 0x0A, code)
    await loop.spi(True, 0x0B, amp)
    await loop.spi(True, 0x09, 0x03)


async def held_run(loop: Loop, chk: Checks, f_ref: float, seed: int, code: int, amp: int,
                   n_run: int, tag: str, chain_phase: float | None = None):
    """With the codes held (hold_codes): a restart through the register block (CTRL bit 0), a
    new plant at f_ref (seed) taken in the sequencer's bias wait that follows, the sequencer to
    injection (the overrides skip the amplitude loop and band search), then n_run cycles;
    returns the trace index of inj_en rising, or None. chain_phase, when given, sets the new
    plant's reference chain state (Plant.set_chain_phase)."""
    await loop.spi(True, 0x08, 0x01)
    loop.plant = new_plant(f_ref, seed)
    if chain_phase is not None:
        loop.plant.set_chain_phase(chain_phase)
    k0 = len(loop.trace)
    await loop.run(START_LIMIT, until=lambda r: r["inj_en"] or r["band_fail"])
    k_inj = first_high(loop.trace, "inj_en", k0)
    r = loop.trace[k_inj] if k_inj is not None else {}
    if not chk.check(k_inj is not None and r["bank_code"] == code and r["amp_code"] == amp,
                     f"{tag}: injection on at the held codes (bank {code}, amplitude {amp})"):
        return None
    await loop.run(n_run)
    return k_inj


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def cold_start(dut):
    """Cold start to lock at 7.0 GHz: amplitude, band search, injection, lock; held 300 cycles."""
    loop = loop_of(dut)
    chk = Checks("cold_start", dut._log)
    fc = f_codes()
    exp = expected_band_code(fc, F_REF)
    trip = trip_code()
    k_inj, k_lock = await start_and_lock(loop, chk, F_REF, "7.0 GHz")
    fig = {}
    if k_inj is not None:
        r = loop.trace[k_inj]
        band_ok(chk, fc, F_REF, r["bank_code"], "7.0 GHz")
        chk.check(r["amp_code"] in (trip - 1, trip),
                  f"amplitude code held at {r['amp_code']} (the comparator trips at code "
                  f"{trip}: expected {trip - 1} or {trip})")
        fig["cold_start_cycles_to_inj"] = k_inj
        if k_lock is not None:
            fig["cold_start_cmp_cycles_inj_to_lock"] = 2 * (k_lock - k_inj)
            chk.check(loop.trace[k_lock]["locked"] == 1,
                      "the plant is locked (phase within 5 degrees of its settled value) when "
                      "the flag rises")
            k0 = len(loop.trace)
            await loop.run(300)
            t = loop.trace
            chk.check(high_cycles(t, "lock", k0) == 300 and high_cycles(t, "lol", k0) == 0,
                      "lock held 300 cycles, no lol")
            chk.check(code_changes(t, ("bank_code", "amp_code"), k_inj) == 0,
                      "bank and amplitude codes unchanged from injection on")
            chk.check(all(x["locked"] for x in t[k0:]), "the plant stays locked")
    invariants(chk, loop.trace)
    save("cold_start", chk, fig, loop.trace)


@cocotb.test()
async def band_search(dut):
    """Band search at references across the bank: the code, then lock, bank frozen."""
    loop = loop_of(dut)
    chk = Checks("band_search", dut._log)
    fc = f_codes()
    refs = [6.86e9, 6.93e9, 7.06e9, 7.14e9]
    # placed: NEAR_OFF_HZ below a code's frequency (the search must end on that code, the
    # bracket's upper code c) and above one (on c + 1); each code's vote may go either way
    # there, and the pair it then measures holds the same nearer code
    placed = [(fc[10] - NEAR_OFF_HZ, 10), (fc[21] + NEAR_OFF_HZ, 21)]
    # 6.5 and 7.5 GHz: searched here when they lie inside the plant's bank by half a bank step
    # or more (band search must then succeed); within half a step of the bank's end either
    # outcome is right, and the search must end consistently; outside, out_of_band takes them.
    edge = []
    for f in (6.5e9, 7.5e9):
        half = 0.5 * (fc[30] - fc[31] if f < 7.0e9 else fc[0] - fc[1])
        if fc[31] + half <= f <= fc[0] - half:
            refs.append(f)
        elif fc[31] - half < f < fc[0] + half:
            edge.append(f)
    for i, f in enumerate(refs):
        tag = f"{f / 1e9:.3f} GHz"
        k_inj, k_lock = await start_and_lock(loop, chk, f, tag, seed=SEED + 1 + i)
        if k_inj is None:
            continue
        band_ok(chk, fc, f, loop.trace[k_inj]["bank_code"], tag)
        await loop.run(60)
        invariants(chk, loop.trace)
    for i, (f, want) in enumerate(placed):
        tag = f"{f / 1e9:.4f} GHz ({NEAR_OFF_HZ / 1e6:.0f} MHz from code {want}'s frequency)"
        k_inj, k_lock = await start_and_lock(loop, chk, f, tag, seed=SEED + 11 + i)
        if k_inj is None:
            continue
        code = loop.trace[k_inj]["bank_code"]
        chk.check(code == want, f"{tag}: band search ends on the nearer code {want} (code {code})")
        await loop.run(60)
        invariants(chk, loop.trace)
    for i, f in enumerate(edge):
        tag = f"{f / 1e9:.3f} GHz (within half a step of the bank's end)"
        k = await start_up(loop, f, SEED + 7 + i)
        r = loop.trace[k] if k is not None else None
        ok = r is not None and (r["band_fail"] == 1 and r["bank_code"] in (0, 31)
                                or r["inj_en"] == 1 and abs(fc[r["bank_code"]] - f)
                                <= BAND_TOL * abs(fc[1] - fc[0] if f > 7e9 else fc[31] - fc[30]))
        chk.check(ok, f"{tag}: the search ends: "
                      + ("no end" if r is None else
                         f"band_fail {r['band_fail']}, inj_en {r['inj_en']}, code {r['bank_code']}"))
        await loop.run(60)
        invariants(chk, loop.trace)
    save("band_search", chk, dict(band_search_refs=len(refs) + len(placed) + len(edge)))


@cocotb.test()
async def lock_and_lol(dut):
    """Lock at 7.0 GHz; the reference jumps out of the lock range (twice the lock edge above,
    or below when above lands within a step of the bank's top): lol, and the relock (the
    register block's CFG bit 0, set at reset): injection gated, band search from the present
    code, injection again and the flag again, RELOCKS counting one. Then with CFG bit 0 clear
    a second jump the other way: lol holds, no relock; a restart calibrates again and locks."""
    loop = loop_of(dut)
    chk = Checks("lock_and_lol", dut._log)
    fc = f_codes()
    k_inj, k_lock = await start_and_lock(loop, chk, F_REF, "7.0 GHz")
    if k_lock is None:
        save("lock_and_lol", chk)
        return
    code = loop.trace[k_inj]["bank_code"]
    amp = loop.trace[k_inj]["amp_code"]
    # the jump goes up unless that lands within a bank step of the bank's top (where a vote of
    # band search can go either way and the relock may end in band_fail): then down
    side = +1
    edge = harness.lock_edge(Plant, PARAMS, fc[code], code, amp, side, SEED)
    if fc[code] + 2.0 * edge > fc[0] - (fc[0] - fc[1]):
        side = -1
        edge = harness.lock_edge(Plant, PARAMS, fc[code], code, amp, side, SEED)
    f_jump = fc[code] + side * 2.0 * edge
    await loop.run(20)
    k0 = len(loop.trace)
    loop.plant.set_reference(f_jump)
    bound = slip_bound(2.0, edge)
    await loop.run(bound // 2 + 20, until=lambda r: r["lol"])
    n = cmp_cycles_to(loop.trace, "lol", k0)
    chk.check(n is not None and n <= bound,
              f"reference to {f_jump / 1e9:.4f} GHz (twice the lock edge of "
              f"{edge / 1e6:.1f} MHz {'above' if side > 0 else 'below'} the oscillator): lol "
              f"after {n} comparison cycles (at most {bound}, the frequency check's bound)")
    figs = {} if n is None else dict(lol_cmp_cycles=n)
    if n is None:
        save("lock_and_lol", chk, figs)
        return
    # The relock: injection gated RELOCK_WAIT cycles after lol, band search from the code in
    # use, injection again (lol falls with it) and the flag again.
    k_lol = len(loop.trace) - 1
    await loop.run(RELOCK_WAIT + 4, until=lambda r: not r["inj_en"])
    k_off = first_low(loop.trace, "inj_en", k_lol)
    if chk.check(k_off is not None and k_off - k_lol <= RELOCK_WAIT + 1,
                 f"relock: injection gated {None if k_off is None else k_off - k_lol} cycles "
                 f"after lol (at most {RELOCK_WAIT + 1})"):
        await loop.run(START_LIMIT, until=lambda r: r["inj_en"] or r["band_fail"])
        k_inj2 = first_high(loop.trace, "inj_en", k_off)
        t = loop.trace
        if chk.check(k_inj2 is not None, "relock: injection enabled again"):
            band_ok(chk, fc, f_jump, t[k_inj2]["bank_code"], "the relock's band search")
            chk.check(high_cycles(t, "lol", k_lol) >= k_inj2 - k_lol,
                      "lol held from the loss of lock through the relock's band search")
            figs["relock_cycles_lol_to_inj"] = k_inj2 - k_lol
            figs["relock_codes_walked"] = abs(t[k_inj2]["bank_code"] - code)
            await loop.run(40, until=lambda r: r["lock"])
            n2 = cmp_cycles_to(loop.trace, "lock", k_inj2)
            chk.check(n2 is not None and n2 <= LOCK_FLAG_MAX
                      and high_cycles(loop.trace, "lol", k_inj2 + 1) == 0,
                      f"after the relock: lol low, the flag {n2} comparison cycles after inj_en "
                      f"(at most {LOCK_FLAG_MAX})")
            await loop.run(20)
            chk.check(loop.trace[-1]["lock"] == 1 and loop.trace[-1]["locked"] == 1,
                      "after the relock: lock held, the plant locked")
            v = await loop.spi(False, 0x07)
            chk.check(v == 1, f"RELOCKS reads {v} (1)")
            code = loop.trace[-1]["bank_code"]
    # Relock disabled (CFG = 0): a second jump, lol holds with injection on, no relock.
    await loop.spi(True, 0x0D, 0x00)
    v = await loop.spi(False, 0x0D)
    chk.check(v == 0, f"CFG written 0: reads {v}")
    edge2 = harness.lock_edge(Plant, PARAMS, fc[code], code, amp, -side, SEED)
    f_jump2 = fc[code] - side * 2.0 * edge2
    k0 = len(loop.trace)
    loop.plant.set_reference(f_jump2)
    await loop.run(slip_bound(2.0, edge2) // 2 + 20, until=lambda r: r["lol"])
    n3 = cmp_cycles_to(loop.trace, "lol", k0)
    chk.check(n3 is not None, f"reference to {f_jump2 / 1e9:.4f} GHz, relock off: lol after "
                              f"{n3} comparison cycles")
    k1 = len(loop.trace)
    await loop.run(200)
    t = loop.trace
    chk.check(high_cycles(t, "lol", k1) == 200 and high_cycles(t, "lock", k1) == 0
              and high_cycles(t, "inj_en", k1) == 200,
              "relock off: lol sticky for 200 cycles, lock low, injection on (no relock)")
    v = await loop.spi(False, 0x07)
    chk.check(v == 1, f"relock off: RELOCKS still reads {v} (1)")
    # Restart through the register block: the sequencer calibrates again at the new frequency.
    await loop.spi(True, 0x08, 0x01)
    k2 = len(loop.trace)
    await loop.run(START_LIMIT, until=lambda r: r["inj_en"] or r["band_fail"])
    k_inj3 = first_high(loop.trace, "inj_en", k2)
    chk.check(first_low(loop.trace, "lol", k2 - 1) is not None and k_inj3 is not None,
              "restart (CTRL bit 0): lol clears, the sequencer runs again to injection")
    if k_inj3 is not None:
        band_ok(chk, fc, f_jump2, loop.trace[k_inj3]["bank_code"], "new band search")
        await loop.run(40, until=lambda r: r["lock"])
        n4 = cmp_cycles_to(loop.trace, "lock", k_inj3)
        chk.check(n4 is not None and n4 <= LOCK_FLAG_MAX,
                  f"locks again {n4} comparison cycles after inj_en")
    await loop.spi(True, 0x0D, 0x01)
    invariants(chk, loop.trace)
    save("lock_and_lol", chk, figs)


async def lor_case(loop: Loop, chk: Checks, k_stop_rel: int, tag: str, frac: float = 0.0) -> dict:
    """Stop the reference k_stop_rel cycles from now, frac of a clk_ctl period into the period
    that follows (0: at its start), run LOR_TAIL cycles, start it again, run 60 more; the
    checks and figures of loss of reference (lor and gate counted in comparison cycles from
    the stop itself)."""
    if not 0.0 <= frac < 1.0:
        raise BenchError(f"a stop {frac} of a period into it: expected 0 <= frac < 1")
    await loop.run(k_stop_rel)
    k = len(loop.trace)                  # the reference stops in the period from edge k on
    before = dict(loop.trace[-1])
    if frac:
        loop.plant.stop_reference(frac * 64 / loop.plant.state["f_osc_hz"])
    else:
        loop.plant.stop_reference()
    await loop.run(LOR_TAIL)
    t = loop.trace
    n_lor = cmp_cycles_to(t, "lor", k)
    n_gate = cmp_cycles_to(t, "inj_en", k, level=0) if before["inj_en"] else 0
    if frac:
        n_lor = None if n_lor is None else round(n_lor - CMP_PER_CLK * frac, 3)
        if before["inj_en"] and n_gate is not None:
            n_gate = round(n_gate - CMP_PER_CLK * frac, 3)
    changes = code_changes(t, ("bank_code", "amp_code"), k)
    chk.check(n_lor is not None and n_lor <= LOR_MAX,
              f"{tag}: lor {n_lor} comparison cycles after the reference stops (at most {LOR_MAX})")
    chk.check(n_gate is not None and n_gate <= LOR_MAX,
              f"{tag}: injection gated {n_gate} comparison cycles after the stop (at most {LOR_MAX})")
    chk.check(changes == 0, f"{tag}: {changes} bank or amplitude code changes in the "
                            f"{2 * LOR_TAIL} comparison cycles after the stop (must be 0)")
    chk.check(high_cycles(t, "inj_en", len(t) - LOR_TAIL // 2) == 0 and t[-1]["lor"] == 1,
              f"{tag}: injection stays off, lor stays high")
    k_back = len(t)
    loop.plant.set_reference(F_REF)
    await loop.run(60)
    t = loop.trace
    chk.check(high_cycles(t, "lor", k_back) == 60 and high_cycles(t, "inj_en", k_back) == 0
              and code_changes(t, ("bank_code", "amp_code"), k_back) == 0,
              f"{tag}: the reference back: lor, injection off and the codes held until a restart")
    return dict(lor=n_lor, gate=n_gate, changes=changes + code_changes(t, ("bank_code", "amp_code"), k_back))


async def seq_state_when(loop: Loop, cond, frames: int = 40):
    """Read the sequencer's state (register SEQ) frame after frame until cond(state) holds, at
    most `frames` reads; returns the last state read. The cases watch the logic through its
    pins and its register block alone, so that they run on a routed netlist as well."""
    v = None
    for _ in range(frames):
        v = await loop.spi(False, 0x02)
        if cond(v):
            break
    return v


async def restart_and_lock(loop: Loop, chk: Checks, tag: str) -> None:
    await loop.spi(True, 0x08, 0x01)
    k = len(loop.trace)
    await loop.run(START_LIMIT, until=lambda r: r["inj_en"] or r["band_fail"])
    k_inj = first_high(loop.trace, "inj_en", k)
    lor_low = first_low(loop.trace, "lor", k - 1)
    ok = chk.check(k_inj is not None and lor_low is not None,
                   f"{tag}: restart (CTRL bit 0): lor clears and the sequencer runs to injection")
    if ok:
        await loop.run(40, until=lambda r: r["lock"])
        n = cmp_cycles_to(loop.trace, "lock", k_inj)
        chk.check(n is not None and n <= LOCK_FLAG_MAX, f"{tag}: locks again ({n} comparison cycles)")


@cocotb.test()
async def loss_of_reference(dut):
    """The reference stops while locked, and while band search runs: lor, gate, codes held;
    the reference returns; recovery only by a restart."""
    loop = loop_of(dut)
    chk = Checks("loss_of_reference", dut._log)
    rng = random.Random(SEED)
    figs = []
    # 1. locked
    k_inj, k_lock = await start_and_lock(loop, chk, F_REF, "7.0 GHz")
    if k_lock is not None:
        figs.append(await lor_case(loop, chk, rng.randrange(20, 60), "stop while locked"))
        await restart_and_lock(loop, chk, "after the stop while locked")
    invariants(chk, loop.trace)
    # 2. during band search (sequencer state 2, read through the register block's SEQ), at a
    #    seeded cycle of it
    await loop.reset(new_plant(F_REF, SEED + 11))
    loop.new_trace()
    state = await seq_state_when(loop, lambda v: v >= 2)
    if chk.check(state == 2, f"band search reached (SEQ reads {state})"):
        # at a seeded cycle anywhere in the search (some 2600 cycles)
        figs.append(await lor_case(loop, chk, rng.randrange(5, 2000), "stop during band search"))
        await restart_and_lock(loop, chk, "after the stop during band search")
    invariants(chk, loop.trace)
    # 3. locked at the band-search code with the codes held through the register block, so
    #    that each restart is the same locked loop up to its stop: LOR_PHASES stops spread over
    #    one ref_tick period; lor's and the gate's figures are the worst over every stop
    e = edge_setup()
    await hold_codes(loop, e["code"], e["amp"], SEED)

    async def locked_again(tag: str) -> bool:
        """A restart into the same locked loop (held_run, the same seed), up to its flag."""
        if await held_run(loop, chk, F_REF, SEED, e["code"], e["amp"], 0, tag) is None:
            return False
        await loop.run(40, until=lambda r: r["lock"])
        return chk.check(loop.trace[-1]["lock"] == 1, f"{tag}: locked before the stop")

    per_period = LOR_PHASES // 4
    for j in range(LOR_PHASES):
        frac = (j % per_period) / per_period
        tag = f"stop while locked, {j // per_period + frac:.3f} clk periods after the flag"
        if await locked_again(tag):
            figs.append(await lor_case(loop, chk, j // per_period, tag, frac))
    for off in LOR_AIMED_S:
        tag = f"stop while locked, {off * 1e9:+.2f} ns from a level change of ref_tick"
        if not await locked_again(tag):
            continue
        pl = loop.plant
        per = 64 / F_REF                     # locked: a clk_ctl period is 64 incoming cycles
        t_next = pl.next_tick_change_s()
        while t_next + off <= pl.t:          # the stop must lie ahead
            t_next += 128 / F_REF
        ahead = (t_next + off - pl.t) / per
        figs.append(await lor_case(loop, chk, int(ahead), tag, ahead - int(ahead)))
    invariants(chk, loop.trace)
    fig = lor_figures(figs) if len(figs) == 2 + LOR_PHASES + len(LOR_AIMED_S) else None
    save("loss_of_reference", chk, fig or {})


@cocotb.test()
async def out_of_band(dut):
    """References outside the bank: band search reports failure, injection stays off. One step
    beyond the frequencies of codes 0 and 31 (the plant's bank law at the parameters in use,
    the step that of the neighbouring code), and far outside: min(6.5 GHz, 0.97 f(31)) and
    max(7.5 GHz, 1.03 f(0)). At the step above the bank the register block's bank override is
    then written in FAIL: the code holds (dlf_bank moves it only during band search)."""
    loop = loop_of(dut)
    chk = Checks("out_of_band", dut._log)
    fc = f_codes()
    f_lo = min(6.5e9, 0.97 * fc[31])
    f_hi = max(7.5e9, 1.03 * fc[0])
    f_lo1 = fc[31] - (fc[30] - fc[31])
    f_hi1 = fc[0] + (fc[0] - fc[1])
    flagged = 1
    refs = ((f_lo1, 31, "one step below f(31)"), (f_hi1, 0, "one step above f(0)"),
            (f_lo, 31, "below the bank"), (f_hi, 0, "above the bank"))
    for i, (f, end_code, where) in enumerate(refs):
        tag = f"{f / 1e9:.4f} GHz, {where} (bank {fc[31] / 1e9:.4f} to {fc[0] / 1e9:.4f} GHz)"
        k = await start_up(loop, f, SEED + 21 + i)
        ok = k is not None and loop.trace[k]["band_fail"] == 1
        chk.check(ok, f"{tag}: band_fail within {START_LIMIT} cycles")
        if ok:
            chk.check(loop.trace[k]["bank_code"] == end_code,
                      f"{tag}: code left at {loop.trace[k]['bank_code']} (the bank's end {end_code})")
            k0 = len(loop.trace)
            await loop.run(200)
            t = loop.trace
            held = (high_cycles(t, "band_fail", k0) == 200 and high_cycles(t, "inj_en", 0) == 0
                    and high_cycles(t, "lock", 0) == 0)
            chk.check(held, f"{tag}: band_fail holds 200 cycles, injection never on, no lock")
            ok = ok and held
            if end_code == 0 and where.startswith("one step"):
                k1 = len(loop.trace)
                await loop.spi(True, 0x0A, 12)
                await loop.spi(True, 0x09, 0x01)
                await loop.run(20)
                n = code_changes(loop.trace, ("bank_code",), k1)
                chk.check(n == 0 and loop.trace[-1]["band_fail"] == 1,
                          f"{tag}: bank override (code 12) written in FAIL: {n} bank code changes, "
                          f"band_fail held")
        flagged = flagged if ok else 0
        invariants(chk, loop.trace)
    save("out_of_band", chk, dict(out_of_band_flagged=flagged, out_of_band_low_hz=f_lo,
                                  out_of_band_high_hz=f_hi, out_of_band_low_step_hz=f_lo1,
                                  out_of_band_high_step_hz=f_hi1))


@cocotb.test()
async def no_lock(dut):
    """The incoming clock beyond the lock edge of the 7.0 GHz code (bank and amplitude held by
    the register block's overrides), above and below: the plant beats, and the lock flag must
    not rise. At 15 % beyond (the specification's case: the incoming clock just outside the
    lock range) every check counts, and the flag must also stay low from the frequency check's
    bound to the end; at 5 % and 2 % the flag's check is a listed miss when it fails (printed,
    not counted in `failures`). At each: the plant's mean offset against Adler's beat, the
    phase sampler's code moving, and lol rising (a listed miss at 5 % and 2 %). The relock is
    off (CFG = 0), so the loop keeps beating with injection on after lol."""
    loop = loop_of(dut)
    chk = Checks("no_lock", dut._log)
    e = edge_setup()
    fc, code, amp = e["fc"], e["code"], e["amp"]
    await hold_codes(loop, code, amp, SEED + 31)
    # relock off (CFG bit 0 clear): after lol the loop keeps beating with injection on, as
    # the mean offset's check needs (with the codes held a relock would only restart it)
    await loop.spi(True, 0x0D, 0x00)
    figs = {}
    for j, (ratio, listed) in enumerate(NO_LOCK_RATIOS):
        pct = round(100 * (ratio - 1.0))
        for sign, name in ((+1, "above"), (-1, "below")):
            edge = e["edge"][sign]
            f_nl = fc[code] + sign * ratio * edge
            bound = slip_bound(ratio, edge)
            tag = f"{f_nl / 1e9:.4f} GHz, {name} the lock edge ({edge / 1e6:.1f} MHz) by {pct} %"
            k_inj = await held_run(loop, chk, f_nl, SEED + 31 + j, code, amp,
                                   NEAR_RUN if listed else bound // 2 + 300, tag)
            if k_inj is None:
                continue
            t = loop.trace
            # the plant beats at Adler's mean offset, and the phase sampler's code shows it
            f_beat = edge * math.sqrt(ratio ** 2 - 1.0)
            off = abs(mean_offset_hz(t, k_inj + 5, f_nl))
            chk.check(abs(off - f_beat) <= BEAT_TOL * f_beat,
                      f"{tag}: the plant beats at a mean offset of {off / 1e6:.2f} MHz (Adler, "
                      f"edge sqrt(r^2 - 1): {f_beat / 1e6:.2f} MHz, within {BEAT_TOL:.0%})")
            tr = gray_travel(t, k_inj)
            chk.check(tr["span"] >= 2 or tr["jumps"] >= 1,
                      f"{tag}: the phase sampler's code moves (a span of {tr['span']} states, "
                      f"{tr['jumps']} jumps of 2)")
            hi = high_cycles(t, "lock", k_inj)
            chk.check(hi == 0, f"{tag}: lock never rises after inj_en (it was high {2 * hi} "
                               f"comparison cycles)", listed=listed)
            key = f"no_lock_{name}" if not listed else f"no_lock_{pct}pct_{name}"
            figs[f"{key}_flag_high_cmp_cycles"] = 2 * hi
            n_lol = cmp_cycles_to(t, "lol", k_inj)
            chk.check(n_lol is not None, f"{tag}: lol rises ({n_lol} comparison cycles after "
                                         f"inj_en)", listed=listed)
            if n_lol is not None:
                figs[f"{key}_lol_cmp_cycles"] = n_lol
            if not listed:
                chk.check(high_cycles(t, "lock", k_inj + bound // 2) == 0,
                          f"{tag}: lock low from {bound} comparison cycles after inj_en to the "
                          f"end, lol {n_lol} comparison cycles after inj_en")
            invariants(chk, loop.trace)
    figs.update(held_bank_code=code, held_amp_code=amp, held_code_f_hz=fc[code],
                lock_edge_above_hz=e["edge"][+1], lock_edge_below_hz=e["edge"][-1])
    save("no_lock", chk, figs)


@cocotb.test()
async def lock_near_edge(dut):
    """The incoming clock inside the lock range of the 7.0 GHz code, at 0.5 to 0.98 of the lock
    edge, above and below (bank and amplitude held by the overrides), a new plant seed each run
    (so the divided clocks' phase at inj_en and the code the phase sampler holds): the plant
    locks, and the lock flag rises within 30 comparison cycles of inj_en with the plant locked,
    and holds with no lol to the run's end."""
    loop = loop_of(dut)
    chk = Checks("lock_near_edge", dut._log)
    e = edge_setup()
    fc, code, amp = e["fc"], e["code"], e["amp"]
    await hold_codes(loop, code, amp, SEED + 40)
    times = []
    for j, ratio in enumerate(LOCKED_RATIOS):
        for i in range(2 * LOCKED_SEEDS):
            sign = +1 if i % 2 == 0 else -1
            f = fc[code] + sign * ratio * e["edge"][sign]
            seed = SEED + 41 + 10 * j + i
            tag = (f"{f / 1e9:.4f} GHz, {ratio:.2f} of the lock edge "
                   f"{'above' if sign > 0 else 'below'} (seed {seed})")
            k_inj = await held_run(loop, chk, f, seed, code, amp, LOCKED_RUN, tag)
            if k_inj is None:
                times.append(None)
                continue
            t = loop.trace
            n = cmp_cycles_to(t, "lock", k_inj)
            times.append(n)
            if chk.check(n is not None and n <= LOCK_FLAG_MAX,
                         f"{tag}: lock flag {n} comparison cycles after inj_en (at most "
                         f"{LOCK_FLAG_MAX})") :
                k_lock = k_inj + n // 2
                chk.check(t[k_lock]["locked"] == 1, f"{tag}: the plant is locked (phase within 5 "
                                                    f"degrees of its settled value) as the flag rises")
                chk.check(high_cycles(t, "lock", k_lock) == len(t) - k_lock
                          and high_cycles(t, "lol", k_inj) == 0,
                          f"{tag}: lock held {len(t) - k_lock} cycles to the end, no lol")
            invariants(chk, loop.trace)
    save("lock_near_edge", chk, flag_time_figures(times, "locked"))


async def held_lock(loop: Loop, chk: Checks, seed: int, tag: str):
    """At 7.0 GHz with the codes held (the 7.0 GHz code and the amplitude loop's code), to
    injection and 20 cycles on, the flag checked; returns (k_inj or None, fc, code)."""
    e = edge_setup()
    fc, code, amp = e["fc"], e["code"], e["amp"]
    await hold_codes(loop, code, amp, seed)
    k_inj = await held_run(loop, chk, F_REF, seed, code, amp, 20, tag)
    if k_inj is not None:
        n = cmp_cycles_to(loop.trace, "lock", k_inj)
        chk.check(n is not None and n <= LOCK_FLAG_MAX,
                  f"{tag}: lock flag {n} comparison cycles after inj_en (at most {LOCK_FLAG_MAX})")
    return k_inj, fc, code


@cocotb.test()
async def lock_drift(dut):
    """Locked at 7.0 GHz with the codes held; then over DRIFT_CYCLES clk cycles (2000
    comparison cycles) the reference chain's delay drifts from its tt value to its slow one
    (192.1 ps, 2.7 states of the phase sampler) and the free-running frequency by one bank
    step, both linearly, the bank frozen: the flag stays up with no lol, the plant stays
    locked, and the phase sampler's code travels by 2 states or more (the drift the detector
    must follow)."""
    loop = loop_of(dut)
    chk = Checks("lock_drift", dut._log)
    tag = "drift"
    k_inj, fc, code = await held_lock(loop, chk, SEED + 50, tag)
    figs = {}
    if k_inj is not None:
        step = fc[code] - fc[code + 1]
        d_span = SAMPLER_DELAY_S[1] - SAMPLER_DELAY_S[0]
        k0 = len(loop.trace)
        for i in range(DRIFT_CYCLES):
            x = (i + 1) / DRIFT_CYCLES
            loop.plant.set_sampler_delay(x * d_span)
            loop.plant.set_free_shift(x * step)
            await loop.run(1)
        t = loop.trace
        tr = gray_travel(t, k0)
        chk.check(high_cycles(t, "lock", k0) == DRIFT_CYCLES and high_cycles(t, "lol", k_inj) == 0,
                  f"{tag}: the sampler delay {d_span * 1e12:.1f} ps later and the free-running "
                  f"frequency {step / 1e6:.1f} MHz (one step) higher over {2 * DRIFT_CYCLES} "
                  f"comparison cycles: lock held throughout, no lol")
        chk.check(all(r["locked"] for r in t[k0:]), f"{tag}: the plant stays locked")
        chk.check(abs(tr["net"]) >= 2,
                  f"{tag}: the phase sampler's code travels {tr['net']:+d} states net (span "
                  f"{tr['span']}, {tr['jumps']} jumps): at least 2")
        figs = dict(drift_code_travel_states=tr["net"], drift_cmp_cycles=2 * DRIFT_CYCLES)
    invariants(chk, loop.trace)
    save("lock_drift", chk, figs)


@cocotb.test()
async def lock_glitch(dut):
    """Locked at 7.0 GHz with the codes held, one sample of the phase sampler's code 2 states
    off: the flag stays up with no lol."""
    loop = loop_of(dut)
    chk = Checks("lock_glitch", dut._log)
    tag = "glitch"
    k_inj, _, _ = await held_lock(loop, chk, SEED + 60, tag)
    if k_inj is not None:
        k0 = len(loop.trace)
        loop.plant.glitch_phase_sample(1)
        await loop.run(GLITCH_RUN)
        t = loop.trace
        tr = gray_travel(t, k0 - 1)
        chk.check(tr["jumps"] == 2, f"{tag}: the code read 2 states off for one cycle ({tr['jumps']} "
                                    f"jumps of 2, expected 2: off and back)")
        chk.check(high_cycles(t, "lock", k0) == GLITCH_RUN and high_cycles(t, "lol", k_inj) == 0,
                  f"{tag}: lock held {GLITCH_RUN} cycles after the glitch, no lol")
    invariants(chk, loop.trace)
    save("lock_glitch", chk)


@cocotb.test()
async def lock_dither(dut):
    """Locked at 7.0 GHz with the codes held and the divided edges within the detector's
    resolution (model/plant.py, PFD_WINDOW_S): a first run finds the locked phase, a second
    with the same seed sets the reference chain's state that puts the edges together, so the
    decision dithers; the flag rises within 30 comparison cycles and stays up with no lol."""
    loop = loop_of(dut)
    chk = Checks("lock_dither", dut._log)
    e = edge_setup()
    fc, code, amp = e["fc"], e["code"], e["amp"]
    seed = SEED + 70
    await hold_codes(loop, code, amp, seed)
    figs = {}
    k_probe = await held_run(loop, chk, F_REF, seed, code, amp, 30, "dither, the probe run")
    if k_probe is not None and chk.check(loop.trace[-1]["locked"] == 1,
                                         "dither, the probe run: the plant locked"):
        chain = loop.plant.ref_off_for_edges(0.0)
        tag = "dither (the divided edges together)"
        k_inj = await held_run(loop, chk, F_REF, seed, code, amp, DITHER_RUN, tag,
                               chain_phase=chain)
        if k_inj is not None:
            t = loop.trace
            nd = code_changes(t, ("bb_early",), k_inj + 5)
            chk.check(nd >= 10, f"{tag}: the decision changed {nd} times in the "
                                f"{2 * (len(t) - k_inj - 5)} comparison cycles after the pull-in "
                                f"(at least 10: it dithers)")
            n = cmp_cycles_to(t, "lock", k_inj)
            if chk.check(n is not None and n <= LOCK_FLAG_MAX,
                         f"{tag}: lock flag {n} comparison cycles after inj_en (at most "
                         f"{LOCK_FLAG_MAX})"):
                k_lock = k_inj + n // 2
                chk.check(high_cycles(t, "lock", k_lock) == len(t) - k_lock
                          and high_cycles(t, "lol", k_inj) == 0,
                          f"{tag}: lock held {len(t) - k_lock} cycles to the end, no lol")
            chk.check(all(r["locked"] for r in t[k_inj + 10:]), f"{tag}: the plant locked")
            figs = dict(dither_decision_changes=nd)
            if n is not None:
                figs["dither_flag_cmp_cycles"] = n
    invariants(chk, loop.trace)
    save("lock_dither", chk, figs)


@cocotb.test()
async def spi(dut):
    """The register block while locked: reads, writes, overrides, the monitor, restart."""
    loop = loop_of(dut)
    chk = Checks("spi", dut._log)
    k_inj, k_lock = await start_and_lock(loop, chk, F_REF, "7.0 GHz")
    if k_lock is None:
        save("spi", chk)
        return
    await loop.run(10)
    v = await loop.spi(False, 0x00)
    chk.check(v == 0x71, f"ID reads 0x{v:02x} (0x71)")
    v = await loop.spi(False, 0x0D)
    chk.check(v == 0x01, f"CFG reads 0x{v:02x} (0x01: relock enabled at reset)")
    v = await loop.spi(False, 0x07)
    chk.check(v == 0, f"RELOCKS reads {v} (0: no relock since reset)")
    pins = loop.trace[-1]
    st = await loop.spi(False, 0x01)
    exp = (pins["lock"] | pins["lol"] << 1 | pins["lor"] << 2 | pins["band_fail"] << 3
           | pins["inj_en"] << 4 | pins["bias_en"] << 5)
    chk.check(st == exp, f"STATUS 0x{st:02x} equals the pins (0x{exp:02x}: lock, inj_en, bias_en)")
    v = await loop.spi(False, 0x02)
    chk.check(v == 4, f"SEQ reads {v} (4, INJ)")
    v = await loop.spi(False, 0x03)
    chk.check(v == loop.trace[-1]["bank_code"], f"BANK reads {v} (pin {loop.trace[-1]['bank_code']})")
    v = await loop.spi(False, 0x04)
    chk.check(v == loop.trace[-1]["amp_code"], f"AMP reads {v} (pin {loop.trace[-1]['amp_code']})")
    await loop.spi(True, 0x0C, 40)
    v = await loop.spi(False, 0x0C)
    chk.check(v == 40 and loop.trace[-1]["inj_code"] == 40,
              f"INJ written 40: reads {v}, pin {loop.trace[-1]['inj_code']}")
    chk.check(loop.trace[-1]["lock"] == 1 and loop.trace[-1]["locked"] == 1,
              "lock holds through the injection-code change")
    await loop.spi(True, 0x0C, 63, nbits=12)
    chk.check(loop.trace[-1]["inj_code"] == 40, "a frame cut after 12 bits writes nothing")
    # The bank override under injection: the bank must not move.
    code = loop.trace[-1]["bank_code"]
    k0 = len(loop.trace)
    await loop.spi(True, 0x0A, (code + 3) % 32)
    await loop.spi(True, 0x09, 0x01)
    await loop.run(50)
    chk.check(code_changes(loop.trace, ("bank_code",), k0) == 0,
              "bank override written while injection is on: the bank code does not move")
    await loop.spi(True, 0x09, 0x00)
    # The monitor: a reading on request.
    k1 = len(loop.trace)
    await loop.spi(True, 0x08, 0x02)
    n = 0
    st = 0
    while n < 40 and not st & 0x80:
        st = await loop.spi(False, 0x01)
        n += 1
    chk.check(st & 0x80 and not st & 0x40, f"monitor: done after {n} status reads, not busy")
    chk.check(high_cycles(loop.trace, "qmon_en", k1) > 0 and loop.trace[-1]["qmon_en"] == 0,
              "monitor: qmon_en high during the reading, low after it")
    v = await loop.spi(False, 0x05)
    err = float(loop.plant.state["quadrature_error_deg"])
    mon = PARAMS["monitor"]
    lo, hi = monitor_reading_bounds(err, float(mon["gain_v_per_rad"]), float(mon["lsb_v"]))
    chk.check(lo <= v <= hi, f"QMON_READ reads {v}: the plant's quadrature error {err:.3f} "
                             f"degrees reads {lo} to {hi}")
    # Restart: injection off at once, then the whole sequence again.
    k2 = len(loop.trace)
    await loop.spi(True, 0x08, 0x01)
    k3 = len(loop.trace)
    v = await loop.spi(False, 0x02)
    chk.check(v in (0, 1), f"after restart SEQ reads {v} (0 BIAS or 1 AMP)")
    chk.check(loop.trace[k3]["inj_en"] == 0 and loop.trace[k3]["lock"] == 0,
              "restart: injection off and lock low")
    await loop.run(START_LIMIT, until=lambda r: r["lock"])
    chk.check(loop.trace[-1]["lock"] == 1, "locks again after the restart")
    # The quadrature-injection mode (CFG bit 1): written while locked it waits for injection to
    # be gated; a restart takes it, and the loop locks in it as in the base mode (the plant is
    # the base mode's: the mode's analog difference is not modelled here).
    chk.check(all(r["qinj"] == 0 for r in loop.trace), "qinj 0 from reset on (the base mode)")
    k4 = len(loop.trace)
    await loop.spi(True, 0x0D, 0x03)
    v = await loop.spi(False, 0x0D)
    await loop.run(20)
    chk.check(v == 0x03 and high_cycles(loop.trace, "qinj", k4) == 0
              and loop.trace[-1]["lock"] == 1,
              f"CFG written 0x03 while locked: reads 0x{v:02x}, qinj stays 0 under injection, "
              "lock holds")
    k5 = len(loop.trace)
    await loop.spi(True, 0x08, 0x01)
    await loop.run(START_LIMIT, until=lambda r: r["lock"])
    t5 = loop.trace[k5:]
    k_off5 = next((i for i, r in enumerate(t5) if not r["inj_en"]), None)
    k_on = next((i for i, r in enumerate(t5) if r["qinj"]), None)
    k_inj5 = (next((i for i, r in enumerate(t5) if i > k_off5 and r["inj_en"]), None)
              if k_off5 is not None else None)
    chk.check(None not in (k_off5, k_on, k_inj5) and k_off5 <= k_on < k_inj5
              and all(r["qinj"] for r in t5[k_on:]),
              f"restart: injection gated at cycle {k_off5}, qinj rises at {k_on}, before "
              f"injection comes back (at {k_inj5}), and stays up")
    chk.check(loop.trace[-1]["lock"] == 1, "locks in the quadrature-injection mode")
    v = await loop.spi(False, 0x02)
    chk.check(v == 0x0C, f"SEQ reads 0x{v:02x} (0x0c: INJ, the mode in use)")
    invariants(chk, loop.trace[k2:])
    save("spi", chk)
