"""The closed loop of iresclk as one ngspice deck: every analog block, the logic under d_cosim.

`deck(...)` writes the deck text; `run_loop(...)` runs it and returns the waveforms that the
lock, spur and power benches measure. Used by benches/lock.py and `make`.

The deck holds:
- the corner's model header ($SIGNOFF_HEADER) and the leaf blocks ($SIGNOFF_NETLIST), and the
  levels above them (analog/*_top.spice), with the kit's standard cells (the logic's output
  cells, the tie cells of free-running runs, and the cells of the levels: the phase sampler's
  and the monitor's clock gate, analog/qmon_gate_top.spice, inside iresclk_analog);
- the incoming clock: differential 7.0 GHz, 250 mV peak on each side around 0.8 V, from 50 ohm
  on each side, 25 ps 20-80% edges (iresclk specification, section Checks);
- the wires' lane loads inside clk_wire;
- the supply network (`supply_lines`): the IP's four supply pins (vdd, the analog supply;
  vddd, the switching supply of the dividers, detector, comparators and phase sampler; vddl,
  the logic's own supply; vss) each behind a bond wire of the package, R_BOND and L_BOND (two
  bonds in parallel for vss), from ideal sources at the package's far side; no ideal source
  sits on an IP pin. The IP's own decoupling (kit MIM on vdd and vddd, kit thin-oxide NMOS on
  vddl) is in analog/iresclk_top.spice;
- the logic (rtl/iresclk_ctrl.sv, through the bench wrapper benches/cosim/lock_preset.sv that
  presets its codes) under d_cosim; each logic output drives its analog net through a kit
  sg13g2_buf_1 on the logic's rail vddl, as the logic's own output cells would; and the load
  model of the logic's supply current on vddl (LOGIC_CURRENT, below), behind its meter vlgm
  (a 0 V source whose current the benches read back).
Blocks named in `behavioural` are taken from benches/behavioural/ instead of their transistor
leaf (the bring-up path: close the loop on stand-ins first, then swap one block at a time).
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import spice

ROOT = spice.ROOT
F_REF = 7.0e9
N_DIV = 32
T_CMP = N_DIV / F_REF                     # one comparison cycle, 4.571 ns
LEVELS = ["osc_chain_top.spice", "ref_chain_top.spice", "osc_ph_top.spice", "qmon_gate_top.spice",
          "iresclk_top.spice"]

# logic outputs (Verilog port bit -> analog net of iresclk_analog)
CODE_OUTPUTS = ([("bias_en", "bias_en"), ("inj_en", "inj_en")]
                + [(f"amp_code[{i}]", f"a{i}") for i in range(6)]
                + [(f"bank_code[{i}]", f"b{i}") for i in range(5)]
                + [(f"inj_code[{i}]", f"g{i}") for i in range(6)]
                + [(f"qmon_code[{i}]", f"m{i}") for i in range(6)]
                + [("qmon_swap", "qmon_swap"), ("qmon_en", "qmon_en"), ("qinj", "qinj")])
FLAG_OUTPUTS = [("lock", "lock"), ("lol", "lol"), ("lor", "lor"), ("band_fail", "band_fail"),
                ("spi_miso", "spi_miso")]
LOGIC_INPUTS = [("clk_ctl", "clk"), ("rst_n", "rst_n"), ("bb_early", "bb_early"),
                ("bb_late", "bb_late"), ("ref_tick", "ref_tick"), ("pk_high", "pk_high"),
                ("qmon_high", "qmon_high"), ("spi_sclk", "spi_sclk"), ("spi_csn", "spi_csn"),
                ("spi_mosi", "spi_mosi"), ("osc_ph0", "osc_ph[0]"), ("osc_ph1", "osc_ph[1]")]


# The package: one bond wire a supply pin, 0.15 ohm (the wire and the package trace) and 1 nH
# (about 1 nH/mm of a 1 mm bond wire), ground on two bonds in parallel. A bench's supply power
# is what its ideal sources deliver (the bonds' loss, some 0.1 mW, included).
R_BOND = 0.15
L_BOND = 1e-9
SUPPLY_SOURCES = ("vsup_a", "vsup_d", "vsup_l")   # the ideal sources behind vdd, vddd, vddl


def supply_lines() -> str:
    """The package between the bench's ideal supply and the IP's pins vdd, vddd, vddl and vss."""
    return "\n".join([
        "* package: a bond wire on each supply pin, two on ground (benches/loop.py)",
        "vsup_a sup_a 0 {vdd}",
        f"rbond_a sup_a bnd_a {R_BOND:g}",
        f"lbond_a bnd_a vdd {L_BOND:g}",
        "vsup_d sup_d 0 {vdd}",
        f"rbond_d sup_d bnd_d {R_BOND:g}",
        f"lbond_d bnd_d vddd {L_BOND:g}",
        "vsup_l sup_l 0 {vdd}",
        f"rbond_l sup_l bnd_l {R_BOND:g}",
        f"lbond_l bnd_l vddl {L_BOND:g}",
        f"rbond_s vss bnd_s {R_BOND / 2:g}",
        f"lbond_s bnd_s 0 {L_BOND / 2:g}",
    ])


# The logic's supply current (a load model; under d_cosim the RTL draws nothing): the routed
# iresclk_ctrl's locked-state current from its rail vddl (analog/iresclk_top.spice) to vss
# over one clk_ctl cycle, from its gate-level run (flow/logic_current_tt.csv, written by
# flow/logic_current.py; t = 0 is clk_ctl's rising edge at the logic's clock pin). In the deck, one current source for each
# row that carries at least QUIET_FRAC of the mean, a triangle pulse two rows wide peaking at
# its row's time and repeating every clk_ctl period, and one source for the quiet rest, their
# mean as a constant: the file's cycle, linearly interpolated, every period, but for the quiet
# rows' shape (in the file of 0768c52: 35 of 200 rows kept, and the cycle's harmonics up to
# the 29th within 0.023 mA of the file's, whose 218.75 MHz content is 5.03 mA; each source's
# corners are breakpoints the simulator must step on, 200 a clk_ctl cycle with every row). The
# sources sit idle (zero) until the bench sets their start (logic_load_alters) on a clk_ctl
# rising edge of the run: so the load follows the run's own clk_ctl, and the locked loop's
# clk_ctl period is exactly the file's. An estimate, and what it leaves out: what the file's
# header says (glitches, each transition's real current shape, early paths, cycle-to-cycle
# changes, the logic's own decoupling and its supply grid's resistance), the logic's current
# before that edge (the reset and the free-running start), and the corners: the file is the
# typical corner's; at another corner each charge is scaled by its supply (C V), the timing
# kept.
LOGIC_CURRENT = ROOT / "flow" / "logic_current_tt.csv"
LOGIC_VDD = 1.2                            # the file's supply (typical)
LOGIC_PERIOD = 2 * T_CMP                   # clk_ctl, 9.142857 ns
QUIET_FRAC = 0.1                           # a row under 0.1 of the mean joins the constant
PULSE_TOP = 1e-15                          # a triangle's top: ngspice reads a width of 0 as
                                           # "not given" (the run's length)


class LoadModelError(ValueError):
    """The logic's current file is missing, garbled or not one clk_ctl cycle."""


def read_logic_current(path: Path = LOGIC_CURRENT) -> tuple[float, list[float]]:
    """(row step in s, the rows' currents in A) of the logic's current file: '#' comment
    lines, the header t_ns,i_ma, then rows from t = 0 at a uniform step that fill exactly
    one clk_ctl period; every current finite and not negative."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise LoadModelError(f"the logic's current file {path}: {exc}") from exc
    lines = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0].replace(" ", "") != "t_ns,i_ma":
        raise LoadModelError(f"{path}: no header t_ns,i_ma")
    t_ns, i_ma = [], []
    for ln in lines[1:]:
        f = ln.split(",")
        try:
            if len(f) != 2:
                raise ValueError(ln)
            t_ns.append(float(f[0]))
            i_ma.append(float(f[1]))
        except ValueError as exc:
            raise LoadModelError(f"{path}: the row {ln!r} is not two numbers") from exc
    n = len(t_ns)
    if n < 8:
        raise LoadModelError(f"{path}: {n} rows, not a cycle")
    dt = LOGIC_PERIOD * 1e9 / n
    if any(abs(t - k * dt) > 1e-4 * dt + 1e-6 for k, t in enumerate(t_ns)):
        raise LoadModelError(f"{path}: the rows are not {n} steps of {dt:.6f} ns from 0 over one "
                             f"clk_ctl period of {LOGIC_PERIOD * 1e9:.6f} ns")
    if not all(math.isfinite(i) and i >= 0 for i in i_ma):
        raise LoadModelError(f"{path}: a current is negative or not finite")
    return dt * 1e-9, [i * 1e-3 for i in i_ma]


def load_model(rows: list[float]) -> tuple[list[tuple[int, float]], float]:
    """The rows the deck draws as triangles, [(row, A)], and the constant (A) for the rest."""
    mean = sum(rows) / len(rows)
    kept = [(k, i) for k, i in enumerate(rows) if i >= QUIET_FRAC * mean]
    quiet = [i for i in rows if i < QUIET_FRAC * mean]
    return kept, (sum(quiet) / len(rows) if quiet else 0.0)


LOAD_METER = "vlgm"                         # the 0 V source in series with the load model
LOAD_NODE = "vddl_lm"                      # the load model's side of it


def logic_load_lines(rows: list[float]) -> str:
    """The load model's sources between the logic's rail vddl and vss, idle until
    logic_load_alters, all behind one 0 V source LOAD_METER (vddl to LOAD_NODE): the run's own
    i(vlgm) is the current the model draws, so that a bench reads what was drawn, not what the
    model was asked to draw (an alter that did not take shows as no current)."""
    kept, _ = load_model(rows)
    return "\n".join(["* the logic's supply current, a load model (benches/loop.py, "
                      "LOGIC_CURRENT), idle until set, metered by vlgm",
                      f"{LOAD_METER} vddl {LOAD_NODE} 0"]
                     + [f"ilg{k} {LOAD_NODE} vss pulse(0 0 1 1e-12 1e-12 {PULSE_TOP:g} 1)"
                        for k, _ in kept]
                     + [f"ilgq {LOAD_NODE} vss pulse(0 0 1 1e-12 1e-12 1 2)"])


def logic_load_alters(t0: float, vdd: float, dt: float, rows: list[float]) -> list[str]:
    """alter lines that start the load model's cycle at t0 (a clk_ctl rising edge, at least
    one row step ahead of the session's time): a kept row k's triangle rises from
    t0 + (k-1) dt, peaks at t0 + k dt, returns to zero at t0 + (k+1) dt, every clk_ctl
    period; the constant rises from t0 - dt to t0 and holds. Each current scaled by
    vdd / LOGIC_VDD."""
    scale = vdd / LOGIC_VDD
    kept, quiet = load_model(rows)
    out = [f"alter @ilg{k}[pulse] = [ 0 {i * scale:.6e} {t0 + (k - 1) * dt:.9e} {dt:.6e} "
           f"{dt:.6e} {PULSE_TOP:g} {LOGIC_PERIOD:.9e} ]" for k, i in kept]
    out.append(f"alter @ilgq[pulse] = [ 0 {quiet * scale:.6e} {t0 - dt:.9e} {dt:.6e} {dt:.6e} "
               f"1 2 ]")
    return out


def logic_load_current(t, t0: float, vdd: float, dt: float, rows: list[float]):
    """The load model's current (A) at the times t, started at t0 as logic_load_alters does:
    zero before t0 - dt; then the kept rows' triangles, periodic, and the constant."""
    import numpy as np
    t = np.asarray(t, dtype=float)
    kept, quiet = load_model(rows)
    scale = vdd / LOGIC_VDD
    n = len(rows)
    x = (t - t0) / dt                       # in rows from t0
    out = np.clip(x + 1.0, 0.0, 1.0) * quiet
    for k, i in kept:
        # the triangle of row k: centred on k + m n (m = 0, 1, ...), two rows wide
        d = x - k
        m = np.floor((d + 1.0) / n)
        m = np.maximum(m, 0)                 # no triangle before its first one
        u = d - m * n
        out += i * np.clip(1.0 - np.abs(u), 0.0, None)
    return out * scale


# Solver settings, tried in this order when the operating point fails (see run_deck).
# rshunt: a resistor from every node to ground, so that the dynamic nodes of the TSPC dividers
# and the latches (floating at DC) give a regular operating point; 1 Gohm draws at most 1.3 nA
# a node. KLU is the sparse solver that converged on more codes and ran 25% faster.
SOLVERS = ["klu rshunt=1e9", "klu rshunt=1e10", "rshunt=1e10"]

# Instances of iresclk_analog that act on nothing the tanks or the logic's start-up sequence
# see: the reference chain (on the incoming clock's side), the detector, the two
# comparators, the monitor comparator's clock gate (its only load is that comparator's
# clock) and the phase sampler (each reads nodes and drives only logic inputs; the
# sampler reads the chains' cml_div2 taps, which stay in, and its clock comes from the
# reference chain). Runs that only measure the
# free-running oscillator or its phase at injection enable (benches/lock.py: the code search
# and the pre-run) may leave them out; in the logic's states up to injection (WAIT_INJ, INJ)
# the bank and amplitude codes do not read bb_early, bb_late, ref_tick, pk_high or osc_ph.
NOT_ON_TANKS = ("xrchain", "xpfd", "xpkc", "xqg", "xmcmp", "xph")


def run_deck(make_deck, workdir: Path, name: str) -> str:
    """Run the deck that make_deck(solver) writes, trying the next solver setting only when
    ngspice finds no operating point; any other failure is raised at once."""
    last = None
    for solver in SOLVERS:
        try:
            out = spice.run(make_deck(solver), workdir, name=name)
            if solver != SOLVERS[0]:
                print(f"loop: {workdir.name}: operating point found with '{solver}'",
                      file=sys.stderr)
            return out
        except spice.SimulationError as exc:
            if "op failed" not in str(exc).lower() and "initial timepoint" not in str(exc).lower():
                raise
            last = exc
    raise spice.SimulationError(f"no operating point with any of {SOLVERS}: {last}")


def strip_subckts(text: str, names: set[str]) -> str:
    """Remove the .subckt ... .ends blocks of the given names from a netlist."""
    out, skip = [], False
    for ln in text.splitlines():
        m = re.match(r"^\s*\.subckt\s+(\S+)", ln, re.I)
        if m and m.group(1).lower() in names:
            skip = True
            continue
        if skip:
            if re.match(r"^\s*\.ends", ln, re.I):
                skip = False
            continue
        out.append(ln)
    if skip:
        raise spice.SimulationError("a .subckt has no .ends")
    return "\n".join(out) + "\n"


def omit_instances(text: str, names) -> str:
    """The netlist text without the instance lines of the given names (continuation lines
    too); every name must be found once."""
    names = {n.lower() for n in names}
    out, found, skip = [], [], False
    for ln in text.splitlines():
        if skip and ln.lstrip().startswith("+"):
            continue
        skip = False
        tok = ln.split()
        if tok and tok[0].lower() in names:
            found.append(tok[0].lower())
            skip = True
            out.append("* " + tok[0] + " left out (benches/loop.py, NOT_ON_TANKS)")
            continue
        out.append(ln)
    if sorted(found) != sorted(names):
        raise spice.SimulationError(f"instances to leave out not found once each: {sorted(names)}, "
                                    f"found {sorted(found)}")
    return "\n".join(out) + "\n"


def cells_text(workdir: Path, behavioural: set[str]) -> str:
    text = spice.netlist_path(workdir).read_text()
    missing = behavioural - {p.stem for p in (ROOT / "benches" / "behavioural").glob("*.spice")}
    if missing:
        raise spice.SimulationError(f"no behavioural stand-in for {sorted(missing)}")
    if behavioural:
        text = strip_subckts(text, behavioural)
        text += "".join((ROOT / "benches" / "behavioural" / f"{b}.spice").read_text()
                        for b in sorted(behavioural))
    return text


def incoming_clock(delay_s: float, f: float = F_REF, stop_s: float | None = None) -> str:
    """The incoming clock: trapezoid 0.55..1.05 V each side (250 mV peak about 0.8 V),
    20-80% in 25 ps (0-100% in 41.7 ps), behind 50 ohm on each side. With stop_s the clock
    stops (both sides at the common mode) from that time on."""
    per = 1.0 / f
    tr = 25e-12 / 0.6
    pw = per / 2 - tr
    lines = []
    for side, (lo, hi) in (("p", (0.55, 1.05)), ("n", (1.05, 0.55))):
        if stop_s is None:
            lines.append(f"vref_{side} src_{side} 0 pulse({lo} {hi} {delay_s:.6e} {tr:.4e} {tr:.4e} "
                         f"{pw:.5e} {per:.6e})")
        else:
            raise NotImplementedError("a stopping reference belongs to the loss-of-reference bench")
        lines.append(f"rsrc_{side} src_{side} ref_{side} 50")
    return "\n".join(lines)


def clock_with_source(lines: str) -> str:
    """A bench's own clock source lines on src_p / src_n, with the 50 ohm of each side."""
    for side in ("p", "n"):
        if not re.search(rf"(?m)^\S+\s+src_{side}\s", lines):
            raise spice.SimulationError(f"the clock's lines drive no src_{side}")
    return lines.rstrip("\n") + "\nrsrc_p src_p ref_p 50\nrsrc_n src_n ref_n 50"


def top_ports(text: str | None = None) -> list[str]:
    """The ports of iresclk_analog (analog/iresclk_top.spice, continuation lines joined): the
    deck connects each to the net of its own name. Raises SimulationError when the .subckt
    line is missing or a net that the deck drives or reads is not among them."""
    if text is None:
        text = (ROOT / "analog" / LEVELS[-1]).read_text()
    ports = spice.subckt_ports(text, "iresclk_analog")
    need = ({"vdd", "vddd", "vss", "ref_p", "ref_n", "i_p", "i_n", "vddl"}
            | {net for _, net in CODE_OUTPUTS}
            | {net for net, _ in LOGIC_INPUTS if net not in ("rst_n", "spi_sclk", "spi_csn",
                                                             "spi_mosi")})
    missing = sorted(need - set(ports))
    if missing:
        raise spice.SimulationError(f"iresclk_analog has no port {missing}")
    return ports


def deck(workdir: Path, *, vvp: Path | None, cosim_lines: str, t_stop: float,
         ref_delay: float = 0.0, behavioural: set[str] = frozenset(), saves: list[str],
         wrfile: str = "wave.txt", tstep: float | None = None, forced_codes: dict | None = None,
         extra: str = "", solver: str = SOLVERS[0], omit: tuple[str, ...] = (),
         clock: str | None = None, analysis: bool = True) -> str:
    """The closed-loop deck. With forced_codes (net -> 0/1) and no logic, the code nets are
    tied by kit tie cells on the switching supply instead (free-running runs). Instances named
    in omit (only those of NOT_ON_TANKS) are left out of a copy of iresclk_analog written into
    workdir. clock: the incoming clock's source lines in place of incoming_clock(ref_delay)
    (their sources must drive src_p and src_n; the 50 ohm are added here). analysis=False
    leaves out .tran and .control: a pipe-mode session (benches/lock.py) runs the deck."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bad = set(omit) - set(NOT_ON_TANKS)
    if bad:
        raise spice.SimulationError(f"instances {sorted(bad)} act on the tanks; they can't be omitted")
    levels = [ROOT / "analog" / lv for lv in LEVELS]
    if omit:
        levels[-1] = workdir / "iresclk_top_partial.spice"
        levels[-1].write_text(omit_instances((ROOT / "analog" / LEVELS[-1]).read_text(), omit))
    hdr = spice.header_path(workdir)
    cells = workdir / "cells_loop.spice"
    cells.write_text(cells_text(workdir, set(behavioural)))
    tstep = tstep or (1 / F_REF / 50)
    ana_ports = " ".join(top_ports())
    parts = [
        "* iresclk closed loop (written by benches/loop.py)",
        f".include {hdr}",
        f".include {spice.STDCELL_SPICE}",
        f".include {cells}",
    ] + [f".include {lv}" for lv in levels] + [
        supply_lines(),
        incoming_clock(ref_delay) if clock is None else clock_with_source(clock),
        f"xana {ana_ports} iresclk_analog",
    ]
    if forced_codes is not None and "qinj" not in forced_codes:
        # with no logic and no mode given, the mode bit qinj (iresclk specification, section
        # Modes) is held at the base mode by a kit tie cell; with the logic, its output cell
        # drives it (CODE_OUTPUTS)
        parts.append("xtie_qinj qinj vddd vss sg13g2_tielo")
    if forced_codes is not None:
        for net, val in forced_codes.items():
            parts.append(f"xtie_{net} {net} vddd vss {'sg13g2_tiehi' if val else 'sg13g2_tielo'}")
    else:
        parts.append(cosim_lines)
    parts += [
        extra,
        f".options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 {solver}",
    ]
    if not analysis:
        return "\n".join(parts + [".end"]) + "\n"
    parts += [
        f".tran {tstep:.4e} {t_stop:.6e} 0 {tstep:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save " + " ".join(saves),
        "run",
        f"wrdata {wrfile} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"
