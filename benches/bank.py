"""Bank bench of iresclk (signoff bench `bank`): the bank's coverage and step on transistors.

Prints (iresclk specification, section Checks, rows bank_low_spare, bank_high_spare, bank_step):
  codes_below_band = N     bank codes whose free-running frequency lies below 6.85 GHz
  codes_above_band = N     bank codes whose free-running frequency lies above 7.15 GHz
  step_over_half_lock = x  the largest gap between neighbouring code frequencies, sorted, from
                           the last code below 6.85 GHz to the first above 7.15 GHz, over half
                           the injection lock range (the smallest of the lock ranges at the
                           lowest, middle and highest in-band code)
Every figure comes from the schematic (the leaf blocks' transistor netlists, $SIGNOFF_NETLIST)
at the corner of $SIGNOFF_HEADER (or $IRESCLK_CORNER outside signoff). Exits non-zero when a
simulation fails or a figure can't be measured. The run folder ($SIGNOFF_DIR) gets
bank_summary.json: every code frequency, the amplitude walk, the lock-range runs.

The deck (`lean_levels`): the blocks the rows judge, with their real neighbours as loads,
taken from the IP's own top level (analog/iresclk_top.spice, read, never changed) so that it
follows its instance lines: the copy written into the run folder drops the instances of
DROP_TOP (but the amplitude comparator) and keeps in each divider chain only the blocks of
KEEP_CHAIN.
  In:  qosc; both tanks, each a coil (centre tap at vdd), a cap_bank and two clk_wire with
       their lane loads; tail_dac; bias_cgm; inj_pair with inj_dac (injection gated by inj_en
       as the design gates it: the incoming clock runs, and its residual pull through the
       gated pair is part of what is measured) and whatever dummy the top level puts on the
       Q tank; both peak detectors (the I one gives the amplitude decision), the I one loaded
       by the amplitude comparator sa_cmp as in the top level; the tanks' buffer
       loads: the oscillator chain's cml_buf with its cml_div2 as load, the Q-tank dummy
       buffer, the monitor's two cml_buf with the mixer (swap low) and its averaging filter;
       the reference chain's cml_buf, the incoming clock's load beside the injection pair.
  Out, and why: past cml_div2 in the oscillator chain (cml2cmos, the TSPC stages) and past
       the reference chain's buffer; the bang-bang detector; the phase sampler (its samplers
       read the taps inside cml_div2, which stay in with the divider); the monitor's
       comparator, its clock gate (qmon_gate) and DAC. None is on a tank node: each sits behind a buffer stage that is in, or only reads
       a node. With the chain's TSPC stages out, clk_ctl (the amplitude comparator's clock)
       is held low by a kit tie cell: the comparator stays in precharge, its input pair a
       gate load on pk. The amplitude decision is read from the free hold node pk against
       bias_cgm's vref_pk, the comparator's two inputs (item 1 below); no source touches pk.
  Codes: bias_en, inj_code (48, the reset value and the code in use), qmon_code, qmon_swap,
       the monitor's enable qmon_en and clk_ctl are held by kit tie cells; the bank code, the amplitude code and
       inj_en are driven through kit inverters (sg13g2_inv_1, as the logic's output cells
       drive them) from DC levels that the bench alters between runs.
  The incoming clock: differential, 250 mV peak a side around 0.8 V, 50 ohm a side, each side
       the specification's trapezoid (25 ps 20-80 % edges) to its 5th harmonic (clock_sines:
       24.5 ps edges, no corners, so no breakpoints), at 7.0 GHz in the free-running and
       decision runs (injection gated, as in the sequencer's band search) and at a set
       frequency in the lock-range runs.
  Starts: each run resets the circuit and starts from the operating point of its codes; the
       free-running and decision runs start the oscillator by a 200 fC kick into the I tank at
       time 0 and one into the Q tank a quarter period later (both tanks start near their
       amplitude and in the oscillator's mode, Q lagging I: the frequency settles within
       some 6 cycles, against some 12 from a kick into I alone), the lock-range runs from the
       injection alone (its driven start lies nearer the locked phase); both peak detectors'
       hold nodes start at vref_pk (.ic), where the amplitude loop holds them.
  The supply is ideal at the top level's supply pins: vdd, vddd and the logic's pin vddl all
       on the deck's one source vdd (top_instance; the package belongs to the closed-loop
       bench); nodes that the pruned top leaves without a load (fb, clk_ctl, the flags, the
       monitor's code lines) see only rshunt (1 Gohm to ground on every node, as benches/loop.py).

What it measures (functions below, each with tests in tests/test_bank_measure.py):
  1. The amplitude code the amplitude loop settles to at bank code 16: benches/amp_loop.py's
     settled_amp_code with pk_high_at(code) from decision runs (DEC_STAGES) in which the I
     detector's hold node is free: pk_high when its cycle means (`cycle_means`) settle above
     vref_pk (`settled_side`: the output lies on one side and moves away from vref_pk, or,
     in the longer runs, a relaxation fit puts its settled level on that side by a margin).
     A code far from the trip decides in 3 ns; one near it runs again for 6, then 12 ns; a
     code still undecided fails the bench. (The loop steps once every 16 clk_ctl cycles,
     146 ns, so its decisions are those of the settled detector.) The search starts from the
     code where the detector outputs at the end of the runs at the reset code and 4 codes
     below, on a line, cross zero. When no code reaches the trip, the sequencer leaves its
     amplitude state at its cycle limit and holds code 63; the bench uses that code and says
     so.
  2. The free-running frequency of each of the 32 codes at that amplitude code, injection
     gated, the clock at 7.0 GHz: the mean frequency of the I tank's rising crossings in
     [t_free_from, t_free] of PROFILES["bench"] (`window_frequency`); its distance from a
     longer window (`check window`) and the whole bench's figures against the first bench's
     longer runs (`check long`) are recorded in docs/results/bank.md.
  3. The codes below and above the band (`spare_counts`) and the largest sorted in-band gap
     (`inband_gap`).
  4. Half the injection lock range at inj_code 48 at the lowest, middle and highest in-band
     codes (`inband_codes`): two locked runs at the code's free-running frequency -+
     DELTA_LOCK; the I tank's phase against the clock relaxes to its locked value, fitted
     from t_lock_from (`fit_relaxation`, accepted by `relaxation_locked`), and Adler's
     equation gives half the range from the two settled phases (`lock_range_from_phases`).
     The smallest of the three counts. The method is checked once against a search of the
     lock edges (`check edges`).
  step_over_half_lock = the gap over the smallest half lock range.
One-time checks of these shortcuts: `python3 benches/bank.py check SUMMARY [CHECK...]`; the
tuning plot: `python3 benches/bank.py plot RUN_FOLDER...` (docs/plots/tuning_CORNER.png).
"""
from __future__ import annotations

import json
import math
import os
import re
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import amp_loop  # noqa: E402
import measure  # noqa: E402
import preset_margin  # noqa: E402
import spice  # noqa: E402

F_REF = 7.0e9
BAND_LO = 6.85e9
BAND_HI = 7.15e9
RESET_BANK = 16          # rtl reset value of bank_code: the amplitude loop runs at it
RESET_AMP = amp_loop.RESET_CODE   # rtl reset value of amp_code (dlf_amp RESET_CODE)
RESET_INJ = spice.INJ_CODE   # rtl reset value of inj_code: the injection code in use
# the start: a charge kick into each tank (each run sets both: fC into I at time 0, fC into Q
# a quarter period of 7.0 GHz later, as Q lags I in the oscillator's mode)
KICK = "ikick i_n i_p pulse(0 2m 0 10p 10p 10p 1)"
KICK_Q = f"ikickq q_n q_p pulse(0 0 {0.25 / 7.0e9:.6g} 10p 10p 10p 1)"
VAR_LINES = [f"b{k}" for k in range(5)] + [f"a{k}" for k in range(6)] + ["inj_en"]
DROP_TOP = ("bbpfd", "sa_cmp", "qmon_dac", "qmon_gate", "ref_chain", "osc_ph")   # subcircuit types left out of the top,
AMP_CMP_INPUTS = ["pk", "vref_pk"]   # except the amplitude comparator (sa_cmp on these inputs)
KEEP_CHAIN = {"osc_chain": ("cml_buf", "cml_div2")}
LEVELS = ("osc_chain_top.spice", "ref_chain_top.spice", "iresclk_top.spice")
TIE_HIGH_PORTS = ("bias_en",)
# qinj low: the bank bench runs the base mode (the Q tank's injection pair gated); the lock
# bench's lean deck ties it high in the quadrature-injection mode (qinj=True below)
TIE_LOW_PORTS = ("qmon_swap", "qmon_en", "clk_ctl", "qinj") + tuple(f"m{k}" for k in range(6))


class BenchError(RuntimeError):
    """The bench could not make its figure (a failed run, an unsettled decision, bad input)."""


# ---------------------------------------------------------------------------------------------
# netlist text

def logical_lines(text: str) -> list[str]:
    """SPICE lines with their '+' continuation lines joined (comments kept as they are)."""
    out: list[str] = []
    for ln in text.splitlines():
        s = ln.strip()
        if s.startswith("+") and out:
            out[-1] = out[-1] + " " + s[1:].strip()
        else:
            out.append(ln)
    return out


def subckt_ports(text: str, name: str) -> list[str]:
    """The port names (lower case) of `.subckt name ...` in text (spice.subckt_ports);
    BenchError if missing."""
    try:
        return spice.subckt_ports(text, name)
    except spice.SimulationError as exc:
        raise BenchError(str(exc)) from exc


def instance_type(line: str) -> str | None:
    """The subcircuit an X instance line calls (its last token without '='), else None."""
    tok = line.split()
    if not tok or tok[0][0] not in "xX":
        return None
    names = [t for t in tok[1:] if "=" not in t]
    return names[-1].lower() if names else None


def prune_subckt(text: str, name: str, *, drop: tuple[str, ...] = (), keep: tuple[str, ...] | None = None,
                 spare=None) -> tuple[str, list[str]]:
    """The text of `.subckt name` ... `.ends` from text, without the X instances whose type is in
    drop (or, with keep, whose type is not in keep); spare(tokens) -> True keeps an instance
    that drop would leave out. Returns (text, names left out). Raises BenchError if the
    subcircuit is missing or unterminated, or if nothing was left out."""
    lines = logical_lines(text)
    out, gone, inside, found = [], [], False, False
    for ln in lines:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            inside = found = True
            out.append(ln)
            continue
        if not inside:
            continue
        if tok and tok[0].lower().startswith(".ends"):
            out.append(ln)
            inside = False
            break
        kind = instance_type(ln)
        if kind is not None and ((keep is not None and kind not in keep) or kind in drop) \
                and not (spare is not None and spare(tok)):
            gone.append(tok[0].lower())
            out.append(f"* {tok[0]} ({kind}) left out by benches/bank.py")
            continue
        out.append(ln)
    if not found or inside:
        raise BenchError(f"no complete .subckt {name}")
    if not gone:
        raise BenchError(f".subckt {name}: no instance of {drop or 'other than ' + str(keep)} to leave out")
    return "\n".join(out) + "\n", gone


def is_amp_comparator(tok: list[str]) -> bool:
    """Whether an instance line's tokens are the amplitude comparator: sa_cmp on pk, vref_pk."""
    return instance_type(" ".join(tok)) == "sa_cmp" and [t.lower() for t in tok[2:4]] == AMP_CMP_INPUTS


def lean_levels(workdir: Path) -> tuple[Path, list[str]]:
    """Write the pruned chains and top level (module text) into workdir; returns the file and
    the top level's port names."""
    root = spice.ROOT / "analog"
    texts = {lv: (root / lv).read_text() for lv in LEVELS}
    parts, dropped = [], []
    for chain, keep in KEEP_CHAIN.items():
        src = next((t for t in texts.values() if re.search(rf"(?im)^\s*\.subckt\s+{chain}\b", t)), None)
        if src is None:
            raise BenchError(f"no .subckt {chain} in {', '.join(LEVELS)}")
        body, gone = prune_subckt(src, chain, keep=keep)
        parts.append(body)
        dropped += [f"{chain}.{g}" for g in gone]
    top, gone = prune_subckt(texts["iresclk_top.spice"], "iresclk_analog", drop=DROP_TOP,
                             spare=is_amp_comparator)
    lines = logical_lines(top)
    dets = [ln.split()[1:4] for ln in lines if instance_type(ln) == "peak_det"]
    if ["i_p", "i_n", "pk"] not in dets or ["q_p", "q_n", "pkq"] not in dets:
        raise BenchError("the top level's peak detectors are not on i_p i_n -> pk and q_p q_n -> pkq, "
                         "where the bench reads the decision and sets the initial conditions")
    cmps = [ln.split() for ln in lines if instance_type(ln) == "sa_cmp"]
    if len(cmps) != 1 or cmps[0][1].lower() != "clk_ctl":
        raise BenchError("the top level has no amplitude comparator sa_cmp clocked by clk_ctl on pk, vref_pk")
    parts.append(top)
    dropped += [f"iresclk_analog.{g}" for g in gone]
    path = Path(workdir) / "bank_levels.spice"
    path.write_text("* pruned levels of iresclk for the bank bench (written by benches/bank.py)\n"
                    f"* left out: {' '.join(dropped)}\n" + "".join(parts))
    return path, subckt_ports(texts["iresclk_top.spice"], "iresclk_analog")


def top_instance(ports: list[str], qinj: bool = False) -> str:
    """The instance line of iresclk_analog: supplies to vdd / 0, tied lines to the tie cells,
    every other port to the net of its own name; qinj tied high for the quadrature-injection
    mode, else low."""
    nets = []
    for p in ports:
        if p == "qinj" and qinj:
            nets.append("thi")
        elif p.startswith("vdd"):
            nets.append("vdd")
        elif p.startswith("vss"):
            nets.append("0")
        elif p in TIE_HIGH_PORTS or (p.startswith("g") and p[1:].isdigit() and (RESET_INJ >> int(p[1:])) & 1):
            nets.append("thi")
        elif p in TIE_LOW_PORTS or (p.startswith("g") and p[1:].isdigit()):
            nets.append("tlo")
        else:
            nets.append(p)
    missing = [n for n in VAR_LINES if n not in ports]
    if missing:
        raise BenchError(f"iresclk_analog has no port {missing}")
    return "xana " + " ".join(nets) + " iresclk_analog"


def code_levels(bank: int, amp: int, inj_en: int) -> dict:
    """Logic levels (0/1) of the driven code lines."""
    if not (0 <= bank <= 31 and 0 <= amp <= 63 and inj_en in (0, 1)):
        raise ValueError(f"codes out of range: bank {bank}, amp {amp}, inj_en {inj_en}")
    lv = {f"b{k}": (bank >> k) & 1 for k in range(5)}
    lv.update({f"a{k}": (amp >> k) & 1 for k in range(6)})
    lv["inj_en"] = inj_en
    return lv


CLOCK_HARMONICS = (1, 3, 5)


def clock_sines(f: float, side: str, scale: float = 1.0, phase_deg: float = 0.0) -> list[tuple[str, str]]:
    """The incoming clock of one side as the sum of the odd harmonics CLOCK_HARMONICS of the
    specification's trapezoid (0.8 V common mode, 250 mV, 25 ps 20-80 %, i.e. 41.7 ps 0-100 %
    edges): one SIN source each, (name suffix, sin() arguments). Up to the 5th harmonic the
    sum has 24.5 ps 20-80 % edges and a 254 mV peak; it has no corners, so it sets no
    breakpoints (a pulse source's four corners a period cost the run a fifth more time
    points). The n side is the p side inverted. scale multiplies the swing (0: the clock
    held at its common mode). phase_deg advances the clock: its rising zero crossings fall at
    (k - phase_deg / 360) / f."""
    if not f > 0 or side not in ("p", "n"):
        raise ValueError(f"clock: frequency {f}, side {side}")
    amp, rise = 0.25, 25e-12 / 0.6
    sign = scale if side == "p" else -scale
    out = []
    for k in CLOCK_HARMONICS:
        u = k * math.pi * rise * f
        a = sign * 4 * amp / (k * math.pi) * math.sin(u) / u
        out.append((f"h{k}", f"{0.8 if k == 1 else 0.0:g} {a:.6e} {k * f:.9e} 0 0 {k * phase_deg:.6f}"))
    return out


def clock_lines(f: float) -> list[str]:
    """Source lines of the incoming clock: each side a series string of SIN sources from
    ground to src_p / src_n, then 50 ohm to ref_p / ref_n."""
    lines = []
    for side in ("p", "n"):
        sines = clock_sines(f, side)
        nodes = ["0"] + [f"src_{side}_{k}" for k in range(1, len(sines))] + [f"src_{side}"]
        for (suffix, args), a, b in zip(sines, nodes[:-1], nodes[1:]):
            lines.append(f"vref_{side}{suffix} {b} {a} sin({args})")
        lines.append(f"rsrc_{side} src_{side} ref_{side} 50")
    return lines


def clock_alters(f: float, scale: float = 1.0, phase_deg: float = 0.0) -> list[str]:
    """alter commands that move the incoming clock to frequency f (swing scale, phase)."""
    return [f"alter @vref_{side}{suffix}[sin] = [ {args} ]"
            for side in ("p", "n") for suffix, args in clock_sines(f, side, scale, phase_deg)]


STD_CELLS = ("sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_and2_1")


def kit_cells(workdir: Path, names=STD_CELLS) -> Path:
    """The kit's own text of the standard cells the deck uses, copied from its library into
    workdir (the whole library costs every reset of a run a quarter of a second to parse)."""
    try:
        text = spice.STDCELL_SPICE.read_text()
    except OSError as exc:
        raise BenchError(f"the kit's standard-cell netlist is not readable: {exc}") from exc
    parts = []
    for name in names:
        m = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", text)
        if not m:
            raise BenchError(f"no .subckt {name} in {spice.STDCELL_SPICE}")
        parts.append(m.group(0))
    path = Path(workdir) / "bank_stdcells.spice"
    path.write_text(f"* {', '.join(names)}: copied unchanged from {spice.STDCELL_SPICE}\n" + "".join(parts))
    return path


def lean_deck(workdir: Path, vdd: float, pk_start: float, qinj: bool = False) -> str:
    """The lean deck (module text), without analysis: a Session alters and runs it. pk_start:
    where both detectors' hold nodes start (.ic, the parameter pk0, which a run may alter).
    qinj: the quadrature-injection mode (the mode bit tied high), else the base mode."""
    workdir = Path(workdir)
    levels, ports = lean_levels(workdir)
    lv = code_levels(RESET_BANK, RESET_AMP, 0)
    lines = [
        "* iresclk bank bench: lean deck (benches/bank.py)",
        f".include {spice.header_path(workdir)}",
        f".include {kit_cells(workdir)}",
        f".include {spice.netlist_path(workdir)}",
        f".include {levels}",
        "vdd vdd 0 {vdd}",
        "* static code lines: kit tie cells",
        "xthi thi vdd 0 sg13g2_tiehi",
        "xtlo tlo vdd 0 sg13g2_tielo",
        "* driven code lines: a kit inverter each, from a DC level the bench alters",
    ]
    for net in VAR_LINES:
        lines.append(f"v{net}_l {net}_l 0 dc {0.0 if lv[net] else vdd:g}")
        lines.append(f"xdrv_{net} {net} {net}_l vdd 0 sg13g2_inv_1")
    lines += clock_lines(F_REF)
    lines += [top_instance(ports, qinj), KICK, KICK_Q,
              f".param pk0={pk_start:.6f}", ".ic v(xana.pk)={pk0} v(xana.pkq)={pk0}",
              ".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 klu rshunt=1e9", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# an ngspice session in pipe mode: the kit loads once, runs follow one another

class Session:
    """ngspice -p on one deck; cmd() sends commands and returns their output. One process,
    one thread (the .spiceinit of spice.py). Every command's output is logged."""

    MARK = "@@bank-bench-done@@"
    BAD = re.compile(r"(?i)\berror\b|aborted|timestep too small|no such command")

    def __init__(self, workdir: Path, deck: str, name: str = "bank", timeout_s: float = 3600.0):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.workdir)
        (self.workdir / f"{name}.sp").write_text(deck)
        self.log = open(self.workdir / f"{name}.log", "w")
        self.timeout_s = timeout_s
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.workdir,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT)
        self._buf = b""
        self.cmd("echo loaded")
        self.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=9")

    def _lines(self, t0: float, what: str):
        """Lines of ngspice's output as they come (raw reads: no buffer hides them from select)."""
        fd = self.proc.stdout.fileno()
        while True:
            while b"\n" in self._buf:
                ln, self._buf = self._buf.split(b"\n", 1)
                yield ln.decode(errors="replace")
            left = self.timeout_s - (time.monotonic() - t0)
            ready, _, _ = select.select([fd], [], [], max(left, 0))
            if not ready:
                raise spice.SimulationError(f"ngspice gave no answer in {self.timeout_s:.0f} s to {what!r}")
            chunk = os.read(fd, 65536)
            if not chunk:
                raise spice.SimulationError(f"ngspice ended (exit {self.proc.wait()}) during {what!r}")
            self._buf += chunk

    def cmd(self, text: str, allow: tuple[str, ...] = ()) -> str:
        self.proc.stdin.write((text.rstrip("\n") + f"\necho {self.MARK}\n").encode())
        self.proc.stdin.flush()
        out = []
        for ln in self._lines(time.monotonic(), text[:60]):
            self.log.write(ln + "\n")
            if ln.strip() == self.MARK:
                break
            out.append(ln)
        self.log.flush()
        res = "\n".join(out)
        bad = [ln for ln in out if self.BAD.search(ln) and "no error" not in ln.lower()
               and not any(a in ln for a in allow)]
        if bad:
            raise spice.SimulationError(f"ngspice: {'; '.join(bad[:4])} (command {text[:60]!r})")
        return res

    def tran_stages(self, h: float, stops: tuple[float, ...], saves, fname: str):
        """One transient (step and maximum step h) taken on in stages: yields its saved
        waveforms from 0 to each of stops in turn (at least to it; the stop falls on the first
        time point past it), the same run continued by ngspice's stop and resume, so that a
        longer look costs only the time added. The caller may stop asking after any stage;
        the analysis is then left paused, and the next tran starts anew. The plot is
        destroyed at the end either way."""
        stops = tuple(float(x) for x in stops)
        if not stops or stops[0] <= 0 or any(b <= a for a, b in zip(stops, stops[1:])):
            raise spice.SimulationError(f"stages {stops}: need one or more ascending stop times")
        try:
            self.cmd(f"delete all\nstop when time > {stops[0]:.6e}\n"
                     f"tran {h:.4e} {stops[-1]:.6e} 0 {h:.4e}")
            for k, t_stop in enumerate(stops):
                if k:
                    self.cmd(f"delete all\nstop when time > {t_stop:.6e}\nresume"
                             if k < len(stops) - 1 else "delete all\nresume")
                path = self.workdir / fname
                self.cmd(f"wrdata {fname} {' '.join(saves)}")
                w = measure.read_wrdata(path, list(saves))
                path.unlink()
                if w["time"][-1] < t_stop * (1 - 1e-6):
                    raise spice.SimulationError(f"stage to {t_stop:.4e} s ended at {w['time'][-1]:.4e} s")
                yield w
        finally:
            self.cmd("delete all\ndestroy all")

    def close(self) -> None:
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()


# ---------------------------------------------------------------------------------------------
# runs

SAVES_FREE = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xana.pk)", "v(xana.vref_pk)"]
T_STEP = 1.0 / F_REF / 50       # time step: 50 a cycle (trap)


def operating_vref(workdir: Path, vdd: float, qinj: bool = False) -> float:
    """vref_pk at the operating point of the reset codes (a session of its own: an op)."""
    sess = Session(workdir, lean_deck(workdir, vdd, 0.9, qinj), "bank_op")
    try:
        out = sess.cmd("op\nprint v(xana.vref_pk)")
    finally:
        sess.close()
    m = re.search(r"v\(xana\.vref_pk\)\s*=\s*([-+0-9.eE]+)", out)
    if not m:
        raise spice.SimulationError("the operating point did not print vref_pk")
    v = float(m.group(1))
    if not 0.3 < v < vdd:
        raise BenchError(f"vref_pk {v:.4f} V at the operating point: bias_cgm is not running")
    return v


class Runs:
    """The bench's runs in one ngspice session: each run resets the circuit, sets its codes,
    clock and start (kicks, the detectors' initial level), and returns its saved waveforms. A log line per run goes to stderr."""

    def __init__(self, workdir: Path, vdd: float, vref_pk: float, t_step: float | None = None,
                 qinj: bool = False):
        """t_step: the time step and maximum step of every run (trap); T_STEP unless given (the
        lock bench runs its lean deck at its closed loop's step). qinj: the quadrature-injection
        mode (the lock bench in that mode), else the base mode."""
        self.workdir, self.vdd, self.vref_pk = Path(workdir), vdd, vref_pk
        self.t_step = T_STEP if t_step is None else float(t_step)
        if not 0 < self.t_step <= 1.0 / F_REF / 20:
            raise BenchError(f"time step {self.t_step:.4e} s: not above 0 and at most a twentieth "
                             "of a clock period")
        self.sess = Session(self.workdir, lean_deck(self.workdir, vdd, vref_pk, qinj), "bank")
        self.count, self.sim_ns = 0, 0.0

    def run(self, *, bank: int, amp: int, inj_en: int, f_ref: float, t_stop: float,
            pk_start: float | None = None, clock_scale: float = 1.0, t_step: float = None,
            clock_phase: float = 0.0, kick: tuple[float, float] = (40.0, 0.0)) -> dict:
        self._set_up(bank, amp, inj_en, f_ref, pk_start, clock_scale, clock_phase, kick)
        t0 = time.monotonic()
        h = t_step or self.t_step
        self.sess.cmd(f"tran {h:.4e} {t_stop:.6e} 0 {h:.4e}")
        w = self._collect(t_stop)
        self.sim_ns += t_stop * 1e9
        log(f"bank: run {self.count:3d}: bank {bank:2d} amp {amp:2d} inj_en {inj_en} clock "
            f"{f_ref / 1e9:.4f} GHz pk from {self._pk0:.4f} V, {t_stop * 1e9:.1f} ns in "
            f"{time.monotonic() - t0:.1f} s")
        return w

    def staged(self, *, bank: int, amp: int, inj_en: int, f_ref: float, stops: tuple[float, ...],
               pk_start: float | None = None, clock_scale: float = 1.0,
               clock_phase: float = 0.0, kick: tuple[float, float] = (40.0, 0.0)):
        """One run taken on in stages: yields its waveform from 0 to each of stops in turn
        (ascending), the same run continued (ngspice's stop and resume), not a new run from
        the operating point, so that a longer look costs only the time added. The caller
        stops asking once a stage has told it what it needs; the run is then left, and the
        next one starts from its own operating point as every run does."""
        self._set_up(bank, amp, inj_en, f_ref, pk_start, clock_scale, clock_phase, kick)
        t0, done = time.monotonic(), 0.0
        stages = self.sess.tran_stages(self.t_step, stops, SAVES_FREE, f"run{self.count:03d}.txt")
        try:
            for t_stop, w in zip(stops, stages):
                self.sim_ns += (t_stop - done) * 1e9
                done = t_stop
                log(f"bank: run {self.count + 1:3d}: bank {bank:2d} amp {amp:2d} inj_en {inj_en} clock "
                    f"{f_ref / 1e9:.4f} GHz pk from {self._pk0:.4f} V, on to {t_stop * 1e9:.1f} ns "
                    f"in {time.monotonic() - t0:.1f} s")
                yield w
        finally:
            stages.close()
            self.count += 1

    def _set_up(self, bank, amp, inj_en, f_ref, pk_start, clock_scale, clock_phase, kick) -> None:
        lv = code_levels(bank, amp, inj_en)
        saves = SAVES_FREE
        pk0 = self.vref_pk if pk_start is None else pk_start
        if not 0.0 < pk0 < self.vdd:
            raise BenchError(f"detector start {pk0:.4f} V is outside 0 .. vdd")
        # every run from its own operating point (a second tran in a session otherwise starts
        # from a state left by the one before); alterparam sets the detectors' start, and
        # reset applies it
        cmds = [f"alterparam pk0={pk0:.6f}", "reset"]
        cmds += [f"alter v{net}_l dc={0.0 if lv[net] else self.vdd:g}" for net in VAR_LINES]
        cmds += clock_alters(f_ref, clock_scale, clock_phase)
        q_i, q_q = kick         # fC into I at 0, into Q a quarter period later (20 ps pulses)
        if not (q_i >= 0 and q_q >= 0):
            raise BenchError(f"kick {kick}: charges must be 0 or more")
        cmds.append(f"alter @ikick[pulse] = [ 0 {q_i * 1e-15 / 20e-12:.6g} 0 10p 10p 10p 1 ]")
        cmds.append(f"alter @ikickq[pulse] = [ 0 {q_q * 1e-15 / 20e-12:.6g} {0.25 / F_REF:.6g} 10p 10p 10p 1 ]")
        cmds.append(f"save {' '.join(saves)}")
        self.sess.cmd("\n".join(cmds))
        self._pk0 = pk0

    def _collect(self, t_stop: float) -> dict:
        """The run's saved waveforms; the plot is destroyed."""
        fname = f"run{self.count:03d}.txt"
        self.sess.cmd(f"wrdata {fname} {' '.join(SAVES_FREE)}\ndestroy all")
        w = measure.read_wrdata(self.workdir / fname, SAVES_FREE)
        (self.workdir / fname).unlink()
        self.count += 1
        if w["time"][-1] < t_stop * (1 - 1e-6):
            raise spice.SimulationError(f"run {self.count}: ended at {w['time'][-1]:.4e} s, not {t_stop:.4e} s")
        return w

    def close(self) -> None:
        self.sess.close()


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------------------------
# measurements (each with known-answer tests in tests/test_bank_measure.py)

def diff_wave(w: dict, a: str, b: str) -> tuple[np.ndarray, np.ndarray]:
    return w["time"], w[a] - w[b]


def window_frequency(t, v, t_from: float, t_to: float | None = None, min_cycles: int = 3) -> float:
    """Mean frequency of v's rising zero crossings in [t_from, t_to]."""
    return measure.frequency(t, v, 0.0, t_from=t_from, t_to=t_to, min_cycles=min_cycles)


def spare_counts(freqs) -> tuple[int, int]:
    """(codes below BAND_LO, codes above BAND_HI) of the code frequencies (Hz)."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("code frequencies: need a non-empty list of positive numbers")
    return int(np.sum(f < BAND_LO)), int(np.sum(f > BAND_HI))


def inband_gap(freqs) -> tuple[float, int, int]:
    """The largest gap between neighbouring code frequencies, sorted, from the last code
    below BAND_LO to the first above BAND_HI: (gap in Hz, code below, code above the gap).
    Raises MeasureError when no code lies below or none above the band (the band is not
    covered: the gap is not defined)."""
    f = np.asarray(freqs, dtype=float)
    spare_counts(f)
    order = np.argsort(f, kind="stable")
    fs = f[order]
    below = np.nonzero(fs < BAND_LO)[0]
    above = np.nonzero(fs > BAND_HI)[0]
    if below.size == 0 or above.size == 0:
        raise measure.MeasureError(f"{below.size} codes below {BAND_LO/1e9:.2f} GHz and {above.size} "
                                   f"above {BAND_HI/1e9:.2f} GHz: the band is not covered")
    lo, hi = int(below[-1]), int(above[0])
    gaps = np.diff(fs[lo:hi + 1])
    k = int(np.argmax(gaps))
    return float(gaps[k]), int(order[lo + k]), int(order[lo + k + 1])


def inband_codes(freqs) -> tuple[int, int, int]:
    """The lowest, middle and highest bank code whose frequency lies in [BAND_LO, BAND_HI]
    (by code number; the middle one is the median code, the lower of two). Raises
    MeasureError when no code lies in the band."""
    f = np.asarray(freqs, dtype=float)
    spare_counts(f)
    codes = [c for c in range(f.size) if BAND_LO <= f[c] <= BAND_HI]
    if not codes:
        raise measure.MeasureError("no code lies in the band")
    return codes[0], codes[(len(codes) - 1) // 2], codes[-1]


def phase_series(t, v_osc, f_ref: float, t_from: float = 0.0, clock_phase: float = 0.0
                 ) -> tuple[np.ndarray, np.ndarray]:
    """Phase of v_osc's rising zero crossings against a clock at f_ref whose rising zero
    crossings fall at (k - clock_phase / 360) / f_ref: (crossing times, phase in degrees,
    unwrapped; positive = the oscillator lags the clock)."""
    if not f_ref > 0:
        raise measure.MeasureError("clock frequency must be positive")
    tc = measure.crossings(t, v_osc, 0.0, rising=True)
    tc = tc[tc >= t_from]
    if tc.size < 4:
        raise measure.MeasureError(f"{tc.size} oscillator crossings after {t_from:.3e} s")
    ph = np.degrees(np.unwrap(2 * np.pi * np.mod(tc * f_ref + clock_phase / 360.0, 1.0)))
    return tc, ph


def fit_relaxation(t, phase) -> dict:
    """Fit phase(t) = p_inf + a exp(-(t - t0) / tau) (t0 the first sample) by least squares
    over tau on a log grid refined by golden search. Returns p_inf, a, tau, the rms residual
    and the phase's drift rate over its last tenth (deg/s). Raises MeasureError on fewer than
    8 points or non-finite input."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(phase, dtype=float)
    if t.shape != p.shape or t.ndim != 1 or t.size < 8 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise measure.MeasureError("relaxation fit: need 8 or more finite (t, phase) points")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("relaxation fit: time does not increase")
    span = t[-1] - t[0]
    x0 = t - t[0]

    def sse(tau):
        a = np.vstack([np.ones_like(x0), np.exp(-x0 / tau)]).T
        coef, *_ = np.linalg.lstsq(a, p, rcond=None)
        r = p - a @ coef
        return float(r @ r), coef

    grid = span * np.logspace(-2, 2, 81)
    errs = [sse(tau)[0] for tau in grid]
    k = int(np.argmin(errs))
    lo, hi = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if sse(m1)[0] < sse(m2)[0]:
            hi = m2
        else:
            lo = m1
    tau = 0.5 * (lo + hi)
    err, (p_inf, a) = sse(tau)
    n_tail = max(3, t.size // 10)
    drift = float(np.polyfit(t[-n_tail:], p[-n_tail:], 1)[0])
    return dict(p_inf=float(p_inf), a=float(a), tau=float(tau), rms=math.sqrt(err / t.size),
                drift=drift, at_edge=bool(k in (0, grid.size - 1)))


def relaxation_locked(fit: dict, tc, phase) -> tuple[bool, float, float]:
    """Whether a phase series fitted by fit_relaxation is a locked oscillator settling, and
    its settled phase. A series that moves by less than LOCK_STILL degrees in all is settled:
    its phase is the mean of its last tenth. Otherwise it must fit to LOCK_FIT_RMS with a
    time constant inside the fitted grid, have less than LOCK_LEFT degrees of the relaxation
    left at the end, and span under 90 degrees (a slipping oscillator runs through all
    phases); its phase is the fit's p_inf. Returns (locked, degrees left, settled phase)."""
    tc = np.asarray(tc, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if float(np.ptp(phase)) < LOCK_STILL:
        n = max(3, phase.size // 10)
        return True, 0.0, float(phase[-n:].mean())
    left = abs(fit["a"]) * math.exp(-(tc[-1] - tc[0]) / fit["tau"])
    ok = (fit["rms"] < LOCK_FIT_RMS and not fit["at_edge"] and left < LOCK_LEFT
          and float(np.ptp(phase)) < 90.0)
    return bool(ok), float(left), float(fit["p_inf"])


def lock_range_from_phases(delta_hz: float, phi_plus: float, phi_minus: float) -> float:
    """Half the lock range H from two locked runs at f_free + delta and f_free - delta.

    Adler's equation: a locked oscillator settles to sin(phi - phi0) = (f_inj - f_c) / H, so
    phi_plus - phi_minus = asin((delta - eps)/H) + asin((delta + eps)/H) with eps = f_c - f_free;
    taken with eps = 0, H = delta / sin((phi_plus - phi_minus) / 2). (An eps of half delta
    moves H by 1 % when delta is a third of H: the error is of second order in eps.) Phases in
    degrees, positive = the oscillator lags (a higher incoming frequency makes it lag more).
    Raises MeasureError unless 0 < phi_plus - phi_minus < 180 degrees.
    """
    vals = (delta_hz, phi_plus, phi_minus)
    if not all(np.isfinite(v) for v in vals) or delta_hz <= 0:
        raise measure.MeasureError(f"lock range: bad inputs {vals}")
    d_phi = phi_plus - phi_minus
    if not 0 < d_phi < 180:
        raise measure.MeasureError(f"lock range: the phase moves by {d_phi:.2f} deg from the lower to "
                                   "the higher detuning (a locked oscillator moves by 0 to 180)")
    return float(delta_hz / math.sin(math.radians(d_phi) / 2))


# ---------------------------------------------------------------------------------------------
# the bench

# Decision runs, tried in turn until one decides (settled_side): (length, start of the cycle
# means, margin of the fitted settled level from vref_pk (None: no fit, the output must move
# away from vref_pk), the fraction of its distance from vref_pk that the output may still
# have to go by the fit when the margin is not met (None: the margin must be met)). The first
# decides a code far from the trip; the others, near it. A 5 ns fit read 2 mV low at tt (its
# slow part, the amplitude's own settling, is not over): the 6 ns run needs 3 mV; by 12 ns
# that part is over and a nearly settled output decides.
DEC_STAGES = ((3.0e-9, 1.5e-9, None, None), (6.0e-9, 2.0e-9, 3e-3, None), (12e-9, 4.0e-9, 1e-3, 0.25))
DEC_KICK = (200.0, 200.0)   # fC into I and Q: both tanks start near their amplitude and mode
# The amplitude comparator's (sa_cmp's) input offset spread with the kit's mismatch models:
# rms 4.59 mV (analog/sa_cmp.spice, measured by benches/blocks/pfd_tb.py part mm, tt, 0.6 V,
# seeds 1-3; its nominal offset and hysteresis are 0.000 mV to the bisection's 0.066 mV). A
# detector output still undecided after the last decision run and within this of vref_pk is
# a code whose decision a real comparator takes by its own offset (and noise, which its bench
# does not measure; the offset spread is the larger term at the loop's 16-cycle steps): either
# way. The search then takes the nominal comparator's side (the sign of the output) and also
# gives the code the loop holds with the other decision, which the benches must show works.
CMP_OFFSET_RMS = 4.59e-3
SECANT_STEPS = 3        # secant steps of the search's starting guess
# Run settings of the free-running and lock-range runs. "bench" is what the bench runs; "long"
# is the first bench's (a 40 fC kick into I alone, longer runs), against which "bench" is
# checked once (`check SUMMARY long`, docs/results/bank.md). t_free/t_free_from: length of a
# free-running run and the start of its window; t_lock/t_lock_from: length of a lock-range run
# and the start of its relaxation fit; *_kick: (fC into I, fC into Q) at the start.
PROFILES = {
    "bench": dict(t_free=1.2e-9, t_free_from=0.7e-9, free_kick=(200.0, 200.0),
                  t_lock=4.5e-9, t_lock_from=2.0e-9, lock_kick=(0.0, 0.0)),
    "long": dict(t_free=2.0e-9, t_free_from=1.3e-9, free_kick=(40.0, 0.0),
                 t_lock=5.5e-9, t_lock_from=2.3e-9, lock_kick=(0.0, 0.0)),
}
T_FREE, T_FREE_FROM = PROFILES["bench"]["t_free"], PROFILES["bench"]["t_free_from"]
FREE_MIN_CYCLES = 2     # whole cycles in a free-running window at the least: 0.5 ns holds at least
                        # three rising crossings down to 6.0 GHz
DELTA_LOCK = 25e6       # detuning of the two lock-range runs from the code's frequency
DELTA_TRIES = 3         # halve the detuning at most twice when a run does not lock
MIN_AMPLITUDE = 0.2     # V peak differential on the I tank: below it the oscillator did not start
LOCK_FIT_RMS = 1.0      # deg: the relaxation fit's largest rms residual for a locked run
LOCK_LEFT = 20.0        # deg: the largest relaxation still to go at the end of a locked run
LOCK_STILL = 1.0        # deg: a relaxation this small is settled whatever its time constant


def amplitude(t, v, t_from: float) -> float:
    t, v = measure._check(t, v)
    sel = t >= t_from
    if np.count_nonzero(sel) < 3:
        raise measure.MeasureError(f"no samples after {t_from:.3e} s")
    return float(0.5 * (v[sel].max() - v[sel].min()))


def started(w: dict, t_from: float, what: str) -> tuple[np.ndarray, np.ndarray, float]:
    t, vi = diff_wave(w, "v(i_p)", "v(i_n)")
    a = amplitude(t, vi, t_from)
    if a < MIN_AMPLITUDE:
        raise BenchError(f"{what}: the I tank has {a:.3f} V peak differential after {t_from * 1e9:.1f} ns: "
                         "the oscillator did not start")
    return t, vi, a


def cycle_means(t, x, v_ref, t_from: float) -> tuple[np.ndarray, np.ndarray]:
    """x averaged over each whole cycle of v_ref (rising zero crossings) after t_from, by the
    trapezoid rule: (cycle mid times, cycle means). The detector's ripple averages out."""
    t, x = measure._check(t, x)
    tc = measure.crossings(t, v_ref, 0.0, rising=True)
    tc = tc[tc >= t_from]
    if tc.size < 9:
        raise measure.MeasureError(f"{tc.size} whole-cycle edges after {t_from:.3e} s: too few to average")
    mids, means = [], []
    for a, b in zip(tc[:-1], tc[1:]):
        tg = np.linspace(a, b, 41)
        means.append(float(np.trapezoid(np.interp(tg, t, x), tg) / (b - a)))
        mids.append(0.5 * (a + b))
    return np.array(mids), np.array(means)


def settled_side(tm, dm, margin: float | None, settled_fraction: float | None = None) -> dict:
    """The side of vref_pk that the free detector output settles on, from its cycle means dm
    (pk - vref_pk, V) at times tm, or undecided.

    The hold node relaxes monotonically to its settled level once the tank's amplitude has
    settled. Decided when the output, over its last cycles, (a) lies on one side and moves
    away from vref_pk or stands still (it settles further on that side), or (b) lies on one
    side, moves toward vref_pk, and a relaxation fit (fit_relaxation, time constant inside
    its grid) puts the settled level on the same side at least margin from vref_pk, or (with
    settled_fraction) on the same side with at most settled_fraction of the output's
    distance from vref_pk still to go. margin None: (a) alone. Returns dict(decided, high, last_v, slope_v_per_s, settled_v, rule)."""
    tm = np.asarray(tm, dtype=float)
    dm = np.asarray(dm, dtype=float)
    if tm.shape != dm.shape or tm.size < 8 or not (np.all(np.isfinite(tm)) and np.all(np.isfinite(dm))):
        raise measure.MeasureError("decision: need 8 or more finite cycle means")
    n = max(3, tm.size // 3)
    last = float(dm[-3:].mean())
    slope = float(np.polyfit(tm[-n:], dm[-n:], 1)[0])
    out = dict(decided=False, high=bool(last > 0), last_v=last, slope_v_per_s=slope, settled_v=None, rule="")
    if last == 0.0:
        return out
    side = 1.0 if last > 0 else -1.0
    if side * slope >= 0:
        out.update(decided=True, rule="moves away from vref_pk")
        return out
    if margin is None:
        return out
    fit = fit_relaxation(tm, dm)
    out["settled_v"] = fit["p_inf"]
    out["fit_at_edge"] = fit["at_edge"]
    left = abs(fit["p_inf"] - last)
    if not fit["at_edge"] and side * fit["p_inf"] >= margin:
        out.update(decided=True, rule=f"fitted settled level {fit['p_inf'] * 1e3:+.2f} mV")
    elif (not fit["at_edge"] and settled_fraction is not None and side * fit["p_inf"] > 0
          and left <= settled_fraction * abs(last)):
        out.update(decided=True, rule=f"fitted settled level {fit['p_inf'] * 1e3:+.2f} mV, "
                                      f"{left * 1e3:.2f} mV still to go")
    return out


def secant_guess(offset_at, c_a: int, c_b: int, steps: int = SECANT_STEPS,
                 max_code: int = amp_loop.MAX_CODE) -> int:
    """A code near the amplitude trip: secant steps on offset_at(code) (the detector output
    less vref_pk at the end of a decision run) from codes c_a and c_b, each step to the code
    where the line through the last two codes asked crosses zero, rounded and clamped to
    0 .. max_code; it stops at a code already asked, after `steps` steps, or when the line
    does not rise with the code. The offset is not linear in the code (the tank's amplitude
    limits at high codes), so one line from two far codes can land far from the trip."""
    pts = [(c_a, offset_at(c_a)), (c_b, offset_at(c_b))]
    guess = c_a
    for _ in range(steps):
        (c1, d1), (c2, d2) = pts[-2], pts[-1]
        if c1 == c2 or not (d1 - d2) / (c1 - c2) > 0:
            break
        guess = int(min(max(round(c2 - d2 * (c1 - c2) / (d1 - d2)), 0), max_code))
        if guess in (c for c, _ in pts):
            break
        pts.append((guess, offset_at(guess)))
    return guess


def recorded_amp_code(corner: str) -> int | None:
    """The amplitude code in use recorded for the corner (benches/blocks/qosc_tb.py,
    AMP_IN_USE, at which the osc and quadrature benches run), or None."""
    blocks = str(Path(__file__).resolve().parent / "blocks")
    if blocks not in sys.path:
        sys.path.insert(0, blocks)
    import qosc_tb  # noqa: E402
    return qosc_tb.AMP_IN_USE.get(corner)


def settled_amp_code(runs: Runs, start: int | None = None) -> tuple[int, dict]:
    """The amplitude code the amplitude loop settles to at bank code 16 (benches/amp_loop.py),
    with pk_high_at(code) from a decision run: the I detector's hold node free, loaded by the
    amplitude comparator as in the top level, started at vref_pk; pk_high when it settles
    above vref_pk (settled_side). A run that leaves it undecided is taken on, longer
    (DEC_STAGES, the same run continued: Runs.staged); still undecided, the bench fails. The
    search (amp_loop.threshold_code: a bracket widened from its start, then a bisection)
    starts at `start`, else at the code recorded for the corner (recorded_amp_code), else at
    the code where the detector output's offset from vref_pk at the end of the runs at the
    reset code and 4 codes below, followed by secant steps (secant_guess), crosses zero. The
    start sets only how many codes are asked: a stale record costs runs, not the answer."""
    seen: dict[int, dict] = {}

    def ask(code: int) -> dict:
        if code in seen:
            return seen[code]
        stages = runs.staged(bank=RESET_BANK, amp=code, inj_en=0, f_ref=F_REF,
                             stops=tuple(st[0] for st in DEC_STAGES), kick=DEC_KICK)
        dec = None
        try:
            for (t_stop, t_from, margin, frac), w in zip(DEC_STAGES, stages):
                t, vi, a = started(w, t_from, f"amplitude code {code}")
                tm, dm = cycle_means(t, w["v(xana.pk)"] - w["v(xana.vref_pk)"], vi, t_from)
                dec = settled_side(tm, dm, margin, frac)
                log(f"bank: amplitude code {code} ({t_stop * 1e9:.0f} ns): pk - vref_pk {dec['last_v'] * 1e3:+.3f} mV "
                    f"at the end, moving {dec['slope_v_per_s'] * 1e3 / 1e9:+.3f} mV/ns"
                    + (f", fitted settled level {dec['settled_v'] * 1e3:+.3f} mV" if dec["settled_v"] is not None else "")
                    + (f": pk_high {int(dec['high'])} ({dec['rule']})" if dec["decided"] else ": undecided")
                    + f"; I tank {a:.3f} V peak differential")
                if dec["decided"]:
                    seen[code] = dict(dec, pk_high=dec["high"], run_ns=t_stop * 1e9, amplitude_v=a,
                                      frequency_ghz=window_frequency(t, vi, t_from) / 1e9)
                    return seen[code]
        finally:
            stages.close()
        est = (dec["settled_v"] if dec["settled_v"] is not None and not dec.get("fit_at_edge")
               else dec["last_v"])
        if max(abs(est), abs(dec["last_v"])) < CMP_OFFSET_RMS:
            log(f"bank: amplitude code {code}: pk - vref_pk {dec['last_v'] * 1e3:+.3f} mV at the end, "
                f"within the comparator's offset spread ({CMP_OFFSET_RMS * 1e3:.2f} mV rms): either "
                f"decision; the nominal comparator's is pk_high {int(est > 0)}")
            seen[code] = dict(dec, pk_high=bool(est > 0), ambiguous=True, run_ns=DEC_STAGES[-1][0] * 1e9,
                              amplitude_v=a, frequency_ghz=window_frequency(t, vi, t_from) / 1e9)
            return seen[code]
        raise BenchError(f"amplitude code {code}: the detector output does not settle clearly on one "
                         f"side of vref_pk in {DEC_STAGES[-1][0] * 1e9:.0f} ns (last {dec['last_v'] * 1e3:+.3f} mV, "
                         f"moving {dec['slope_v_per_s'] * 1e3 / 1e9:+.3f} mV/ns), and beyond the "
                         f"comparator's offset spread of {CMP_OFFSET_RMS * 1e3:.2f} mV rms")

    if start is None:
        start = recorded_amp_code(spice.corner()["name"])
    if start is not None:
        guess, how = int(start), "recorded"
    else:
        top = min(RESET_AMP, amp_loop.MAX_CODE)
        guess, how = secant_guess(lambda c: ask(c)["last_v"], top, max(top - 4, 0)), "secant"
    settled = amp_loop.settled_amp_code(lambda c: ask(c)["pk_high"], guess=guess, reset_code=RESET_AMP)
    ambiguous = sorted(c for c, d in seen.items() if d.get("ambiguous"))
    alt = other_decision_code(settled.threshold, ambiguous)
    info = dict(guess=guess, guess_from=how, threshold=settled.threshold, path=settled.path,
                reversals=settled.reversals, by_timeout=settled.by_timeout,
                ambiguous_codes=ambiguous, other_threshold=alt,
                other_code=None, asked={str(k): v for k, v in sorted(seen.items())})
    if alt is not None:
        other = amp_loop.walk(lambda c: c >= alt, reset_code=RESET_AMP)
        info["other_code"] = int(other.code) if other.code != settled.code else None
        log(f"bank: with the other decision at code {sorted(set(ambiguous) & {alt, alt - 1})} the "
            f"threshold is {alt} and the loop holds code {other.code} (against {settled.code})")
    if settled.by_timeout:
        log(f"bank: the amplitude loop did not settle: the sequencer leaves AMP at its cycle limit "
            f"and holds code {settled.code} (threshold {settled.threshold})")
    return int(settled.code), info


def other_decision_code(threshold: int | None, ambiguous: list[int]) -> int | None:
    """The threshold with the other decision at an ambiguous code next to it (the decision at
    the threshold flipped low moves it up by one; at the code below it, flipped high, down by
    one); None when no ambiguous code is next to the threshold (a code decided either way
    elsewhere does not move the walk's threshold), or the threshold is None (never high)."""
    if threshold is None:
        return None
    if threshold in ambiguous:
        return threshold + 1
    if threshold - 1 in ambiguous:
        return threshold - 1
    return None


def free_running(runs: Runs, amp: int, prof: dict) -> tuple[np.ndarray, list[dict]]:
    """Free-running frequency of the 32 codes, injection gated, clock at 7.0 GHz (settings prof)."""
    freqs, rows = np.zeros(32), []
    for code in range(32):
        w = runs.run(bank=code, amp=amp, inj_en=0, f_ref=F_REF, t_stop=prof["t_free"], kick=prof["free_kick"])
        t, vi, a = started(w, prof["t_free_from"], f"bank code {code}")
        freqs[code] = window_frequency(t, vi, prof["t_free_from"], min_cycles=FREE_MIN_CYCLES)
        rows.append(dict(code=code, frequency_ghz=freqs[code] / 1e9, amplitude_v=a))
        log(f"bank: code {code:2d}: {freqs[code] / 1e9:.4f} GHz, {a:.3f} V peak differential")
    return freqs, rows


def locked_phase(runs: Runs, code: int, amp: int, f_inj: float, prof: dict,
                 t_step: float | None = None) -> dict:
    """One lock-range run: injection on from time 0, clock at f_inj; the relaxation of the I
    tank's phase against the clock fitted from prof's t_lock_from. 'locked' is False when the
    phase does not settle as a locked oscillator's does (poor fit, no decay, too much left).
    t_step: the run's step (the lock bench's closed-loop step), the session's own when None."""
    w = runs.run(bank=code, amp=amp, inj_en=1, f_ref=f_inj, t_stop=prof["t_lock"], kick=prof["lock_kick"],
                 t_step=t_step)
    t, vi, a = started(w, prof["t_lock_from"], f"lock run at code {code}")
    tc, ph = phase_series(t, vi, f_inj, prof["t_lock_from"])
    fit = fit_relaxation(tc, ph)
    locked, left, settled = relaxation_locked(fit, tc, ph)
    log(f"bank: lock run at code {code}, {f_inj / 1e9:.4f} GHz: settles to {settled % 360:.2f} deg, "
        f"tau {fit['tau'] * 1e9:.2f} ns, {left:.2f} deg left, fit rms {fit['rms']:.3f} deg, "
        f"{'locked' if locked else 'NOT locked'}")
    return dict(f_inj_ghz=f_inj / 1e9, phase_deg=settled % 360.0, phase_unwrapped=settled,
                tau_ns=fit["tau"] * 1e9, fit_rms_deg=fit["rms"], left_deg=left, locked=bool(locked),
                amplitude_v=a)


def lock_range(runs: Runs, code: int, amp: int, f_free: float, prof: dict) -> dict:
    """Half the injection lock range at one code: two locked runs at f_free -+ delta
    (lock_range_from_phases), the detuning halved when either does not lock."""
    delta = DELTA_LOCK
    for _ in range(DELTA_TRIES):
        plus = locked_phase(runs, code, amp, f_free + delta, prof)
        minus = locked_phase(runs, code, amp, f_free - delta, prof)
        if plus["locked"] and minus["locked"]:
            d_phi = (plus["phase_unwrapped"] - minus["phase_unwrapped"] + 180.0) % 360.0 - 180.0
            half = lock_range_from_phases(delta, d_phi, 0.0)
            log(f"bank: lock range at code {code}: half {half / 1e6:.2f} MHz (phase step {d_phi:.2f} deg "
                f"for -+{delta / 1e6:.2f} MHz)")
            return dict(code=code, delta_mhz=delta / 1e6, plus=plus, minus=minus, phase_step_deg=d_phi,
                        half_range_mhz=half / 1e6)
        log(f"bank: code {code}: not locked at -+{delta / 1e6:.2f} MHz; halving the detuning")
        delta /= 2
    raise BenchError(f"code {code}: no lock at -+{2 * delta / 1e6:.2f} MHz or above")


def measure_codes(runs: Runs, amp: int, prof: dict) -> dict:
    """The code frequencies, spare counts, in-band gap and lock ranges at amplitude code amp."""
    freqs, rows = free_running(runs, amp, prof)
    below, above = spare_counts(freqs)
    out = dict(codes=rows, codes_below_band=below, codes_above_band=above)
    gap, c_lo, c_hi = inband_gap(freqs)
    out.update(gap_mhz=gap / 1e6, gap_codes=[c_lo, c_hi])
    lows = [lock_range(runs, code, amp, freqs[code], prof) for code in sorted(set(inband_codes(freqs)))]
    half = min(r["half_range_mhz"] for r in lows)
    out.update(lock=lows, half_lock_mhz=half, step_over_half_lock=gap / 1e6 / half)
    return out


def measure_bank(workdir: Path) -> dict:
    c = spice.corner()
    vdd = c["vdd"]
    t0 = time.monotonic()
    vref = operating_vref(workdir, vdd)
    runs = Runs(workdir, vdd, vref)
    try:
        amp, walk = settled_amp_code(runs)
        log(f"bank: corner {c['name']}: the amplitude loop settles to code {amp}")
        summary = dict(corner=c["name"], source=spice.netlist_source(spice.netlist_path(workdir)),
                       vref_pk_v=vref, amp_code=amp,
                       amp_walk=walk, profile="bench")
        summary.update(measure_codes(runs, amp, PROFILES["bench"]))
    finally:
        runs.close()
    summary.update(runs=runs.count, simulated_ns=runs.sim_ns, wall_s=time.monotonic() - t0)
    return summary


# ---------------------------------------------------------------------------------------------
# one-time checks of the bench's shortcuts (recorded in docs/results/bank.md; not run by signoff)

T_LONG = 8e-9            # long free-running runs: their window is [T_LONG_FROM, T_LONG]
T_LONG_FROM = 4e-9
T_EDGE = 12e-9           # edge-search runs: length, and the start of their relaxation fit
T_EDGE_FROM = 3e-9
T_PK = 40e-9             # long free runs of the amplitude check: length, and the window (about
T_PK_FROM = 18e-9        # one beat of a code-16 oscillator with the 7.0 GHz clock's feed-through)


def edge_search(runs: Runs, code: int, amp: int, f_in: float, f_out: float, tol: float) -> tuple[float, list]:
    """Bisect between a locking incoming frequency f_in and a non-locking f_out until they
    are tol apart; a trial is locked when relaxation_locked holds over [T_EDGE_FROM, T_EDGE].
    Returns (the midpoint, the trials)."""
    trials = []

    def locked_at(f):
        w = runs.run(bank=code, amp=amp, inj_en=1, f_ref=f, t_stop=T_EDGE, kick=(0.0, 0.0))
        t, vi, _ = started(w, T_EDGE_FROM, f"edge run at code {code}")
        tc, ph = phase_series(t, vi, f, T_EDGE_FROM)
        ok, left, _ = relaxation_locked(fit_relaxation(tc, ph), tc, ph)
        trials.append(dict(f_ghz=f / 1e9, locked=ok, left_deg=left, phase_span_deg=float(np.ptp(ph))))
        log(f"bank: edge trial at {f / 1e9:.4f} GHz: {'locked' if ok else 'not locked'}")
        return ok

    if not locked_at(f_in) or locked_at(f_out):
        raise BenchError(f"edge search: {f_in / 1e9:.4f} GHz must lock and {f_out / 1e9:.4f} GHz must not")
    while abs(f_out - f_in) > tol:
        mid = 0.5 * (f_in + f_out)
        if locked_at(mid):
            f_in = mid
        else:
            f_out = mid
    return 0.5 * (f_in + f_out), trials


def run_checks(workdir: Path, summary_path: Path, which: list[str]) -> dict:
    """The one-time checks named in which (module text of check_main)."""
    s = json.loads(Path(summary_path).read_text())
    read_summary(summary_path)
    c = spice.corner()
    if c["name"] != s["corner"]:
        raise BenchError(f"the summary is of corner {s['corner']}, this run of {c['name']}")
    vdd, amp = c["vdd"], int(s["amp_code"])
    f = np.array([r["frequency_ghz"] for r in s["codes"]]) * 1e9
    mid = inband_codes(f)[1]
    out: dict = dict(corner=c["name"], summary=str(Path(summary_path).resolve()),
                     source=spice.netlist_source(spice.netlist_path(workdir)))
    if "lockdeck" in which:
        import lock
        rows = []
        for code in (8, 24):
            f_lock = lock.free_running_frequency(workdir / "lockdeck", code, set(), vdd)
            rows.append(dict(code=code, lock_bench_ghz=f_lock / 1e9))
        out["lockdeck"] = rows
    runs = Runs(workdir, vdd, operating_vref(workdir, vdd))
    try:
        if "lockdeck" in which:
            for row in out["lockdeck"]:
                w = runs.run(bank=row["code"], amp=RESET_AMP, inj_en=0, f_ref=F_REF, t_stop=T_LONG)
                t, vi, _ = started(w, T_LONG_FROM, "lock-deck check")
                row["lean_ghz"] = window_frequency(t, vi, T_LONG_FROM, T_LONG) / 1e9
                row["lean_minus_lock_pct"] = (row["lean_ghz"] / row["lock_bench_ghz"] - 1) * 100
        if "window" in which:
            rows = []
            for code in (8, 24):
                w = runs.run(bank=code, amp=amp, inj_en=0, f_ref=F_REF, t_stop=T_LONG,
                             kick=PROFILES["bench"]["free_kick"])
                t, vi, _ = started(w, T_LONG_FROM, "window check")
                short = window_frequency(t, vi, T_FREE_FROM, T_FREE, min_cycles=FREE_MIN_CYCLES)
                long_ = window_frequency(t, vi, T_LONG_FROM, T_LONG)
                rows.append(dict(code=code, short_ghz=short / 1e9, long_ghz=long_ / 1e9,
                                 short_minus_long_pct=(short / long_ - 1) * 100))
            out["window"] = rows
        if "feedthrough" in which or "timestep" in which:
            w = runs.run(bank=mid, amp=amp, inj_en=0, f_ref=F_REF, t_stop=T_LONG)
            t, vi, _ = started(w, T_LONG_FROM, "feed-through check")
            f_on = window_frequency(t, vi, T_LONG_FROM, T_LONG)
            tc, ph = phase_series(t, vi, F_REF, T_LONG_FROM)
            inst = 1 / np.diff(tc)
            base = dict(code=mid, clock_on_ghz=f_on / 1e9, cycle_frequency_spread_mhz=float(np.ptp(inst)) / 1e6)
            if "feedthrough" in which:
                w = runs.run(bank=mid, amp=amp, inj_en=0, f_ref=F_REF, t_stop=T_LONG, clock_scale=0.0)
                t, vi, _ = started(w, T_LONG_FROM, "feed-through check")
                f_off = window_frequency(t, vi, T_LONG_FROM, T_LONG)
                out["feedthrough"] = dict(base, clock_static_ghz=f_off / 1e9,
                                          pull_mhz=(f_on - f_off) / 1e6)
            if "timestep" in which:
                w = runs.run(bank=mid, amp=amp, inj_en=0, f_ref=F_REF, t_stop=T_LONG, t_step=T_STEP / 2)
                t, vi, _ = started(w, T_LONG_FROM, "time-step check")
                f_half = window_frequency(t, vi, T_LONG_FROM, T_LONG)
                out["timestep"] = dict(base, half_step_ghz=f_half / 1e9,
                                       step_minus_half_pct=(f_on / f_half - 1) * 100)
        if "amplitude" in which:
            # the decision runs against long free runs at the two codes around the threshold:
            # the detector output's cycle means over [T_PK_FROM, T_PK] (its low, mean and high)
            thr = s["amp_walk"].get("threshold")
            rows = []
            for code in sorted({x for x in (thr, None if thr is None else thr - 1) if x is not None and 0 <= x <= 63}):
                w = runs.run(bank=RESET_BANK, amp=code, inj_en=0, f_ref=F_REF, t_stop=T_PK, kick=DEC_KICK)
                t, vi, _ = started(w, T_PK_FROM, "amplitude check")
                tm, dm = cycle_means(t, w["v(xana.pk)"] - w["v(xana.vref_pk)"], vi, T_PK_FROM)
                rows.append(dict(code=code, low_mv=float(dm.min()) * 1e3, mean_mv=float(dm.mean()) * 1e3,
                                 high_mv=float(dm.max()) * 1e3, long_pk_high=bool(dm.min() > 0) if
                                 (dm.min() > 0 or dm.max() < 0) else None,
                                 bench=s["amp_walk"]["asked"].get(str(code))))
            out["amplitude"] = rows
        if "long" in which:
            # the whole code sweep and the lock ranges again with the first bench's longer runs
            # ("long" settings), at the summary's amplitude code
            ref = measure_codes(runs, amp, PROFILES["long"])
            out["long"] = dict(
                amp_code=amp, codes_below_band=ref["codes_below_band"], codes_above_band=ref["codes_above_band"],
                step_over_half_lock=ref["step_over_half_lock"], gap_mhz=ref["gap_mhz"], gap_codes=ref["gap_codes"],
                half_lock_mhz=ref["half_lock_mhz"], lock=ref["lock"],
                bench=dict(codes_below_band=s["codes_below_band"], codes_above_band=s["codes_above_band"],
                           step_over_half_lock=s["step_over_half_lock"], gap_mhz=s["gap_mhz"],
                           half_lock_mhz=s["half_lock_mhz"]),
                code_bench_minus_long_mhz=[(a["frequency_ghz"] - b["frequency_ghz"]) * 1e3
                                           for a, b in zip(s["codes"], ref["codes"])],
                codes=ref["codes"])
        if "edges" in which:
            lk = next((r for r in s["lock"] if r["code"] == mid), s["lock"][0])
            code, h = int(lk["code"]), float(lk["half_range_mhz"]) * 1e6
            f0 = f[code]
            hi, t_hi = edge_search(runs, code, amp, f0 + 0.5 * h, f0 + 2.0 * h, 4e6)
            lo, t_lo = edge_search(runs, code, amp, f0 - 0.5 * h, f0 - 2.0 * h, 4e6)
            out["edges"] = dict(code=code, upper_ghz=hi / 1e9, lower_ghz=lo / 1e9,
                                half_range_edges_mhz=(hi - lo) / 2 / 1e6, half_range_phase_mhz=h / 1e6,
                                trials=t_hi + t_lo)
    finally:
        runs.close()
    out.update(runs=runs.count, simulated_ns=runs.sim_ns)
    return out


# ---------------------------------------------------------------------------------------------
# the tuning plot, from run summaries

def read_summary(path: Path) -> dict:
    """A bank_summary.json, checked: corner, 32 code frequencies, the lock ranges and gap."""
    path = Path(path)
    try:
        s = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise BenchError(f"{path}: not a readable summary ({exc})") from exc
    try:
        corner = str(s["corner"])
        f = np.array([float(r["frequency_ghz"]) for r in s["codes"]])
        codes = [int(r["code"]) for r in s["codes"]]
        lock = [(int(r["code"]), float(r["half_range_mhz"])) for r in s["lock"]]
        amp = int(s["amp_code"])
        gap = float(s["gap_mhz"])
    except (KeyError, TypeError, ValueError) as exc:
        raise BenchError(f"{path}: a field is missing or garbled ({exc})") from exc
    if codes != list(range(32)) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise BenchError(f"{path}: needs the frequencies of codes 0 to 31 in order")
    if corner not in spice.CORNERS or not lock or any(c not in range(32) or not h > 0 for c, h in lock):
        raise BenchError(f"{path}: bad corner or lock ranges")
    return dict(corner=corner, f_ghz=f, lock=lock, amp_code=amp, gap_mhz=gap,
                step=float(s.get("step_over_half_lock", float("nan"))))


def plot_tuning(summary_path: Path, out_dir: Path) -> Path:
    """docs/plots/tuning_CORNER.png: the 32 code frequencies, the band shaded, the lock range
    (f_free -+ half the range) at the three codes where it was measured."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s = read_summary(summary_path)
    f = s["f_ghz"]
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    ax.axhspan(BAND_LO / 1e9, BAND_HI / 1e9, color="g", alpha=0.15, label="6.85 to 7.15 GHz")
    ax.plot(range(32), f, "o-", ms=3, lw=0.8, label=f"free-running (amplitude code {s['amp_code']})")
    for k, (c, h) in enumerate(s["lock"]):
        ax.errorbar([c], [f[c]], yerr=[[h / 1e3], [h / 1e3]], fmt="none", ecolor="C3", capsize=4,
                    label=f"lock range at inj_code {RESET_INJ}" if k == 0 else None)
    ax.set_xlabel("bank code")
    ax.set_ylabel("frequency (GHz)")
    ax.set_xlim(-1, 32)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    made = time.strftime("%Y-%m-%d", time.gmtime(Path(summary_path).stat().st_mtime))
    # the netlist the run simulated, where its folder still holds it (else the summary's word)
    src = spice.run_source(Path(summary_path).resolve().parent, s.get("source"))
    ax.set_title(f"iresclk bank, corner {s['corner']}, {src}: step/half lock {s['step']:.3f}\n"
                 f"benches/bank.py plot, run of {made}, {Path(summary_path).resolve().parent}", fontsize=7)
    fig.tight_layout()
    out = Path(out_dir) / f"tuning_{s['corner']}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "plot":
        if len(argv) < 2:
            log("usage: benches/bank.py plot RUN_FOLDER_OR_SUMMARY... (writes docs/plots/tuning_CORNER.png)")
            return 2
        try:
            for a in argv[1:]:
                path = Path(a) / "bank_summary.json" if Path(a).is_dir() else Path(a)
                log(f"bank: wrote {plot_tuning(path, spice.ROOT / 'docs' / 'plots')}")
        except BenchError as exc:
            log(f"bank: FAILED: {exc}")
            return 1
        return 0
    if argv and argv[0] == "check":
        # python3 benches/bank.py check SUMMARY [lockdeck window feedthrough timestep amplitude edges]
        if len(argv) < 2:
            log("usage: benches/bank.py check SUMMARY [CHECK...]")
            return 2
        which = argv[2:] or ["lockdeck", "window", "feedthrough", "timestep", "amplitude", "edges", "long"]
        workdir = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/work/bank/check_{spice.corner()['name']}")
        workdir.mkdir(parents=True, exist_ok=True)
        try:
            res = run_checks(workdir, Path(argv[1]), which)
        except (spice.SimulationError, measure.MeasureError, BenchError, KeyError) as exc:
            log(f"bank: check FAILED: {exc}")
            return 1
        (workdir / "bank_checks.json").write_text(json.dumps(res, indent=1))
        print(json.dumps(res, indent=1))
        return 0
    workdir = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/work/bank/bank_{spice.corner()['name']}")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        s = measure_bank(workdir)
    except (spice.SimulationError, measure.MeasureError, BenchError, ImportError) as exc:
        log(f"bank: FAILED: {exc}")
        return 1
    (workdir / "bank_summary.json").write_text(json.dumps(s, indent=1))
    print(f"codes_below_band = {s['codes_below_band']}")
    print(f"codes_above_band = {s['codes_above_band']}")
    print(f"step_over_half_lock = {s['step_over_half_lock']:.4f}")
    print(f"# corner {s['corner']} ({s.get('source', 'schematic')}): amplitude code {s['amp_code']}"
          f"{' (held at the sequencer cycle limit: the loop did not reach its trip)' if s['amp_walk']['by_timeout'] else ''}; largest in-band gap "
          f"{s['gap_mhz']:.2f} MHz (codes {s['gap_codes'][0]} and {s['gap_codes'][1]}); half lock range "
          f"{s['half_lock_mhz']:.2f} MHz (smallest of codes {[r['code'] for r in s['lock']]}); "
          f"{s['runs']} runs, {s['simulated_ns']:.1f} ns simulated, {s['wall_s']:.0f} s; run folder {workdir}")
    # the lock bench's preset margin from this run (benches/preset_margin.py), a diagnostic
    try:
        m = preset_margin.preset_margin([1e9 * float(r["frequency_ghz"]) for r in s["codes"]],
                                        1e6 * float(s["half_lock_mhz"]))
        print(f"# preset_margin: band search can end on codes {m['ends']} (votes within "
              f"{preset_margin.VOTE_HZ / 1e6:.0f} MHz either way, the nearer code of the pair "
              f"within {preset_margin.NEAR_HZ / 1e6:.0f} MHz); the worst preset detuning over "
              f"half the lock range {s['half_lock_mhz']:.2f} MHz: {m['at_clock_ratio']:.3f} at the "
              f"clock ({m['at_clock_hz'] / 1e6:.2f} MHz, code {m['at_clock_code']} preset "
              f"{m['at_clock_preset']:+d}), {m['anywhere_ratio']:.3f} with the clock anywhere in "
              f"the band ({m['anywhere_hz'] / 1e6:.2f} MHz); the design aims at most "
              f"{preset_margin.LIMIT}")
    except preset_margin.MarginError as exc:
        print(f"# preset_margin: not computed: {exc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
