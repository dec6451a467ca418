"""The input delays of flow/iresclk_ctrl.sdc, from the blocks that drive the logic's inputs.

Each synchronous input of iresclk_ctrl leaves a block of the analog side clocked by clk_ctl
(the same net as the logic's clock pin, so its edge is the SDC's reference):
  bb_early, bb_late  analog/bbpfd.spice's retiming flop (TSPC, clocked by clk_rt = clk_ctl
                     through two kit RC stages) and its output inverters: clk_rt's rising
                     edge to early/late, measured in benches/blocks/pfd_tb.py's pfd deck
                     (ref and fb from kit inverters, clk_rt from a kit flop, early/late loaded
                     with a kit inverter) with WIRE_PF more on each output for its wire to the
                     logic; fb leads and lags ref by 100 ps in turn, two comparisons each, so
                     that every retiming edge changes both outputs. Every change is timed;
                     the figures are the latest and the earliest.
  pk_high            analog/sa_cmp.spice clocked by clk_ctl's rising edge (the amplitude
                     loop's comparator, inputs 0.5 to 0.8 V): clock to the rising output at
                     the slow corner with 0.25 mV of overdrive at 0.45 V common mode (the
                     latest of the range; benches/blocks/pfd_tb.py's resolution deck, WIRE_PF
                     more on each output), and at the fast corner with 100 mV at 0.8 V.
  qmon_high          the same comparator clocked by qmon_clk = NOT clk_ctl while qmon_en (the
                     IP's gate qmon_gate, analog/qmon_gate_top.spice: a kit nor2b, A = clk_ctl,
                     B_N = qmon_en): clk_ctl's FALLING edge; the nor2b's delay from the kit's
                     Liberty (A falling to Y rising into QMON_CLK_PF, the comparator's clock
                     and its wire) plus the comparator's resolution over the monitor's range
                     0.6 to 1.0 V (slow at 0.6 V and 0.25 mV, fast at 1.0 V and 100 mV).
  osc_ph[1:0]        the phase sampler's Gray code retimed by one kit flop a bit
                     (sg13g2_dfrbpq_1) clocked by clk_ctl's rising edge: its clock-to-output
                     from the kit's Liberty at SLEW_NS of clock transition (the SDC's) and a
                     load of WIRE_PF (its wire and the logic's input cell).
Each pin's transition (20 to 80 %, the kit Liberty's measure) comes from the same runs (the
flop's from its Liberty), for the SDC's set_input_transition.
One output as well (qmon_gate_figures, the kit's Liberty alone):
  qmon_en            the logic's output into the same gate's B_N, which it must reach before
                     clk_ctl's FALLING edge: while clk_ctl is high, A holds Y low whatever B_N
                     does, and Y can move only when A falls, so B_N's change must have passed
                     the cell's inner inverter (B_N to B) by then, or the comparator's clock
                     edge comes late or as a runt. The kit's Liberty has no such check for a
                     combinational cell; the whole B_N to Y delay (the inner inverter and the
                     NOR stage, the larger of rising and falling, slow Liberty, SLEW_NS in and
                     QMON_CLK_PF out) bounds the inverter's share from above, and the wire's
                     Elmore delay is added (its length is what WIRE_PF holds less the pin, at
                     the kit platform's Metal2 RC of the flow). The SDC sets their sum, rounded
                     up, as qmon_en's -max output delay against clk_ctl's falling edge.
The -max figures are the slow corner's (the transistor corner ss 1.14 V 125 C for the
blocks, the kit's slow Liberty 1.08 V 125 C for the kit cells), the -min figures the fast
corner's (ff 1.26 V -40 C; fast Liberty 1.32 V -40 C); each figure is rounded outwards to 10 ps.
The comparators' -min is the 100 mV figure less tau*ln(1.2 V / 100 mV) (tau its regeneration
constant from the same run): a lower bound for any overdrive up to the supply.

Prints `name = number` lines (ns) and the SDC lines they make. Transistor-level runs of the
schematics (nominal devices) in ngspice, one at a time; about 3 core-minutes in all.

Run: python3 flow/input_delays.py [--workdir DIR]   (default build/input_delays)
     python3 flow/input_delays.py --liberty-only     (the kit-cell figures alone, no run)
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(HERE))
import liberty  # noqa: E402

WIRE_PF = 0.010            # each output's wire to the logic with the logic's input cell
SLEW_NS = 0.15             # clk_ctl's transition (the SDC's set_clock_transition)
ROUND_NS = 0.01
SAMPLER_FLOP = "sg13g2_dfrbpq_1"
QMON_GATE = "sg13g2_nor2b_1"   # analog/qmon_gate_top.spice
QMON_CLK_PF = 0.015        # the gate's load: the comparator's clock (13.4 fF at tt, the charge of
                           # a clock edge of analog/sa_cmp.spice alone) and its short wire
M2_OHM_PER_UM = 2.53519    # the kit platform's Metal2 in OpenROAD-flow-scripts
M2_PF_PER_UM = 1.69121e-4  # (platforms/ihp-sg13g2/setRC.tcl: kohm and pF a micrometre)


def transitions(t, out, vdd: float, direction: str, near) -> list[float]:
    """The 20 to 80 % transition time (ns, the Liberty's measure) of each edge of out that
    crosses vdd/2 at a time in near, going the given way."""
    import pfd_tb
    lo = pfd_tb.crossings(t, out, 0.2 * vdd, direction)
    hi = pfd_tb.crossings(t, out, 0.8 * vdd, direction)
    first, last = (lo, hi) if direction == "rise" else (hi, lo)
    res = []
    for x in np.atleast_1d(near):
        a, b = first[first <= x], last[last >= x]
        if not a.size or not b.size:
            raise RuntimeError(f"an edge at {x:g} s has no 20 or 80 % crossing")
        res.append((b[0] - a[-1]) * 1e9)
    return res


def edge_delays(t, clock, out, vdd: float, t_from: float) -> dict:
    """For each rising edge of clock after t_from, the delay to out's next crossing of vdd/2
    (either way) before the clock's next rising edge: {'rise': [...], 'fall': [...]} (ns),
    keyed by the direction out took, and the transitions of those edges ('rise_tr',
    'fall_tr', ns)."""
    import pfd_tb
    ck = pfd_tb.crossings(t, clock, vdd / 2, "rise")
    ck = ck[ck > t_from]
    res = {"rise": [], "fall": [], "rise_tr": [], "fall_tr": []}
    for key in ("rise", "fall"):
        edges = pfd_tb.crossings(t, out, vdd / 2, key)
        at = []
        for a, b in zip(ck[:-1], ck[1:]):
            later = edges[(edges > a) & (edges < b)]
            if later.size:
                res[key].append((later[0] - a) * 1e9)
                at.append(later[0])
        res[key + "_tr"] = transitions(t, out, vdd, key, at)
    return res


def bbpfd_delays(corner: str) -> dict:
    """clk_rt's rising edge to early and late (ns, every change) at one corner."""
    import pfd_tb
    c = pfd_tb.corner_dict(corner)
    T = 1.0 / pfd_tb.F_REF
    t0 = 3e-9
    pattern = [100e-12, 100e-12, -100e-12, -100e-12] * 5
    n = len(pattern)
    ref_r = [t0 + k * T for k in range(n + 3)]
    fb_r = [ref_r[k] + (pattern[k - 2] if 2 <= k < n + 2 else 0.0) for k in range(n + 3)]
    tag = f"sdc_pfd_{corner}"
    deck = pfd_tb.pfd_deck(c, ref_r, fb_r, t0 + (n + 3) * T, tag)
    load = "XLe el early vdd 0 sg13g2_inv_1"
    if load not in deck:
        raise RuntimeError("the pfd deck no longer loads early with a kit inverter")
    deck = deck.replace(load, f"Cwire_e early 0 {WIRE_PF * 1e-12:.4g}\n"
                              f"Cwire_l late 0 {WIRE_PF * 1e-12:.4g}\n{load}")
    w, _ = pfd_tb.run_deck(deck, tag, pfd_tb.PFD_NAMES)
    out = {}
    for pin in ("early", "late"):
        d = edge_delays(w["time"], w["clk_rt"], w[pin], c["vdd"], ref_r[3])
        if len(d["rise"]) < 4 or len(d["fall"]) < 4:
            raise RuntimeError(f"{tag}: {pin} changed {len(d['rise'])} + {len(d['fall'])} "
                               "times after a retiming edge, 4 + 4 or more expected")
        out[pin] = d
    return out


def comparator(corner: str, cm: float) -> dict:
    """sa_cmp's resolution (ns) at 100 mV and 0.25 mV, its tau, and the 20 to 80 %
    transitions of its rising outputs (ns), at a common mode."""
    import pfd_tb
    c = pfd_tb.corner_dict(corner)
    make = pfd_tb.cmp_deck
    decide = pfd_tb.cmp_decisions
    runs = []

    def keep(*a, **k):
        got = decide(*a, **k)
        runs.append(got[2])
        return got

    def with_wire(*a, **k):
        deck, names, t0, T = make(*a, **k)
        load = "XLp lp out_p vdd 0 sg13g2_inv_1"
        if load not in deck:
            raise RuntimeError("the comparator deck no longer loads out_p with a kit inverter")
        return (deck.replace(load, f"Cwire_p out_p 0 {WIRE_PF * 1e-12:.4g}\n"
                                   f"Cwire_n out_n 0 {WIRE_PF * 1e-12:.4g}\n{load}"),
                names, t0, T)

    pfd_tb.cmp_deck, pfd_tb.cmp_decisions = with_wire, keep
    try:
        r = pfd_tb.cmp_resolution(c, cm, f"sdc_cmp_{corner}_{int(round(cm * 100)):03d}")
    finally:
        pfd_tb.cmp_deck, pfd_tb.cmp_decisions = make, decide
    if len(runs) != 1:
        raise RuntimeError(f"the comparator's resolution ran {len(runs)} decks, not one")
    w = runs[0]
    tr = []
    # the decisions' edges, after the first clock edge (the latch starts in no set state)
    ck = pfd_tb.crossings(w["time"], w["clk"], c["vdd"] / 2, "rise")
    for pin in ("out_p", "out_n"):
        at = pfd_tb.crossings(w["time"], w[pin], c["vdd"] / 2, "rise")
        tr += transitions(w["time"], w[pin], c["vdd"], "rise", at[at > ck[1]])
    if len(tr) < 4:
        raise RuntimeError(f"the comparator's outputs rose {len(tr)} times")
    return dict(t100=r["tres"][100e-3] * 1e9, t025=r["tres"][0.25e-3] * 1e9, tau=r["tau"] * 1e9,
                tr_max=max(tr), tr_min=min(tr))


def up(x: float) -> float:
    return math.ceil(x / ROUND_NS - 1e-9) * ROUND_NS


def down(x: float) -> float:
    return max(0.0, math.floor(x / ROUND_NS + 1e-9) * ROUND_NS)


def kit_libs() -> dict:
    """The kit's slow and fast Liberty files (the corners of the SDC's -max and -min)."""
    import spice
    lib = Path(spice.PDK_ROOT) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    return {"slow": lib / "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def qmon_gate_figures(libs: dict) -> dict:
    """The monitor comparator's clock gate from the kit's Liberty (ns): A falling to Y rising
    at slow and fast (qmon_high's part), and qmon_en's output delay against clk_ctl's falling
    edge: the whole B_N to Y delay at slow (the larger of rise and fall) and the wire's Elmore
    delay (module text)."""
    a_s = liberty.delay(libs["slow"], QMON_GATE, "Y", "A", SLEW_NS, QMON_CLK_PF)
    a_f = liberty.delay(libs["fast"], QMON_GATE, "Y", "A", SLEW_NS, QMON_CLK_PF)
    b_s = liberty.delay(libs["slow"], QMON_GATE, "Y", "B_N", SLEW_NS, QMON_CLK_PF)
    pin = float(liberty._attr(liberty.pins(libs["slow"], QMON_GATE)["B_N"], "capacitance"))
    length = max(0.0, (WIRE_PF - pin) / M2_PF_PER_UM)
    r_ohm = M2_OHM_PER_UM * length
    wire = r_ohm * (M2_PF_PER_UM * length / 2 + pin) * 1e-12 * 1e9
    setup = max(b_s["rise"], b_s["fall"])
    return dict(qmon_gate_max_ns=a_s["rise"], qmon_gate_min_ns=a_f["rise"],
                qmon_en_setup_ns=setup, qmon_en_wire_um=length, qmon_en_wire_ns=wire,
                qmon_en_out_max_ns=setup + wire)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=str(ROOT / "build" / "input_delays"))
    ap.add_argument("--liberty-only", action="store_true",
                    help="print the kit-cell figures of the monitor's gate alone (no simulation)")
    args = ap.parse_args(argv)
    libs = kit_libs()
    gate = qmon_gate_figures(libs)
    if args.liberty_only:
        for k, v in gate.items():
            print(f"{k} = {v:.4f}")
        print(f"#   qmon_en -clock_fall -max: {up(gate['qmon_en_out_max_ns']):.2f}")
        return 0
    import pfd_tb
    import spice
    pfd_tb.WORK = Path(args.workdir).resolve()
    pfd_tb.WORK.mkdir(parents=True, exist_ok=True)
    figs = {}
    try:
        for corner in ("slow", "fast", "tt"):
            d = bbpfd_delays(corner)
            allv = [x for v in d.values() for k in ("rise", "fall") for x in v[k]]
            trs = [x for v in d.values() for k in ("rise_tr", "fall_tr") for x in v[k]]
            figs[f"bbpfd_max_ns_{corner}"] = max(allv)
            figs[f"bbpfd_min_ns_{corner}"] = min(allv)
            figs[f"bbpfd_tr_max_ns_{corner}"] = max(trs)
            figs[f"bbpfd_tr_min_ns_{corner}"] = min(trs)
            print(f"# bbpfd at {corner}: " + ", ".join(
                f"{pin} {k} {min(x):.3f} to {max(x):.3f} ns ({len(x)})"
                for pin, v in d.items() for k, x in v.items()), flush=True)
        cmp = {("slow", 0.45): None, ("slow", 0.6): None, ("fast", 0.8): None, ("fast", 1.0): None}
        for corner, cm in cmp:
            cmp[(corner, cm)] = r = comparator(corner, cm)
            print(f"# sa_cmp at {corner}, {cm} V: 100 mV {r['t100']:.3f} ns, 0.25 mV "
                  f"{r['t025']:.3f} ns, tau {r['tau'] * 1e3:.1f} ps, transitions "
                  f"{r['tr_min']:.3f} to {r['tr_max']:.3f} ns", flush=True)
    except (RuntimeError, ValueError, OSError, spice.SimulationError) as exc:
        print(f"input_delays: {exc}", file=sys.stderr)
        return 1

    def fastest(r):
        return r["t100"] - r["tau"] * math.log(1.2 / 0.1)

    figs["pk_max_ns"] = cmp[("slow", 0.45)]["t025"]
    figs["pk_min_ns"] = fastest(cmp[("fast", 0.8)])
    figs["cmp_tr_max_ns"] = max(r["tr_max"] for (cn, _), r in cmp.items() if cn == "slow")
    figs["cmp_tr_min_ns"] = min(r["tr_min"] for (cn, _), r in cmp.items() if cn == "fast")
    flop_s = liberty.delay(libs["slow"], SAMPLER_FLOP, "Q", "CLK", SLEW_NS, WIRE_PF)
    flop_f = liberty.delay(libs["fast"], SAMPLER_FLOP, "Q", "CLK", SLEW_NS, WIRE_PF)
    figs["osc_ph_max_ns"] = max(flop_s["rise"], flop_s["fall"])
    figs["osc_ph_min_ns"] = min(flop_f["rise"], flop_f["fall"])
    figs["osc_ph_tr_max_ns"] = max(flop_s["rise_transition"], flop_s["fall_transition"])
    figs["osc_ph_tr_min_ns"] = min(flop_f["rise_transition"], flop_f["fall_transition"])
    figs.update(gate)
    figs["qmon_max_ns"] = gate["qmon_gate_max_ns"] + cmp[("slow", 0.6)]["t025"]
    figs["qmon_min_ns"] = gate["qmon_gate_min_ns"] + fastest(cmp[("fast", 1.0)])
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    print("# SDC (input delay -max -min, input transition -max -min):")
    for port, key, tr in (("bb_early bb_late", "bbpfd", "bbpfd_tr"), ("pk_high", "pk", "cmp_tr"),
                          ("qmon_high -clock_fall", "qmon", "cmp_tr"),
                          ("osc_ph", "osc_ph", "osc_ph_tr")):
        hi = figs.get(f"{key}_max_ns", figs.get(f"{key}_max_ns_slow"))
        lo = figs.get(f"{key}_min_ns", figs.get(f"{key}_min_ns_fast"))
        thi = figs.get(f"{tr}_max_ns", figs.get(f"{tr}_max_ns_slow"))
        tlo = figs.get(f"{tr}_min_ns", figs.get(f"{tr}_min_ns_fast"))
        print(f"#   {port}: {up(hi):.2f} {down(lo):.2f}, {up(thi):.2f} {down(tlo):.2f}")
    print("# SDC (output delay -max against clk_ctl's falling edge):")
    print(f"#   qmon_en -clock_fall: {up(figs['qmon_en_out_max_ns']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
