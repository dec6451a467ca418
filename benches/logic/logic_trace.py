"""Measurements of the logic bench on its per-cycle trace (no simulator needed).

A trace is a list of dicts, one for each clk_ctl cycle n (0, 1, 2, ...), holding the logic's
outputs read after the rising edge n (bias_en, amp_code, bank_code, inj_code, inj_en, lock,
lol, lor, band_fail, ...) and, where the bench adds them, the plant's state for the period that
starts at edge n. One clk_ctl cycle is two comparison cycles (clk_ctl = 109.375 MHz, the
comparison clock 218.75 MHz).

Each function raises TraceError on a trace it can't read (empty, a missing key, a value that
is not 0 or 1 for a flag, a cycle index out of range), so that a garbled input fails.
"""
from __future__ import annotations

import math

CMP_PER_CLK = 2          # comparison cycles in one clk_ctl period
INJ_CODE = 48            # inj_code at reset (rtl/regs.sv, register INJ): the injection code in use


class TraceError(ValueError):
    """The trace is empty or garbled, or an index lies outside it."""


def _col(trace, key: str) -> list:
    if not isinstance(trace, (list, tuple)) or not trace:
        raise TraceError("empty trace")
    out = []
    for n, row in enumerate(trace):
        if not isinstance(row, dict) or key not in row:
            raise TraceError(f"cycle {n}: no {key!r} in the trace")
        v = row[key]
        if isinstance(v, bool) or not isinstance(v, int):
            raise TraceError(f"cycle {n}: {key} = {v!r} is not a whole number")
        out.append(v)
    return out


def _flag(trace, key: str) -> list:
    col = _col(trace, key)
    for n, v in enumerate(col):
        if v not in (0, 1):
            raise TraceError(f"cycle {n}: flag {key} = {v!r} is not 0 or 1")
    return col


def _start(trace, start: int) -> None:
    if isinstance(start, bool) or not isinstance(start, int) or not 0 <= start < len(trace):
        raise TraceError(f"start cycle {start!r} lies outside the trace of {len(trace)} cycles")


def first_high(trace, key: str, start: int = 0):
    """The first cycle >= start with flag `key` high, or None."""
    _start(trace, start)
    col = _flag(trace, key)
    for n in range(start, len(col)):
        if col[n]:
            return n
    return None


def first_low(trace, key: str, start: int = 0):
    """The first cycle >= start with flag `key` low, or None."""
    _start(trace, start)
    col = _flag(trace, key)
    for n in range(start, len(col)):
        if not col[n]:
            return n
    return None


def cmp_cycles_to(trace, key: str, start: int, level: int = 1):
    """Comparison cycles from clk_ctl edge `start` to the first edge >= start at which flag
    `key` reads `level`; None if it never does within the trace."""
    if level not in (0, 1):
        raise TraceError(f"level {level!r} is not 0 or 1")
    n = first_high(trace, key, start) if level else first_low(trace, key, start)
    return None if n is None else CMP_PER_CLK * (n - start)


def code_changes(trace, keys=("bank_code", "amp_code"), start: int = 0) -> int:
    """Changes of any of the codes `keys` between consecutive cycles from `start` on (the
    value at `start - 1`, when there is one, counts as the value before)."""
    _start(trace, start)
    cols = [_col(trace, k) for k in keys]
    n0 = max(start - 1, 0)
    return sum(1 for col in cols for n in range(n0 + 1, len(col)) if col[n] != col[n - 1])


def moves_under(trace, code: str = "bank_code", gate: str = "inj_en") -> int:
    """Edges on which `code` changed while `gate` was high in the cycle before (the bank code
    must never move with injection on)."""
    c = _col(trace, code)
    g = _flag(trace, gate)
    return sum(1 for n in range(1, len(c)) if g[n - 1] and c[n] != c[n - 1])


def moves_from_wait(trace, wait: int, code: str = "bank_code", gate: str = "inj_en") -> int:
    """Edges on which `code` changed from the wait for injection on to the end of injection:
    for each run of rows with `gate` high, starting at row k, the changes on the edges of rows
    k - wait + 1 (the sequencer entered WAIT_INJ at row k - wait, `wait` edges before injection)
    up to the edge after the run's last row. A run that starts at row 0 is counted from its
    start."""
    if isinstance(wait, bool) or not isinstance(wait, int) or wait < 0:
        raise TraceError(f"wait {wait!r} is not a whole number of cycles")
    c = _col(trace, code)
    g = _flag(trace, gate)
    edges = set()
    for k in range(len(g)):
        if g[k] and (k == 0 or not g[k - 1]):
            end = k
            while end + 1 < len(g) and g[end + 1]:
                end += 1
            lo = max(1, k - wait + 1) if k > 0 else 1
            edges.update(range(lo, min(end + 2, len(c))))
    return sum(1 for n in sorted(edges) if c[n] != c[n - 1])


def both_high(trace, a: str, b: str) -> int:
    """Cycles in which flags a and b are both high (for example inj_en with lor)."""
    fa, fb = _flag(trace, a), _flag(trace, b)
    return sum(1 for x, y in zip(fa, fb) if x and y)


def high_cycles(trace, key: str, start: int = 0) -> int:
    """Cycles from `start` on with flag `key` high."""
    _start(trace, start)
    return sum(_flag(trace, key)[start:])


def expected_band_code(f_codes, f_ref: float):
    """The upper code c of band search's bracket: the highest code whose free-running
    frequency is above f_ref (f_codes[c] is the frequency of code c, falling with c); the
    search ends on the nearer of c and c + 1 (rtl/dlf_bank.sv). None when f_ref is above
    every code's frequency or below every one (the search must then fail)."""
    f = list(f_codes)
    if len(f) != 32:
        raise TraceError(f"{len(f)} code frequencies (expected 32)")
    for c in range(1, 32):
        if not f[c] < f[c - 1]:
            raise TraceError(f"the frequency does not fall from code {c - 1} to {c}")
    if not (f[31] < f_ref < f[0]):
        return None
    return max(c for c in range(32) if f[c] > f_ref)


def spi_frame_bits(write: bool, addr: int, data: int) -> list:
    """The 16 bits of a frame, first sent first: R/W (1 = write), 7 address bits, 8 data bits,
    each most significant first (rtl/regs.sv)."""
    if not isinstance(addr, int) or isinstance(addr, bool) or not 0 <= addr <= 127:
        raise TraceError(f"address {addr!r} is not 0..127")
    if not isinstance(data, int) or isinstance(data, bool) or not 0 <= data <= 255:
        raise TraceError(f"data {data!r} is not 0..255")
    word = (int(bool(write)) << 15) | (addr << 8) | data
    return [(word >> (15 - i)) & 1 for i in range(16)]


def bits_value(bits) -> int:
    """The number that bits (most significant first, each 0 or 1) spell."""
    v = 0
    for b in bits:
        if b not in (0, 1):
            raise TraceError(f"bit {b!r} is not 0 or 1")
        v = (v << 1) | b
    return v


def lor_figures(cases) -> dict | None:
    """The loss-of-reference figures over its cases, each a dict(lor=, gate=, changes=):
    the largest lor and gate counts (comparison cycles from the stop, fractional where the
    stop fell inside a clk_ctl period) and the sum of the code changes (whole numbers); None
    when there is no case or a case has a count missing (None), so that no figure is printed."""
    cases = list(cases)
    if not cases:
        return None
    for c in cases:
        for k in ("lor", "gate", "changes"):
            v = c.get(k) if isinstance(c, dict) else None
            if v is None:
                return None
            kinds = (int,) if k == "changes" else (int, float)
            if (isinstance(v, bool) or not isinstance(v, kinds) or not math.isfinite(v)
                    or v < 0):
                raise TraceError(f"loss-of-reference case: {k} = {v!r}")
    return dict(lor_cycles=max(c["lor"] for c in cases),
                lor_gate_cycles=max(c["gate"] for c in cases),
                lor_code_changes=sum(c["changes"] for c in cases))


def flag_time_figures(times, prefix: str) -> dict:
    """Figures of a set of runs' flag times (comparison cycles from inj_en; None for a run whose
    flag never rose): {prefix}_runs and {prefix}_flag_missing, and only when every run got the
    flag, {prefix}_flag_cmp_min, {prefix}_flag_cmp_max (the worst) and the number of runs at
    each time, {prefix}_flag_at_N_cmp (the distribution). No run, or a time that is not a whole
    number of cycles, raises TraceError."""
    times = list(times)
    if not times:
        raise TraceError("no runs")
    for t in times:
        if t is not None and (isinstance(t, bool) or not isinstance(t, int) or t < 0):
            raise TraceError(f"flag time {t!r} is not a whole number of comparison cycles")
    got = [t for t in times if t is not None]
    out = {f"{prefix}_runs": len(times), f"{prefix}_flag_missing": len(times) - len(got)}
    if len(got) == len(times):
        out[f"{prefix}_flag_cmp_min"] = min(got)
        out[f"{prefix}_flag_cmp_max"] = max(got)
        for t in sorted(set(got)):
            out[f"{prefix}_flag_at_{t}_cmp"] = got.count(t)
    return out


def monitor_reading_bounds(err_deg: float, gain_v_per_rad: float, lsb_v: float) -> tuple:
    """The range a reading of the monitor's search (rtl/qmon_ctrl.sv, the sum of its swap-0
    and swap-1 results) takes for a quadrature error err_deg, with the monitor's gain (V/rad)
    and DAC step (V) at the summing node (model/monitor.py, Q1): the swap-0 result is
    floor(r0) and the swap-1 result floor(63 - r1), with r0 + 63 - r1 = 63 + 2 p, p = gain
    sin(err) / lsb (the offset cancels), so the sum is floor(63 + 2 p) or one less; one more
    code either way for the average's settling within the search's wait. Returns (lo, hi),
    inclusive."""
    for name, v in (("err_deg", err_deg), ("gain_v_per_rad", gain_v_per_rad), ("lsb_v", lsb_v)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise TraceError(f"{name} = {v!r} is not a number")
    if not gain_v_per_rad > 0 or not lsb_v > 0:
        raise TraceError("the monitor's gain and DAC step must be positive")
    top = math.floor(63.0 + 2.0 * gain_v_per_rad * math.sin(math.radians(err_deg)) / lsb_v)
    return top - 2, top + 1


def result_word(item: dict) -> str:
    """The word of a case's check (a dict with `ok`, and `listed` for a check that is a listed
    miss when it fails): PASS, FAIL, or MISS."""
    ok = item["ok"]
    listed = item.get("listed", False)
    if not isinstance(ok, bool) or not isinstance(listed, bool):
        raise TraceError(f"check {item!r}: ok and listed must be true or false")
    if ok:
        return "PASS"
    return "MISS" if listed else "FAIL"


GRAY_STATE = {0b00: 0, 0b01: 1, 0b11: 2, 0b10: 3}   # osc_ph to the divide-by-2 state


def gray_travel(trace, start: int = 0, key: str = "osc_ph") -> dict:
    """The phase sampler's code from `start` on, unwrapped: steps of +1 and -1 summed (net),
    the span of the sum (largest less smallest) and the number of jumps of 2 states (both bits
    changed: no direction, not summed)."""
    _start(trace, start)
    col = _col(trace, key)
    for n, v in enumerate(col):
        if v not in GRAY_STATE:
            raise TraceError(f"cycle {n}: {key} = {v!r} is not a 2-bit code")
    pos = lo = hi = 0
    jumps = 0
    for n in range(start + 1, len(col)):
        d = (GRAY_STATE[col[n]] - GRAY_STATE[col[n - 1]]) % 4
        if d == 1:
            pos += 1
        elif d == 3:
            pos -= 1
        elif d == 2:
            jumps += 1
        lo, hi = min(lo, pos), max(hi, pos)
    return dict(net=pos, span=hi - lo, jumps=jumps)


def mean_offset_hz(trace, start: int, f_ref: float, key: str = "f_osc_hz") -> float:
    """The oscillator's mean frequency from `start` on (the mean of the per-cycle frequencies,
    each over 64 oscillator cycles) less f_ref: a beating loop's mean offset."""
    _start(trace, start)
    vals = []
    for n in range(start, len(trace)):
        v = trace[n].get(key) if isinstance(trace[n], dict) else None
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise TraceError(f"cycle {n}: {key} = {v!r} is not a positive frequency")
        vals.append(float(v))
    # the mean period (64 cycles each): the mean frequency over the whole span
    return len(vals) / sum(1.0 / v for v in vals) - f_ref
