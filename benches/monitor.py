"""Monitor bench of iresclk: one quadrature-monitor reading on transistors, searched by the RTL.

Prints (iresclk specification, section Checks, row monitor_accuracy):
  read_error_deg = X   |reading - qerr_deg|, the reading in degrees after the swap
  read_offset_deg = X  reading - qerr_deg, signed (row monitor_accuracy_3sigma: its mean and
                       spread over the mismatch samples)
and, for the record, reading (the 7-bit sum the logic keeps), read_deg, result0 and result1
(the two searches' results), late_decisions (decisions still between the rails at the logic's
edge, taken in the sense the logic's next trials show), the summing node's common mode, the
droop of the logic's rail vddl below vdd during the reading (its output cells' supply) and the
run's length.

What runs (one ngspice run, schematic, at the corner of $SIGNOFF_HEADER; qerr_deg from
$SIGNOFF_QERR_DEG or --qerr; mismatch as signoff seeds it):
  I and Q tank stand-ins: 7.0 GHz sinusoids, TANK_AMP peak a side around vdd (the tanks'
    swing and common mode: the centre taps sit at vdd, the amplitude loop holds about 0.45 V
    peak a side), each side from its own source through R_SRC. Q lags I by 90 + qerr_deg
    degrees: each source starts at its zero crossing (I at time 0, Q one phase delay later),
    so the operating point at time 0 is the tanks' DC level.
    R_SRC = 330 ohm: about the passive tank's resonant resistance seen from one end,
    Q w0 L_diff / 2 with the wire bench's loaded Q of 9.06 and f0 6.92 GHz at tt and the
    coil's 1.74 nH: the monitor's buffers see the tank's own source impedance, so their input
    capacitance and its mismatch shift the phases as they would on the tanks.
  bias_cgm (enabled), its ib_mon node feeding the monitor: two cml_buf (I and Q),
  qmon_mixer (swap from the logic), qmon_avg, qmon_dac (code from the logic) and sa_cmp on the
  summing node; the comparator's out_p drives the logic's qmon_high input and a kit inverter
  (the logic's input load); the comparator's clock qmon_clk comes from the IP's own clock
  gate, qmon_gate (analog/qmon_gate_top.spice: a kit nor2b, qmon_clk = NOT clk AND qmon_en),
  on clk and qmon_en in both clockings (see the timing below).
  rtl/qmon_ctrl.sv under d_cosim (Icarus), with SETTLE = 0 and SETTLE_SWAP = 1. Its outputs
  qmon_code[5:0], qmon_swap and qmon_en reach qmon_dac's code inputs, the mixer's swap and
  the clock gate's enable through the logic's output cells on the logic's rail vddl and vss
  (xdrv_*, as in benches/loop.py and benches/lock.py). The routed logic's cell there is a kit
  sg13g2_buf_1 (the flow's port buffer), two inverters; the bench keeps its output stage, a
  kit sg13g2_inv_1 (the same devices: NMOS 0.74 um, PMOS 1.12 um), and takes the first
  stage's output from the logic itself: benches/cosim/qmon_ctrl_inv.sv, a bench-only wrapper,
  gives those three outputs inverted (as benches/cosim/lock_preset.sv does for the lock
  bench's inverters). The cells' inputs are the logic's levels (d_cosim's output bridges, 0
  to vdd, 20 ps edges). Half a buffer's devices a net, for the bench's cost (8 sg13g2_buf_1
  are 32 more PSP instances on some 105: docs/results/monitor.md, section The logic's output
  cells). d_cosim's outputs are 0 until the logic's first event, so at the
  operating point the nets stand at 1 (code 63, swap 1, enable 1) until the reset at time 0
  sets them (code 32, swap 0, enable 0), as they stood at 0 before the bench had the cells.
  vddl (logic_supply_lines): the logic's own supply pin as the closed loop has it, an ideal
  source at the corner's vdd behind the package's bond wire (benches/loop.py, R_BOND and
  L_BOND), with the IP's own decoupling of that rail (analog/iresclk_top.spice, xcdl, xcdm and
  xrdm, read from that file: 800 pF of kit NMOS direct, 400 pF behind a kit rsil). The
  logic's own supply current (the closed loop's load model) is left out: its cycle is
  clk_ctl's, which the time-compressed clock does not keep; and what a droop of vddl could
  move is small: each code bit drives only the gates of qmon_dac's own first inverter, which
  restores it on vdd (no leg sees a vddl level), and qmon_swap the mixer's own inverter and
  one side of its output transmission gates. The rest of the bench stays on the ideal Vdd
  and ground (the IP has the comparator and the gate on vddd: the same voltage here).
  Time compressed: the bench's clk runs at F0 / N_CLK = 292 MHz (3.43 ns), not at clk_ctl's
  109.375 MHz (F0 / 64, 9.14 ns), so that a reading of 13 decisions fits the CI budget, and
  it is low for the last T_CMP = 1.4 ns of each cycle (high for the first 2.03 ns; qmon_ctrl
  uses only its rising edge), so that the IP's gate, which clocks the comparator on clk's
  falling edge, clocks it for the last T_CMP of each cycle: after a code step the summing
  node has about 2.0 ns before the decision, the comparator about 1.3 ns to resolve before
  the logic takes it. In the IP (clk_ctl, half its period high) a code step has 4.6 ns with
  SETTLE = 0 and 41 ns with the default SETTLE = 4: the IP's timing can only settle further.
  --at-speed runs the IP's clocking (clk_ctl at its own rate and duty cycle, SETTLE =
  SETTLE_SWAP = 4) for a cross-check.
  The clock (0 to vdd, CLK_EDGE edges, through 50 ohm) is synchronous with the tank stand-ins
  (N_CLK cycles of 7 GHz a cycle), as clk_ctl is with the oscillator.
Timeline: rst_n released at T_RST; start high during the clk cycle before the edge
START_EDGE x T_CLK; done rises 12 + 11 SETTLE + SETTLE_SWAP = 13 cycles after that edge; the
run stops T_TAIL later, when the reading's bits are read (48.5 ns in all).
The reading in degrees uses the monitor's designed gain K_DESIGN (codes a degree in each
search; one constant of the design, the same at every corner, stated in analog/qmon_mixer.spice):
    read_deg = (reading - READING_ZERO) / (2 K_DESIGN),   READING_ZERO = 62
(rtl/qmon_ctrl.sv: with no quadrature error the two rounded-down searches sum to 62).
Exits non-zero when a simulation fails, a bit is not at a logic level, or done is not high.

Usage: python3 benches/monitor.py [--corner tt|slow|fast] [--qerr DEG] [--workdir DIR]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0 = 7.0e9
N_CLK = 24                    # bench clk = F0 / N_CLK (292 MHz; clk_ctl is F0 / 64)
T_CLK = N_CLK / F0
T_CMP = 1.4e-9                # clk low, so the comparator's clock high, for the last T_CMP of
                              # each cycle (time-compressed clocking)
STEPS_PER_CYCLE = 14          # time steps a 7 GHz cycle (checked against 50 at tt: see
                              # docs/results/monitor.md; 16 rejects fewer time points but
                              # costs about the same and moves readings by one unit: not taken)
N_CLK_CTL = 64                # --at-speed: clk_ctl itself, the comparator on NOT clk_ctl
TANK_AMP = 0.45               # V peak a side, around vdd
R_SRC = 330.0                 # ohm, each tank side (see the module text)
DRIVER_CELL = "sg13g2_inv_1"   # the output stage of the logic's output cell on each net it
                               # drives (Y A VDD VSS), fed the inverted level
WRAPPER = ROOT / "benches" / "cosim" / "qmon_ctrl_inv.sv"   # qmon_ctrl, those outputs inverted
# the logic's outputs that reach the analog blocks: (d_cosim's output node, the block's net)
DRIVEN = [(f"dc{k}", f"m{k}") for k in range(6)] + [("dsw", "sw"), ("den", "en")]
TOP_LEVEL = ROOT / "analog" / "iresclk_top.spice"   # the IP's decoupling of vddl
VDDL_DECAP = ("xcdl", "xcdm", "xrdm")              # its instances there
CLK_EDGE = 30e-12             # clk 0-100 % edges
SETTLE = 0                    # qmon_ctrl parameters in this bench
SETTLE_SWAP = 1
T_RST = 0.5e-9
START_EDGE = 1                # the clk edge that takes start (at START_EDGE x T_CLK)
T_TAIL = 0.5e-9
K_DESIGN = 1.32               # designed gain: codes a degree in each search (see qmon_mixer)
READING_ZERO = 62
QMON_CELLS = ("qmon_mixer", "qmon_avg", "qmon_dac")
CELLS = ("bias_cgm", "cml_buf", "sa_cmp") + QMON_CELLS
BIAS_OUT = "ib_mon"           # the bias_cgm output that feeds the monitor
GATE_LEVEL = ROOT / "analog" / "qmon_gate_top.spice"   # the IP's comparator clock gate


# ---------------------------------------------------------------- measurement functions
def reading_to_deg(reading, k_design: float = K_DESIGN, zero: float = READING_ZERO) -> float:
    """The monitor's reading (sum of the two searches' results) in degrees of quadrature error."""
    try:
        r = float(reading)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"reading {reading!r} is not a number") from exc
    if not np.isfinite(r) or r != int(r) or not 0 <= r <= 126:
        raise MeasureError(f"reading {reading!r} is not a 7-bit sum of two 6-bit codes")
    if not (np.isfinite(k_design) and k_design > 0):
        raise MeasureError(f"designed gain {k_design!r} is not a positive number")
    return (r - zero) / (2.0 * k_design)


def read_error(reading, qerr_deg: float, k_design: float = K_DESIGN) -> float:
    """|reading in degrees - qerr_deg|."""
    if not np.isfinite(qerr_deg):
        raise MeasureError("qerr_deg is not finite")
    return abs(reading_to_deg(reading, k_design) - float(qerr_deg))


def product_phase_error_deg(t, i_diff, q_diff, t0: float, t1: float) -> float:
    """Quadrature error (degrees; Q lagging I by 90 + e) from the averaged product I x Q.

    The ideal multiplier's answer: for I = A cos(wt) and Q = B cos(wt - 90 - e) over whole
    cycles, mean(I Q) = -(A B / 2) sin(e), with A and B from each signal's rms (sqrt(2) rms).
    The window [t0, t1] should hold whole cycles; the mean is time-weighted (trapezoidal).
    """
    t = np.asarray(t, dtype=float)
    a = np.asarray(i_diff, dtype=float)
    b = np.asarray(q_diff, dtype=float)
    if t.ndim != 1 or t.shape != a.shape or t.shape != b.shape:
        raise MeasureError("time, I and Q differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("NaN or infinite samples")
    if t.size < 3 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase, three samples or more")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0}, {t1}] is not inside the waveform")
    m = (t >= t0) & (t <= t1)
    tt, aa, bb = t[m], a[m], b[m]
    if tt.size < 3:
        raise MeasureError("fewer than three samples in the window")

    def mean(y):
        return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))

    ai, bi = aa - mean(aa), bb - mean(bb)
    ra, rb = np.sqrt(mean(ai * ai)), np.sqrt(mean(bi * bi))
    if not (ra > 0 and rb > 0):
        raise MeasureError("a signal is flat in the window")
    x = -mean(ai * bi) / (ra * rb)
    if abs(x) > 1:
        raise MeasureError(f"normalised product {x:.3f} is outside [-1, 1]")
    return float(np.degrees(np.arcsin(x)))


def bits_to_int(levels, vdd: float) -> int:
    """An unsigned integer from bit voltages (bit 0 first), each within 20 % of a rail."""
    v = np.asarray(levels, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no finite bit levels")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    hi, lo = v > 0.8 * vdd, v < 0.2 * vdd
    if not np.all(hi | lo):
        bad = [i for i in range(v.size) if not (hi[i] or lo[i])]
        raise MeasureError(f"bits {bad} are not at a logic level ({v[bad]} V)")
    return int(sum(1 << i for i in range(v.size) if hi[i]))


def decisions_at(t, v, t_edges, vdd: float) -> list[int]:
    """Logic levels of v just before each time in t_edges (0/1; raises if between rails)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and values differ in shape or are too short")
    out = []
    for te in t_edges:
        if not t[0] <= te <= t[-1]:
            raise MeasureError(f"edge {te} is outside the waveform")
        x = float(np.interp(te, t, v))
        if x > 0.8 * vdd:
            out.append(1)
        elif x < 0.2 * vdd:
            out.append(0)
        else:
            raise MeasureError(f"level {x:.3f} V at {te:.4g} s is not a logic level")
    return out


def comparator_decisions(t, v, times, vdd: float) -> tuple[list[int], list[bool]]:
    """The comparator's output as the logic's input takes it at each time (above vdd/2 = 1),
    and whether the output was still between 20 % and 80 % of vdd then (a late decision)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("time and values differ in shape, are too short or not finite")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")
    bits, late = [], []
    for te in times:
        if not t[0] <= te <= t[-1]:
            raise MeasureError(f"time {te} is outside the waveform")
        x = float(np.interp(te, t, v))
        bits.append(1 if x > 0.5 * vdd else 0)
        late.append(0.2 * vdd < x < 0.8 * vdd)
    return bits, late


def match_search(highs, late, codes, reading: int, max_late: int = 4):
    """The decisions the logic took, from the comparator's levels at its edges.

    Replays the search from highs; if the codes the logic drove (codes: the twelve trials) or
    its reading disagree, tries the other sense of the late decisions (those whose level was
    between the rails at the edge, which the logic's input may have taken either way).
    Returns (decisions, result0, result1, flipped); raises MeasureError if no choice matches.
    """
    highs = [int(h) for h in highs]
    idx = [i for i, x in enumerate(late) if x]
    if len(highs) != 12 or len(late) != 12 or len(codes) != 12:
        raise MeasureError("twelve decisions, late flags and trial codes are needed")
    if len(idx) > max_late:
        raise MeasureError(f"{len(idx)} decisions were still unresolved at the logic's edges")
    for mask in range(1 << len(idx)):
        d = list(highs)
        for b, i in enumerate(idx):
            if mask >> b & 1:
                d[i] ^= 1
        c0, r0, c1, r1 = sar_replay(d[:6], d[6:])
        if list(codes) == c0 + c1 and r0 + r1 == reading:
            return d, r0, r1, bin(mask).count("1")
    raise MeasureError(f"the logic's trials {list(codes)} and reading {reading} are not the search "
                       f"that the comparator's decisions {highs} give (late: {idx})")


def sar_replay(decisions0, decisions1) -> tuple[list[int], int, list[int], int]:
    """The two searches of rtl/qmon_ctrl.sv replayed from the comparator's decisions.

    decisions0/decisions1: qmon_high (0/1) at the six decisions of the swap-0 and swap-1
    searches. Returns (codes0, result0, codes1, result1): the DAC codes applied for the six
    trials of each search (swap 1 drives the register's inverse, 63 - q) and the results.
    """
    def one(decisions, swapped):
        d = [int(x) for x in decisions]
        if len(d) != 6 or any(x not in (0, 1) for x in d):
            raise MeasureError(f"a search takes six 0/1 decisions, not {decisions!r}")
        sar, mask, codes = 32, 32, []
        for x in d:
            codes.append(63 - sar if swapped else sar)
            keep = (x == 0) if swapped else (x == 1)
            q = sar if keep else sar & ~mask
            if mask == 1:
                return codes, q
            sar, mask = q | (mask >> 1), mask >> 1
        raise AssertionError("unreachable")
    c0, r0 = one(decisions0, False)
    c1, r1 = one(decisions1, True)
    return c0, r0, c1, r1


def schedule(settle: int, settle_swap: int) -> tuple[list[int], list[int], int]:
    """Clock edges of one reading of rtl/qmon_ctrl.sv, counted from the edge that takes start.

    Returns (apply, decide, n): apply[j] is the edge after which trial j's code is driven
    (j = 0..5 the swap-0 search, 6..11 the swap-1 search, whose first trial comes with the
    swap), decide[j] the edge at which its decision is taken, and n the edge that raises done
    (decide[11] = 12 + 11 settle + settle_swap).
    """
    if settle < 0 or settle_swap < 0 or int(settle) != settle or int(settle_swap) != settle_swap:
        raise ValueError("SETTLE and SETTLE_SWAP are whole numbers of cycles, 0 or more")
    apply, decide = [], []
    for j in range(12):
        apply.append(decide[-1] if decide else 0)
        decide.append(apply[-1] + 1 + (settle_swap if j == 6 else settle))
    return apply, decide, decide[-1]


class Timing:
    """The bench's clocking: the default time-compressed one, or --at-speed (clk_ctl)."""

    def __init__(self, at_speed: bool = False, steps: int = STEPS_PER_CYCLE):
        self.at_speed = at_speed
        self.n_clk = N_CLK_CTL if at_speed else N_CLK
        self.t_clk = self.n_clk / F0
        self.settle, self.settle_swap = (4, 4) if at_speed else (SETTLE, SETTLE_SWAP)
        self.steps = int(steps)
        if self.steps < 8:
            raise ValueError("fewer than 8 time steps a 7 GHz cycle")
        self.apply, self.decide, self.n_read = schedule(self.settle, self.settle_swap)
        # clk's falling edge starts here: at half the period (clk_ctl), or T_CMP before the
        # cycle's end (time compressed), where the IP's gate clocks the comparator
        self.t_fall = self.t_clk / 2 if at_speed else self.t_clk - T_CMP

    def clock_lines(self, vdd: float) -> list[str]:
        """The logic's clock clk (through 50 ohm) and the comparator's clock qclk from the IP's
        gate (analog/qmon_gate_top.spice) on clk and the logic's qmon_en (net en), in both
        clockings."""
        T = self.t_clk
        return [
            f"Vclk clks 0 PULSE(0 {vdd} 0 {CLK_EDGE} {CLK_EDGE} {self.t_fall - CLK_EDGE:.6e} {T:.6e})",
            "Rclk clks clk 50",
            "xqck clk en qclk vdd 0 qmon_gate",
        ]


# ---------------------------------------------------------------- the deck
subckt_ports = spice.subckt_ports   # port names of `.subckt name ...` in a netlist


def driver_lines(driven=DRIVEN, cell: str = DRIVER_CELL) -> list[str]:
    """One kit output cell for each net the logic drives: input the logic's (inverted) level,
    output the block's net, on the logic's rail vddl and ground (port order Y A VDD VSS)."""
    lines, seen = [], set()
    for src, net in driven:
        if src == net or src in seen or net in seen:
            raise ValueError(f"the logic's output {src!r} and the net {net!r} must be distinct nodes")
        seen |= {src, net}
        lines.append(f"xdrv_{net} {net} {src} vddl 0 {cell}")
    return lines


def logic_supply_lines(top_text: str, r_bond: float = loop.R_BOND, l_bond: float = loop.L_BOND,
                       names=VDDL_DECAP) -> list[str]:
    """The logic's rail vddl: an ideal source at {vdd} behind the package's bond wire, and
    the IP's own decoupling of vddl, the instances `names` of iresclk_analog (top_text), with
    its vss on the bench's ground. Raises SimulationError when one is missing, given twice, or
    does not sit on vddl (directly or through the others)."""
    if not (r_bond > 0 and l_bond > 0):
        raise ValueError("the bond wire's resistance and inductance must be positive")
    lines = ["* the logic's rail vddl: its supply pin behind a bond wire (benches/loop.py), and",
             "* the IP's decoupling of it (analog/iresclk_top.spice)",
             "vsup_l sup_l 0 {vdd}", f"rbond_l sup_l bnd_l {r_bond:g}", f"lbond_l bnd_l vddl {l_bond:g}"]
    found = {}
    for ln in top_text.splitlines():
        tok = ln.split()
        if tok and tok[0].lower() in names:
            if tok[0].lower() in found:
                raise spice.SimulationError(f"instance {tok[0]} is in the top level twice")
            found[tok[0].lower()] = tok
    missing = [n for n in names if n not in found]
    if missing:
        raise spice.SimulationError(f"the top level has no decoupling instance {missing} of vddl")
    reached = {"vddl"}
    for _ in names:                      # the nodes that the instances join to vddl
        for tok in found.values():
            nodes = [t for t in tok[1:] if "=" not in t][:-1]
            if reached & set(nodes):
                reached |= set(nodes) - {"vss"}
    for n in names:
        tok = found[n]
        nodes = [t for t in tok[1:] if "=" not in t][:-1]
        if not (reached & set(nodes)):
            raise spice.SimulationError(f"instance {tok[0]} does not sit on vddl")
        lines.append(" ".join(["0" if t == "vss" else t for t in tok]))
    return lines


def bias_line(netlist_text: str) -> str:
    """bias_cgm's instance, enabled, its monitor output on node ibm, the others on own nodes."""
    ports = subckt_ports(netlist_text, "bias_cgm")
    if BIAS_OUT not in ports or "en" not in ports:
        raise spice.SimulationError(f"bias_cgm has no port {BIAS_OUT} or en: {ports}")
    nodes = []
    for p in ports:
        nodes.append({"en": "vdd", "vdd": "vdd", "vss": "0", BIAS_OUT: "ibm"}.get(p, f"xb_{p}"))
    return "xbias " + " ".join(nodes) + " bias_cgm"


def tank_sources(vdd: float, qerr_deg: float) -> list[str]:
    """The I and Q stand-ins: each side a sinusoid from its zero crossing, through R_SRC."""
    lines = []
    td_q = (90.0 + qerr_deg) / 360.0 / F0
    for t, td in (("i", 0.0), ("q", td_q)):
        for side, ph in (("p", 0.0), ("n", 180.0)):
            lines += [f"V{t}{side} s{t}{side} 0 SIN({vdd} {TANK_AMP} {F0} {td:.6e} 0 {ph})",
                      f"R{t}{side} s{t}{side} {t}{side} {R_SRC}"]
    return lines


def deck(workdir: Path, vvp: Path, c: dict, qerr_deg: float, netlist: Path,
         wavefile: str, tm: Timing) -> tuple[str, list[str], float]:
    vdd = c["vdd"]
    text = netlist.read_text()
    for cell in CELLS:
        subckt_ports(text, cell)             # every block must be there
    T = tm.t_clk
    t_stop = (START_EDGE + tm.n_read) * T + T_TAIL
    t_start_hi = (START_EDGE - 1) * T + 0.25 * T     # start rises after the previous edge
    t_start_lo = START_EDGE * T + 0.25 * T           # and falls after the taking edge
    ins = [("clk", "clk"), ("rst_n", "rst_n"), ("start", "start"), ("hi", "qmon_high")]
    outs = ([(f"qmon_code_n[{k}]", f"dc{k}") for k in range(6)]
            + [("qmon_swap_n", "dsw"), ("qmon_en_n", "den"), ("busy", "busy"), ("done", "done")]
            + [(f"reading[{k}]", f"rd{k}") for k in range(7)])
    cos = cosim.instance("qc", vvp, ins, outs, vdd)
    lines = [
        f"* monitor bench at corner {c['name']}, qerr {qerr_deg:+.4g} deg (written by benches/monitor.py)",
        f".include {spice.header_path(workdir)}",
        f".include {spice.STDCELL_SPICE}",
        f".include {netlist}",
        f".include {GATE_LEVEL}",
        "Vdd vdd 0 {vdd}",
        bias_line(text),
    ]
    lines += tank_sources(vdd, qerr_deg)
    lines += [
        "xbi ip in mip min ibm vdd 0 cml_buf" + spice.monitor_buffer_params(),
        "xbq qp qn mqp mqn ibm vdd 0 cml_buf" + spice.monitor_buffer_params(),
        "xmix mip min mqp mqn sw mxp mxn vdd 0 qmon_mixer",
        "xavg mxp mxn sp sn 0 qmon_avg",
        "xdac m0 m1 m2 m3 m4 m5 sp sn vdd 0 qmon_dac",
        "xcmp qclk sp sn hi lo vdd 0 sa_cmp",
        "xhld hib hi vdd 0 sg13g2_inv_1",
        # the logic's clock and the comparator's, reset and start
    ] + tm.clock_lines(vdd) + [
        f"Vrst rsts 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 50e-12:.4e} {vdd})",
        "Rrst rsts rst_n 1k",
        f"Vstart sts 0 PWL(0 0 {t_start_hi:.6e} 0 {t_start_hi + 50e-12:.6e} {vdd} "
        f"{t_start_lo:.6e} {vdd} {t_start_lo + 50e-12:.6e} 0)",
        "Rstart sts start 1k",
        cos,
    ]
    # the logic's outputs through its output cells into the blocks, on its rail vddl
    lines += driver_lines() + logic_supply_lines(TOP_LEVEL.read_text())
    step = 1.0 / (F0 * tm.steps)
    saves = ["v(sp)", "v(sn)", "v(hi)", "v(clk)", "v(qclk)", "v(sw)", "v(done)", "v(vddl)"] + \
            [f"v(m{k})" for k in range(6)] + [f"v(rd{k})" for k in range(7)]
    lines += spice.tran_control(step, t_stop, saves, wavefile)
    return "\n".join(lines) + "\n", saves, t_stop


# ---------------------------------------------------------------- the run
def run(c: dict, qerr_deg: float, workdir: Path, tm: Timing | None = None) -> dict[str, float]:
    tm = tm or Timing()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = cosim.build(workdir, "qmon_ctrl_inv", [WRAPPER, ROOT / "rtl" / "qmon_ctrl.sv"],
                      params={"SETTLE": tm.settle, "SETTLE_SWAP": tm.settle_swap})
    netlist = spice.netlist_path(workdir)
    wave = "monitor_wave.txt"
    (workdir / wave).unlink(missing_ok=True)
    text, saves, t_stop = deck(workdir, vvp, c, qerr_deg, netlist, wave, tm)
    spice.run(text, workdir, name="monitor")
    w = read_wrdata(workdir / wave, saves)
    t = w["time"]
    vdd = c["vdd"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {t[-1]:.4g} s, before {t_stop:.4g} s")
    n_clocked = int(np.sum(np.diff((w["v(qclk)"] > 0.5 * vdd).astype(int)) == 1))
    if n_clocked < 12:
        raise MeasureError(f"the comparator was clocked {n_clocked} times, fewer than the 12 decisions")
    if bits_to_int([w["v(done)"][-1]], vdd) != 1:
        raise MeasureError("done is not high at the end of the run: the reading did not finish")
    reading = bits_to_int([w[f"v(rd{k})"][-1] for k in range(7)], vdd)
    # the codes the logic applied for each trial (read mid-cycle after the edge that applies
    # it) and the comparator's decisions as the logic takes them (just before its edges)
    T = tm.t_clk
    t0 = START_EDGE * T
    probe = [t0 + (e + 0.45) * T for e in tm.apply]
    codes = [bits_to_int([float(np.interp(tp, t, w[f"v(m{k})"])) for k in range(6)], vdd)
             for tp in probe]
    swaps = decisions_at(t, w["v(sw)"], probe, vdd)
    if swaps != [0] * 6 + [1] * 6:
        raise MeasureError(f"the swap {swaps} is not low for six trials and high for six")
    # the logic's input takes qmon_high when clk crosses vdd/2 (half its edge after the edge)
    highs, late = comparator_decisions(t, w["v(hi)"], [t0 + e * T + CLK_EDGE / 2 for e in tm.decide], vdd)
    highs, r0, r1, flipped = match_search(highs, late, codes, reading)
    fig = {
        "read_error_deg": read_error(reading, qerr_deg),
        "read_offset_deg": reading_to_deg(reading) - float(qerr_deg),
        "reading": reading,
        "read_deg": reading_to_deg(reading),
        "result0": r0,
        "result1": r1,
        "late_decisions": int(sum(late)),
        "qerr_deg": qerr_deg,
        "k_design_codes_per_deg": K_DESIGN,
    }
    win = (t > t0) & (t < t0 + tm.n_read * T)
    fig["sum_cm_v"] = float(np.mean(0.5 * (w["v(sp)"][win] + w["v(sn)"][win])))
    # the logic's rail under its output cells' switching (a record: the DAC restores the bits)
    fig["vddl_droop_mv"] = float(vdd - np.min(w["v(vddl)"][win])) * 1e3
    fig["t_stop_ns"] = t_stop * 1e9
    (workdir / "monitor_summary.json").write_text(json.dumps(
        dict(fig, codes=codes, swaps=swaps, decisions=highs, corner=c["name"]), indent=1))
    return fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(spice.CORNERS))
    ap.add_argument("--qerr", type=float, help="quadrature error, degrees (else $SIGNOFF_QERR_DEG)")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--at-speed", action="store_true",
                    help="clk at clk_ctl's 109.375 MHz and duty cycle, SETTLE 4")
    ap.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a 7 GHz cycle")
    args = ap.parse_args(argv)
    if args.corner:
        os.environ["IRESCLK_CORNER"] = args.corner
    q = args.qerr if args.qerr is not None else os.environ.get("SIGNOFF_QERR_DEG")
    if q is None:
        print("monitor: no quadrature error given (--qerr or $SIGNOFF_QERR_DEG)", file=sys.stderr)
        return 2
    try:
        qerr = float(q)
        c = spice.corner()
        wd = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/work/monitor/{c['name']}_{qerr:+g}")
        tm = Timing(args.at_speed, args.steps)
        fig = run(c, qerr, wd, tm)
    except (ValueError, spice.SimulationError, MeasureError, cosim.CosimError) as exc:
        print(f"monitor: {exc}", file=sys.stderr)
        return 1
    print(f"* corner {c['name']}, qerr {qerr:+g} deg: schematic, benches/monitor.py "
          f"(clk at F0/{tm.n_clk}, SETTLE {tm.settle}/{tm.settle_swap}, {tm.steps} steps a cycle, "
          f"K_DESIGN {K_DESIGN} codes a degree)")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
