"""Bench `chains`: both divider chains as iresclk_analog wires them, on their own bias.

The row chains_divide of signoff/iresclk.toml: the periods of the chains' outputs that do not
hold their number of input cycles (at most 0), at each crossing of the supply and temperature
ranges with each corner's devices and passives (the row's `at`: vdd 1.14 and 1.26 V, temp -40
and 125 C). The closed loop can start only if both chains divide: clk_ctl, the oscillator
chain's last output, clocks the logic that runs the amplitude loop and band search.

The deck (analog/iresclk_top.spice for the wiring):
- bias_cgm on vdd, enabled (en on vdd), its ib_cml feeding both chains: the chains' tails are
  the bias's own output, so its current at the corner, supply and temperature is the chains'
  (a block bench's stand-in current does not move with them);
- osc_chain on vddd from a stand-in of the I tank: a 7.0 GHz sinusoid of 0.45 V peak a side
  (the amplitude loop's target, the least swing of a running tank in use) around vdd, through
  150 ohm a side (the tank's source impedance seen by its taps); the tank's own peak detector
  (peak_det on ib_pk) on the same nodes;
- ref_chain on vddd from the incoming clock of the specification: 7.0 GHz, 250 mV peak a side
  around 0.8 V, 25 ps 20-80 % edges, 50 ohm a side (benches/loop.py's incoming_clock);
- the chains' loads, as in iresclk_analog: the bang-bang detector (ref, fb, clk_ctl), the phase
  sampler (ref, fb, clk_ctl and both dividers' taps), the amplitude comparator clocked by
  clk_ctl (pk against vref_pk), the monitor's clock gate (its enable low: the monitor idle),
  a kit inverter on clk_ctl for the logic's clock input and one on ref_tick for its input;
- the package (benches/loop.py: a bond wire a supply pin, two on ground) and the on-die
  decoupling of vdd and vddd of iresclk_analog.
The run starts from the operating point with the supplies up, so the bias has settled before
the first step (the sequencer waits 1.17 us after bias_en; a ramp would spend the run on the
bias's own start-up, which bias_tb's part startup judges); the run prints v(ib_cml) at the
window's two ends and fails when it moved by more than IB_DRIFT_V.

Counted, over N_COUNT input cycles after N_START of start-up (PPC time steps an input cycle,
trap): for each output, its rising edges (vddd/2) in the window and each period between two,
in input periods, against its ratio (the first tspc_div2 4, fb and ref 32, clk_ctl 64); the
inputs' own cycles (their rising zero crossings) are counted to check the sources ran. A period longer or shorter than its ratio of input
periods by more than half an input period is wrong, and so is each period due in the window and
not there (the window's whole periods less those counted).

Printed (`name = number`):
  wrong_periods       the row: wrong and missing periods, both chains, every output above
  osc_t1_edges, osc_fb_edges, osc_clk_ctl_edges, ref_t1_edges, ref_ref_edges   and each one's
  *_due (the window's whole periods: a divider that divides right gives that many edges in
                      the window, or one more)
  ib_cml_v            bias_cgm's ib_cml at the window's start
  div_swing_osc_v, div_swing_ref_v   each cml_div2's differential output, peak to peak, over
                      the window
A run that ended short, whose bias moved, or whose input source gave no cycles prints no figure
and exits non-zero.

Usage: python3 benches/chains.py [--corner tt|slow|fast] [--vdd V] [--temp C] [--workdir DIR]
(signoff gives the corner, SIGNOFF_VDD, SIGNOFF_TEMP and the folder).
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
TANK_AMP = 0.45               # V peak a side: the amplitude loop's target
TANK_R = 150.0                # ohm a side: the tank stand-in's source impedance
PPC = 50                      # time steps an input cycle
N_START = 48                  # input cycles of start-up before the window
N_COUNT = 192                 # input cycles counted (three clk_ctl periods)
IB_DRIFT_V = 2e-3             # v(ib_cml) may move at most this much over the window
# (net, the chain's input nets, input cycles a period)
OUTPUTS = [("osc_t1", "xochain.t1", "osc", 4), ("osc_fb", "fb", "osc", 32),
           ("osc_clk_ctl", "clk_ctl", "osc", 64),
           ("ref_t1", "xrchain.t1", "ref", 4), ("ref_ref", "ref", "ref", 32)]
SAVES = (["v(i_p)", "v(i_n)", "v(ref_p)", "v(ref_n)", "v(ib_cml)", "v(vddd)",
          "v(xochain.d_p)", "v(xochain.d_n)", "v(xrchain.d_p)", "v(xrchain.d_n)"]
         + [f"v({net})" for _, net, _, _ in OUTPUTS])
# the on-die decoupling of vdd and vddd: these instances of analog/iresclk_top.spice, vss as 0
DECOUPLING_NAMES = ("xcda", "xcdb", "xrda", "xcdd", "xcde", "xrdd")


def decoupling_lines(text: str | None = None) -> list[str]:
    """The top level's decoupling instances of vdd and vddd, with its vss as the deck's ground.
    Raises SimulationError when one of them is missing."""
    if text is None:
        text = (spice.ROOT / "analog" / "iresclk_top.spice").read_text()
    found = {}
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() in DECOUPLING_NAMES:
            found[t[0].lower()] = " ".join("0" if x == "vss" else x for x in t)
    missing = [n for n in DECOUPLING_NAMES if n not in found]
    if missing:
        raise spice.SimulationError(f"analog/iresclk_top.spice has no decoupling instance {missing}")
    return [found[n] for n in DECOUPLING_NAMES]


def tank_lines(vdd: float, f: float = F_IN, amp: float = TANK_AMP, r: float = TANK_R) -> list[str]:
    """The I tank's stand-in: two sinusoids in antiphase around vdd behind r a side."""
    return [f"vtk_p tk_p 0 sin({vdd} {amp} {f:.6e} 0 0 0)",
            f"vtk_n tk_n 0 sin({vdd} {amp} {f:.6e} 0 0 180)",
            f"rtk_p tk_p i_p {r:g}",
            f"rtk_n tk_n i_n {r:g}"]


def deck(header: Path, netlist: Path, vdd: float, solver: str = loop.SOLVERS[0],
         bias: list[str] | None = None) -> str:
    """The chains' deck. bias: lines that make ib_cml in place of bias_cgm's (only for a
    scratch run that looks for a cause; the row's runs hold bias_cgm)."""
    step = 1.0 / F_IN / PPC
    t_end = (N_START + N_COUNT) / F_IN
    levels = [spice.ROOT / "analog" / lv for lv in
              ("osc_chain_top.spice", "ref_chain_top.spice", "osc_ph_top.spice", "qmon_gate_top.spice")]
    body = [
        "* both divider chains on bias_cgm (benches/chains.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {spice.STDCELL_SPICE}",
        *[f".include {lv}" for lv in levels],
        loop.supply_lines().replace("{vdd}", f"{vdd}"),
        *decoupling_lines(),
        *(bias if bias is not None else
          ["xbias vdd ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd 0 bias_cgm"]),
        *tank_lines(vdd),
        loop.incoming_clock(0.0),
        "xochain i_p i_n fb clk_ctl otm_p otm_n ots_p ots_n ib_cml vddd 0 osc_chain",
        "xrchain ref_p ref_n ref ref_tick rtm_p rtm_n rts_p rts_n ib_cml vddd 0 ref_chain",
        "* the chains' loads, as in iresclk_analog",
        "xpfd ref fb clk_ctl bb_early bb_late vddd 0 bbpfd",
        "xph ref fb clk_ctl otm_p otm_n ots_p ots_n rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1 vddd 0 osc_ph",
        "xpki i_p i_n pk ib_pk vdd 0 peak_det",
        "xpkc clk_ctl pk vref_pk pk_high pk_low vddd 0 sa_cmp",
        "xqen qmon_en vddd 0 sg13g2_tielo",
        "xqg clk_ctl qmon_en qmon_clk vddd 0 qmon_gate",
        "xclk clk_b clk_ctl vddd 0 sg13g2_inv_1",
        "xtick tick_b ref_tick vddd 0 sg13g2_inv_1",
        "",
        *spice.tran_control(step, t_end, SAVES, "chains.txt",
                            f"method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 {solver}"),
    ]
    return "\n".join(body)


def period_errors(edges, ratio: int, t0: float, t1: float, t_in_period: float) -> tuple[int, int]:
    """(wrong periods, edges due) of an output with rising edges `edges` in the window
    [t0, t1): each period between two edges whose length is not ratio input periods (within
    half an input period) is wrong, and so is each whole period due in the window and not
    there. A period is judged by its length and not by the input crossings it holds, which
    an edge that lands next to an input crossing would make one more or one less. Edges due:
    the window's whole periods (a divider that divides right gives that many edges in the
    window, or one more)."""
    e = np.asarray(edges, dtype=float)
    e = e[(e >= t0) & (e < t1)]
    whole = int(np.floor((t1 - t0) / (ratio * t_in_period) + 1e-9))
    if e.size < 2:
        return whole, whole
    periods = np.diff(e) / t_in_period
    wrong = int(np.count_nonzero(np.abs(periods - ratio) > 0.5))
    # periods the window holds at most, less those there: the missing ones
    missing = max(0, whole - 1 - periods.size)
    return wrong + missing, whole


def analyse(w: dict, vdd: float) -> dict:
    t = w["time"]
    t0 = N_START / F_IN
    t1 = (N_START + N_COUNT) / F_IN
    if t[-1] < t1 * (1 - 1e-6):
        raise measure.MeasureError(f"the run ended at {t[-1]:.4g} s, short of {t1:.4g} s")
    ib = w["v(ib_cml)"]
    ib0 = float(np.interp(t0, t, ib))
    ib1 = float(np.interp(t1, t, ib))
    if abs(ib1 - ib0) > IB_DRIFT_V:
        raise measure.MeasureError(f"v(ib_cml) moved from {ib0:.4f} to {ib1:.4f} V over the window: "
                                   "the bias had not settled")
    inputs = {"osc": measure.crossings(t, w["v(i_p)"] - w["v(i_n)"], 0.0, rising=True),
              "ref": measure.crossings(t, w["v(ref_p)"] - w["v(ref_n)"], 0.0, rising=True)}
    for name, x in inputs.items():
        n = int(np.count_nonzero((x >= t0) & (x < t1)))
        if abs(n - N_COUNT) > 1:
            raise measure.MeasureError(f"the {name} chain's input gave {n} cycles in the window, not {N_COUNT}")
    figs = {"wrong_periods": 0}
    half = vdd / 2
    for name, net, chain, ratio in OUTPUTS:
        edges = measure.crossings(t, w[f"v({net})"], half, rising=True)
        wrong, due = period_errors(edges, ratio, t0, t1, 1.0 / F_IN)
        figs["wrong_periods"] += wrong
        figs[f"{name}_edges"] = int(np.count_nonzero((edges >= t0) & (edges < t1)))
        figs[f"{name}_due"] = due
    win = (t >= t0) & (t < t1)
    for chain, pre in (("osc", "xochain"), ("ref", "xrchain")):
        dd = w[f"v({pre}.d_p)"][win] - w[f"v({pre}.d_n)"][win]
        figs[f"div_swing_{chain}_v"] = float(dd.max() - dd.min())
    figs["ib_cml_v"] = ib0
    return figs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--vdd", type=float, default=None, help="supply, V (default: the corner's)")
    ap.add_argument("--temp", type=float, default=None, help="temperature, C (default: the corner's)")
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    if args.corner:
        os.environ["IRESCLK_CORNER"] = args.corner
    if args.vdd is not None:
        os.environ["SIGNOFF_VDD"] = f"{args.vdd}"
    if args.temp is not None:
        os.environ["SIGNOFF_TEMP"] = f"{args.temp}"
    try:
        c = spice.corner()
        work = Path(args.workdir or os.environ.get("SIGNOFF_DIR")
                    or f"/tmp/work/chains/{c['name']}_{c['vdd']:g}_{c['temp']:g}")
        work.mkdir(parents=True, exist_ok=True)
        header = spice.header_path(work)
        netlist = spice.netlist_path(work)
        print(f"# corner {c['name']}, {c['vdd']:g} V, {c['temp']:g} C, {spice.netlist_source(netlist)}")
        loop.run_deck(lambda solver: deck(header, netlist, c["vdd"], solver), work, "chains")
        figs = analyse(measure.read_wrdata(work / "chains.txt", SAVES), c["vdd"])
    except (spice.SimulationError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"chains: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
