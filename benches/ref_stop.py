"""Bench `refstop`: the reference chain on transistors when the incoming clock stops.

The row ref_stop_ticks of signoff/iresclk.toml: ref_tick's level changes from 20 ns after the
incoming clock stops to the end of the run (at most 0), at every corner and both ways of
stopping ($SIGNOFF_STOP, a number since signoff passes each `at` value to ngspice as a
parameter too):

  0, common  both sides go to the common mode, 0.8 V (a driver switched off into its
             termination);
  1, held    both sides hold their last levels, one side at 1.05 V and the other at 0.55 V (a
             driver that stops toggling).

The logic flags a loss of reference only when ref_tick stops changing level (rtl/lor_det.sv:
four clk_ctl cycles with no level change), so a chain that goes on counting after the stop
hides the loss from it: this bench is that chain as iresclk_analog wires it
(analog/iresclk_top.spice). ref_chain (analog/ref_chain_top.spice) on vddd with its ib from
bias_cgm's ib_cml (bias_cgm on vdd, its enable on vdd); ref loads the bang-bang detector's
ref input (bbpfd) and the phase sampler's inverter with its two samplers (osc_ph, whose dummy
samplers load the chain's divider taps); ref_tick drives one kit inverter (the logic's input).
The oscillator chain's nets that those loads take besides (fb, clk_ctl, the oscillator
divider's taps) sit on the rails (kit tie cells gave ngspice no operating point): the run
judges the reference chain, and no oscillator runs in it. The pins carry the reference chain
alone; the injection path's buffer and polyphase split on the same pins (a few tens of fF
behind 50 ohm) are left out.

The incoming clock: the specification's, 7.0 GHz, 250 mV peak a side around 0.8 V, 20-80 %
edges of 25 ps (a trapezoid), from 50 ohm a side, running from time 0 and stopping at the end
of its cycle at T_STOP (45 ns, at least two level changes of ref_tick after the chain's
start-up); the run goes on to T_STOP + T_AFTER (80 ns after the stop, past the 16 comparison
cycles, 73 ns, within which the loss must be flagged), at 50 time steps an input cycle
throughout (trap), with the closed loop's solver settings (loop.SOLVERS: KLU and rshunt, the
next tried only when no operating point is found).

Printed (`name = number`):
  tick_changes        ref_tick's level changes (vdd/2 crossings, either way) from 20 ns after
                      the stop to the end: the row
  tick_changes_0_20   the same from the stop to 20 ns after it
  tick_changes_before the same from 5 ns to the stop (the chain ran)
  ref_edges_after     ref's rising edges from 20 ns after the stop to the end
  div_swing_after_v   the divider's differential swing (peak to peak) over the last 10 ns
  gate_ns             from the stop to ref_det's ok falling (the counter's clock held)
A run in which the chain did not divide correctly before the stop (fewer than two level
changes of ref_tick, or ref periods that do not hold 32 input cycles), whose ref_det's ok did
not rise with the clock or fall after it stopped, or which ended short of its length, prints
no figure and exits non-zero.

Usage: python3 benches/ref_stop.py [--corner tt|slow|fast] [--stop 0|1|common|held] [--workdir DIR]
(signoff gives the corner, SIGNOFF_STOP and the folder).
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_IN = 7.0e9
VCM, AMP = 0.8, 0.25          # the incoming clock: common mode, V peak a side
T2080 = 25e-12                # 20-80 % edge
R_SRC = 50.0                  # source resistance a side
T_STOP = 45e-9                # s: the incoming clock stops here (end of its cycle)
T_AFTER = 80e-9               # s: the run goes on this long after the stop
T_JUDGE = 20e-9               # s: level changes of ref_tick count from this long after the stop
T_CHAIN = 10e-9               # s: ref's periods hold 32 input cycles from here (start-up before)
T_TICKS = 5e-9                # s: ref_tick's level changes before the stop count from here (the
                              # chain's first edges come 2.5 to 5.4 ns after time 0)
PPC = 50                      # time steps an input cycle
STOPS = ("common", "held")
N_DIV = 32                    # input cycles a ref period
SAVES = ["v(ref_p)", "v(ref_n)", "v(ref)", "v(ref_tick)", "v(xrchain.d_p)", "v(xrchain.d_n)",
         "v(xrchain.ok)"]


def stop_mode(text: str | None) -> str:
    """The way the clock stops: 'common' (or 0) or 'held' (or 1); anything else is an error."""
    mode = (text or "").strip().lower()
    try:
        number = float(mode)
    except ValueError:
        number = None
    if number is not None and number in (0.0, 1.0):
        return STOPS[int(number)]
    if mode not in STOPS:
        raise spice.SimulationError(f"the stop must be 0 (common) or 1 (held), not {text!r}")
    return mode


def clock_points(t_stop: float, mode: str, f: float = F_IN, vcm: float = VCM, amp: float = AMP,
                 t2080: float = T2080) -> tuple[list, list]:
    """PWL points (t, v) of the two sides: a trapezoid of 20-80 % edges t2080 from time 0, p
    starting low, for the whole cycles that end by t_stop; then, with mode 'common', both sides
    go to vcm within half an edge, and with 'held' both hold their last level (p low, n high)."""
    mode = stop_mode(mode)
    period = 1.0 / f
    tr = t2080 / 0.6                     # 0-100 % edge
    n = int(round(t_stop * f))
    if n < 1 or abs(n * period - t_stop) > 1e-3 * period:
        raise ValueError(f"the stop, {t_stop:.4g} s, is not the end of a whole input cycle")
    lo, hi = vcm - amp, vcm + amp
    p = [(0.0, lo)]
    for k in range(n):
        t0 = k * period
        p += [(t0 + tr, hi), (t0 + period / 2, hi), (t0 + period / 2 + tr, lo), (t0 + period, lo)]
    if mode == "common":
        p.append((n * period + tr / 2, vcm))
    return p, [(t, 2 * vcm - v) for t, v in p]


def pwl(points) -> str:
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def deck(header: Path, netlist: Path, vdd: float, mode: str, solver: str = loop.SOLVERS[0]) -> str:
    p, n = clock_points(T_STOP, mode)
    step = 1.0 / F_IN / PPC
    t_end = T_STOP + T_AFTER
    return "\n".join([
        "* reference chain with the incoming clock stopping (benches/ref_stop.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.STDCELL_SPICE}",
        f".include {spice.ROOT / 'analog' / 'ref_chain_top.spice'}",
        f".include {spice.ROOT / 'analog' / 'osc_ph_top.spice'}",
        f"vsup_a vdd 0 {vdd}",
        f"vsup_d vddd 0 {vdd}",
        f"vsrc_p src_p 0 pwl({pwl(p)})",
        f"vsrc_n src_n 0 pwl({pwl(n)})",
        f"rsrc_p src_p ref_p {R_SRC}",
        f"rsrc_n src_n ref_n {R_SRC}",
        "xbias vdd ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd 0 bias_cgm",
        "xrchain ref_p ref_n ref ref_tick rtm_p rtm_n rts_p rts_n ib_cml vddd 0 ref_chain",
        "* the chain's loads, as in iresclk_analog; the oscillator chain's nets on the rails",
        "xpfd ref 0 0 bb_early bb_late vddd 0 bbpfd",
        "xph ref 0 0 vddd 0 vddd 0 rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1 vddd 0 osc_ph",
        "xtick tick_b ref_tick vddd 0 sg13g2_inv_1",
        "",
        *spice.tran_control(step, t_end, SAVES, "stop.txt",
                            f"method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 {solver}"),
    ])


def level_changes(t, v, level: float, t_from: float, t_to: float) -> int:
    """Crossings of `level` by v, either way, between t_from and t_to (a level change each)."""
    if not t_to > t_from:
        raise measure.MeasureError(f"an empty window: {t_from:.4g} to {t_to:.4g} s")
    x = np.concatenate([measure.crossings(t, v, level, rising=True),
                        measure.crossings(t, v, level, rising=False)])
    return int(np.count_nonzero((x >= t_from) & (x < t_to)))


def analyse(w: dict, vdd: float, t_stop: float = T_STOP, t_after: float = T_AFTER) -> dict:
    """The figures of a run's waves (measure.read_wrdata of SAVES); MeasureError when the run
    ended short of its length or the chain did not divide correctly before the stop."""
    t = w["time"]
    t_end = t_stop + t_after
    if t[-1] < t_end * (1 - 1e-6):
        raise measure.MeasureError(f"the run ended at {t[-1]:.4g} s, short of {t_end:.4g} s")
    half = vdd / 2
    tick = w["v(ref_tick)"]
    before = level_changes(t, tick, half, T_TICKS, t_stop)
    if before < 2:
        raise measure.MeasureError(f"ref_tick changed level {before} times before the stop: "
                                   "the chain did not run")
    vin = w["v(ref_p)"] - w["v(ref_n)"]
    t_in = measure.crossings(t, vin, 0.0, rising=True)
    t_ref = measure.crossings(t, w["v(ref)"], half, rising=True)
    t_ref_run = t_ref[(t_ref >= T_CHAIN) & (t_ref <= t_stop)]
    if t_ref_run.size < 3:
        raise measure.MeasureError(f"{t_ref_run.size} rising edges of ref before the stop")
    counts = [int(np.count_nonzero((t_in >= a) & (t_in < b))) for a, b in zip(t_ref_run[:-1], t_ref_run[1:])]
    if any(c != N_DIV for c in counts):
        raise measure.MeasureError(f"ref periods before the stop hold {sorted(set(counts))} input "
                                   f"cycles, not {N_DIV}")
    ok_fall = measure.crossings(t, w["v(xrchain.ok)"], half, rising=False)
    ok_fall = ok_fall[ok_fall >= t_stop - 1e-12]
    if ok_fall.size == 0 or w["v(xrchain.ok)"][t < t_stop].max() < half:
        raise measure.MeasureError("ref_det's ok did not rise with the clock or fall after the stop")
    dd = w["v(xrchain.d_p)"] - w["v(xrchain.d_n)"]
    tail = t >= t_end - 10e-9
    return {
        "gate_ns": float(ok_fall[0] - t_stop) * 1e9,
        "tick_changes": level_changes(t, tick, half, t_stop + T_JUDGE, t_end + 1e-12),
        "tick_changes_0_20": level_changes(t, tick, half, t_stop, t_stop + T_JUDGE),
        "tick_changes_before": before,
        "ref_edges_after": int(np.count_nonzero(t_ref >= t_stop + T_JUDGE)),
        "div_swing_after_v": float(dd[tail].max() - dd[tail].min()),
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--stop", default=None)
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    if args.corner:
        os.environ["IRESCLK_CORNER"] = args.corner
    try:
        mode = stop_mode(args.stop if args.stop is not None else os.environ.get("SIGNOFF_STOP"))
        c = spice.corner()
        work = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or f"/tmp/work/ref_stop/{c['name']}_{mode}")
        work.mkdir(parents=True, exist_ok=True)
        header = spice.header_path(work)
        netlist = spice.netlist_path(work)
        print(f"# corner {c['name']}, stop {mode}, {spice.netlist_source(netlist)}")
        loop.run_deck(lambda solver: deck(header, netlist, c["vdd"], mode, solver), work, "stop")
        figs = analyse(measure.read_wrdata(work / "stop.txt", SAVES), c["vdd"])
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"refstop: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
