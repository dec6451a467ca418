"""The logic bench's closed loop in cocotb: iresclk_ctrl (Icarus) around the model's plant.

Each clk_ctl cycle (period 9.142 ns; the RTL's timescale is 1 ns / 1 ps):
  at the falling edge after rising edge n, the bench reads every output of iresclk_ctrl (an x
  or z bit is an error), records them with the plant's state, calls plant.cycle() with the
  codes (the plant advances one clk_ctl period, the one that starts at edge n) and drives the
  inputs it returns (bb_early, bb_late, pk_high, qmon_high, ref_tick, osc_ph), which the logic
  samples at edge n + 1: the analog side's retiming flops present their decisions half a
  period ahead (osc_ph: the phase sampler's kit flop took it at edge n, model/plant.py).
The SPI master drives spi_csn, spi_sclk and spi_mosi at the same falling edges, with sclk high
and low for SPI_HALF clk cycles each (rtl/regs.sv asks for at least 4), and samples spi_miso
as it raises sclk.
"""
from __future__ import annotations

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from logic_trace import INJ_CODE, spi_frame_bits, bits_value, result_word  # noqa: F401

CLK_PS = 9142            # clk_ctl period in ps (109.375 MHz: 9142.857 ps)
SPI_HALF = 5             # clk cycles of sclk high and of sclk low (45.7 ns; 10.9 MHz)

OUTPUTS = ["bias_en", "amp_code", "bank_code", "inj_code", "inj_en", "qinj", "qmon_code",
           "qmon_swap", "qmon_en", "lock", "lol", "lor", "band_fail", "spi_miso"]
PLANT_INPUTS = ["bb_early", "bb_late", "pk_high", "qmon_high", "ref_tick", "osc_ph"]


class BenchError(RuntimeError):
    """An output bit is x or z, or the bench can't go on."""


class Checks:
    """The checks of one case: each a line 'PASS: case: what' or 'FAIL: case: what'. A check
    made with listed=True is a listed miss when it fails: it stays in the results and is
    printed ('MISS: case: what'), and the bench counts it apart from `failures`."""

    def __init__(self, case: str, log=None):
        self.case = case
        self.items: list[dict] = []
        self.log = log

    def check(self, ok, what: str, listed: bool = False) -> bool:
        ok = bool(ok)
        item = dict(case=self.case, ok=ok, what=what)
        if listed:
            item["listed"] = True
        self.items.append(item)
        line = f"{result_word(item)}: {self.case}: {what}"
        if self.log:
            self.log.info(line)
        return ok



class Loop:
    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.n = 0                  # clk_ctl edges since the bench started
        self.trace: list[dict] = []
        self.spi_gen = None         # generator of (csn, sclk, mosi) per cycle
        self.spi_result = None
        self._clock = None

    async def start(self):
        # cocotb ends a test's tasks with the test: each case starts the clock again
        if self._clock is None or self._clock.done():
            d = self.dut
            for name in ("bb_early", "bb_late", "ref_tick", "osc_ph", "pk_high", "qmon_high",
                         "spi_sclk", "spi_mosi"):
                getattr(d, name).value = 0
            d.spi_csn.value = 1
            d.rst_n.value = 0
            self._clock = Clock(d.clk, CLK_PS, unit="ps").start(start_high=False)
            await FallingEdge(d.clk)

    def outputs(self) -> dict:
        row = {}
        for name in OUTPUTS:
            v = getattr(self.dut, name).value
            try:
                row[name] = int(v)
            except ValueError as exc:
                raise BenchError(f"cycle {self.n}: output {name} = {v} is not 0 or 1 on "
                                 f"every bit") from exc
        return row

    def new_trace(self):
        self.trace = []

    async def step(self):
        """One clk_ctl cycle: read, record, advance the plant, drive the inputs."""
        await FallingEdge(self.dut.clk)
        self.n += 1
        row = self.outputs()
        row["n"] = self.n
        if self.plant is not None:
            ins = self.plant.cycle(
                bias_en=row["bias_en"], amp_code=row["amp_code"], bank_code=row["bank_code"],
                inj_code=row["inj_code"], inj_en=row["inj_en"], qmon_code=row["qmon_code"],
                qmon_swap=row["qmon_swap"], qmon_en=row["qmon_en"])
            st = self.plant.state
            row["f_osc_hz"] = float(st["f_osc_hz"])
            row["phase_deg"] = float(st["phase_deg"])
            row["locked"] = int(bool(st["locked"]))
            row["amplitude_v"] = float(st["amplitude_v"])
            row["after_stop"] = int(bool(st.get("decision_after_stop", False)))
            row["pk_after_stop"] = int(bool(st.get("pk_after_stop", False)))
            row.update({k: int(ins[k]) for k in PLANT_INPUTS})
            for k in PLANT_INPUTS:
                getattr(self.dut, k).value = int(ins[k])
        if self.spi_gen is not None:
            try:
                csn, sclk, mosi = next(self.spi_gen)
                self.dut.spi_csn.value = csn
                self.dut.spi_sclk.value = sclk
                self.dut.spi_mosi.value = mosi
            except StopIteration as stop:
                self.spi_result = stop.value
                self.spi_gen = None
        self.trace.append(row)
        return row

    async def run(self, n_max: int, until=None) -> int:
        """Step up to n_max cycles, stopping after the first cycle whose row makes until(row)
        true; returns the cycles stepped."""
        for k in range(n_max):
            row = await self.step()
            if until is not None and until(row):
                return k + 1
        return n_max

    async def reset(self, plant, cycles: int = 4):
        """rst_n low for `cycles` cycles with a new plant, then high."""
        await self.start()
        self.plant = plant
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1

    # ---- SPI master (mode 0)
    def _frame(self, bits):
        miso = []
        for _ in range(SPI_HALF):
            yield (0, 0, 0)
        for b in bits:
            for _ in range(SPI_HALF):
                yield (0, 0, b)
            miso.append(int(self.dut.spi_miso.value))   # sampled as sclk rises
            for _ in range(SPI_HALF):
                yield (0, 1, b)
        for _ in range(SPI_HALF):
            yield (0, 0, 0)
        for _ in range(SPI_HALF):
            yield (1, 0, 0)
        return miso

    async def spi(self, write: bool, addr: int, data: int = 0, nbits: int = 16) -> int:
        """One frame (cut after nbits when fewer than 16); returns the byte read on miso."""
        bits = spi_frame_bits(write, addr, data)[:nbits]
        self.spi_gen = self._frame(bits)
        self.spi_result = None
        while self.spi_gen is not None:
            await self.step()
        miso = self.spi_result or []
        return bits_value(miso[8:16]) if len(miso) >= 16 else 0


def f_free_codes(plant_cls, params, f_ref: float, seed: int) -> list:
    """The plant's free-running frequency at each of the 32 bank codes (injection off, the
    reset amplitude code), from a probe plant of its own."""
    out = []
    for c in range(32):
        p = plant_cls(params, f_ref_hz=f_ref, seed=seed)
        p.cycle(bias_en=1, amp_code=28, bank_code=c, inj_code=INJ_CODE, inj_en=0, qmon_code=0,
                qmon_swap=0, qmon_en=0)
        out.append(float(p.state["f_osc_hz"]))
    return out


def locks_at(plant_cls, params, f_ref: float, code: int, amp_code: int, seed: int,
             cycles: int = 300) -> bool:
    """Whether a probe plant at bank code `code` locks to f_ref with injection on (locked for
    the last 20 of `cycles` cycles)."""
    p = plant_cls(params, f_ref_hz=f_ref, seed=seed)
    ok = 0
    for k in range(cycles):
        p.cycle(bias_en=1, amp_code=amp_code, bank_code=code, inj_code=INJ_CODE, inj_en=1,
                qmon_code=0, qmon_swap=0, qmon_en=0)
        ok = ok + 1 if p.state["locked"] else 0
    return ok >= 20


def lock_edge(plant_cls, params, f_free: float, code: int, amp_code: int, sign: int,
              seed: int) -> float:
    """The offset (Hz, >= 0) from f_free, on the side `sign` (+1 above, -1 below), beyond
    which a probe plant no longer locks: bisection to 0.5 MHz."""
    lo, hi = 0.0, 1.0e9
    if not locks_at(plant_cls, params, f_free, code, amp_code, seed):
        raise BenchError(f"the plant does not lock at its own free-running frequency (code {code})")
    while hi - lo > 0.5e6:
        mid = 0.5 * (lo + hi)
        if locks_at(plant_cls, params, f_free + sign * mid, code, amp_code, seed):
            lo = mid
        else:
            hi = mid
    if math.isclose(hi, 1.0e9):
        raise BenchError("no lock edge found within 1 GHz")
    return hi
