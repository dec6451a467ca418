"""Quadrature bench (signoff bench `quadrature`, rows quadrature_error and, with
SIGNOFF_QINJ = 1, quadrature_error_qinj): the locked oscillator's quadrature at a residual
detuning of half a bank step, one mismatch sample a run.

Modes (iresclk specification, section Modes): unset or SIGNOFF_QINJ = 0 runs the base mode
(the I pair's buffer on the incoming clock, the Q pair gated); SIGNOFF_QINJ = 1 the
quadrature-injection mode: the split ref_ppf, both buffers on its I and Q phases and both
injection pairs with their DACs at the same code, on transistors (qosc_tb.injection_lines, as
analog/iresclk_top.spice has them).  The same row definition, deck and figures in both.

The deck (benches/blocks/qosc_tb.py, oscillator_lines): both tanks with coils, banks and
wires, qosc, tail_dac at the amplitude code that the loop settles to at this corner
(qosc_tb.AMP_IN_USE), bias from bias_cgm, the injection path (ref_ppf, the two ppf_buf, the
injection pair on each tank with its inj_dac at the injection code in use, 32; the Q pair gated
in the base mode), the tanks' other loads (peak detectors, the chain's input buffer driving the
chain's cml_div2, its dummy on Q driving a cml_div2 of its own (Q_DUMMY_LOAD;
docs/failures/top-q-dummy-buffer-unloaded.md), the monitor's buffers), all on transistors from
$SIGNOFF_NETLIST at the corner of $SIGNOFF_HEADER
(which, in a sample of the row, carries the kit's mismatch sections and the sample's seed);
no trim.  What was tried to make the bench cheaper, and why none of it was kept:
docs/results/osc.md, section on the bench's cost.

One ngspice process runs three transients, so that the sample's mismatch holds for all three
(alterparam and reset keep it):
  A. free-running, injection gated and the incoming clock off (at its common mode): the
     oscillator starts from a 40 fC kick into the I tank at the bank code in use (CODE_IN_USE,
     the code nearest 7.0 GHz at this corner at the amplitude code in use: the bank bench's
     free-running runs with the drawn bank extracted and the coil re-centred for it,
     docs/results/bank.md); its frequency f_free is read over ten cycles from T_WIN_A; at
     T_SWITCH bit 0 of the bank code flips (the neighbouring code, which shares every other
     bit and so every other switch node's settled bias) and f_next is read from T_WIN_B.
     The bank step is |f_free - f_next|.  The peak detectors' hold nodes start at their
     settled level (PK0), so that their slow node does not pull the frequency in the windows.
  B. locked at f_free + step/2: injection enabled from time 0, the oscillator started by the
     same kick, and the incoming clock (differential, 250 mV peak each side about 0.8 V,
     50 ohm each side, 25 ps 20-80 % edges) started from its common mode at the time that
     puts the oscillator at its expected locked phase (PSI_LOCK; from A's first crossing
     after T_CLK), the hold nodes where A left them plus the rise the injection brings (DPK);
     T_LOCK long.
  C. the same at f_free - step/2.
Figures (benches/measure.py, neighbour_phase_errors): at the far lane taps of the four wires,
each single-ended phase about its own mean over whole cycles, the deviation from 90 degrees
of each neighbouring pair (I+ to Q+, Q+ to I-, I- to Q-, Q- to I+), in the last three windows
of WIN of B and of C, and its settled value (settled_value: the geometric tail of the three);
the largest magnitude over both signs and all four pairs is phase_error_deg.  A run counts as
locked and settled only when every pair's tail is flat or geometric with a correction of at
most 0.3 degree, and the I tank's phase against the clock is settled or moves by under 0.1
degree a window; a run that does not is printed as unsettled, with no phase_error_deg, and
the bench exits non-zero (the sample fails its row): no figure from an unsettled run.
Prints also f_free_ghz, f_next_ghz, step_mhz, lead_error_plus_deg and lead_error_minus_deg
(how far I leads Q beyond 90 degrees, the mean over the four pairs, at each sign), and the
lock phases and amplitudes as comments.
Exits non-zero when a simulation fails or a measurement cannot be made.

Usage outside signoff (design runs, no mismatch):
  python3 benches/quadrature.py [--corner tt] [--code N] [--amp N] [--t-lock 9.5e-9] [--free-only]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "blocks"))

import measure  # noqa: E402
import qosc_tb  # noqa: E402
import spice  # noqa: E402

CODE_IN_USE = {"tt": 13, "slow": 5, "fast": 23}
# The I tank's phase against the incoming clock once locked at +half and -half a step
# (degrees; nominal design runs of this bench, docs/results/osc.md): the locked runs start the
# clock at the time that puts the free-running oscillator at this phase, so that little is
# left to settle.  A stale value costs only settling time; the settle check still judges.
# The peak detectors' hold nodes start at their settled value (peak_det's figures at the
# target amplitude), so that their 2 pF settles within the runs; runs B and C start them
# where run A left them.
PK0 = {"tt": 0.882, "slow": 0.826, "fast": 0.952}
# ... and in the locked runs the I tank's amplitude rises by about a quarter (the injection)
# and the Q tank's by a few percent: their hold nodes start that much higher (peak_det's slope
# of 0.72 on the single-ended amplitude; a stale value costs only settling time)
DPK = {"tt": (0.08, 0.015), "slow": (0.08, 0.015), "fast": (0.08, 0.015)}
# With the I pair driven through its ppf_buf (analog/iresclk_top.spice) the locked phase moved
# by the buffer's delay, some 47 degrees: tt from a nominal design run of this bench (99.7 and
# 121.0 degrees, still moving by -0.7 a window), slow and fast shifted from their former
# values (147.3, 165.9 / 148.7, 173.4 / 147.6, 161.9) by as much.
PSI_LOCK = {"tt": (98.0, 119.0), "slow": (101.7, 128.4), "fast": (100.6, 116.9)}
# ... and in the quadrature-injection mode (SIGNOFF_QINJ = 1), where both pairs are driven from
# the split (its low-pass and the buffer's delay): from nominal runs of this bench (tt 51.3
# and 68.4 degrees, slow 41.7 and 67.6, fast 62.0 and 71.6, each settled)
PSI_LOCK_QINJ = {"tt": (50.5, 67.5), "slow": (41.0, 67.0), "fast": (61.5, 71.0)}
T_HALF_EDGE = 25e-12 / 0.6 / 2    # the clock's differential crossing after the start of an edge
AMP_IN_USE = qosc_tb.AMP_IN_USE
INJ_CODE = qosc_tb.RESET_INJ_CODE
T_WIN_A = 4.0e-9          # free-running frequency at the code in use: ten cycles from here
T_SWITCH = 5.5e-9         # bank bit 0 flips (50 ps edge through the code line's 1 kohm)
T_WIN_B = 6.9e-9          # ... at the neighbouring code: ten cycles from here
T_FREE = 8.7e-9
T_CLK = 0.4e-9            # locked runs: the clock starts within a period after this
T_LOCK = 9.5e-9           # each locked run
WIN = 1.0e-9              # measuring windows at the end of a locked run (three)
N_CYC = 10
KICK = "Ikick i_n i_p pulse(0 {kick*2m} 0 10p 10p 10p 1)"
# The Q tank's dummy chain buffer (Xqdum of qosc_tb's loads) drives a cml_div2 of its own,
# outputs open, as the chain's buffer on I drives the chain's divider and as the top level's
# xqdumd does: a buffer's input admittance depends on its load, and both tanks must see the same
Q_DUMMY_LOAD = ["* the Q dummy buffer's load: a cml_div2 as the chain's buffer on I drives, outputs and taps open",
                "Xqdd qd_p qd_n qdd_p qdd_n qdt_mp qdt_mn qdt_sp qdt_sn ib_cml vdd 0 cml_div2"]
SAVES = ["v(ip_l4)", "v(qp_l4)", "v(in_l4)", "v(qn_l4)", "v(ref_p)", "v(ref_n)", "v(i_p)",
         "v(i_n)", "v(q_p)", "v(q_n)", "v(pk)", "v(pkq)"]


def deck(c: dict, header: Path, netlist: Path, code: int, amp: int = 32,
         t_lock: float = T_LOCK, psi=(137.0, 168.0), free_only: bool = False,
         pk0: float = 0.88, dpk=(0.08, 0.015), qinj: bool = False) -> str:
    step = 1.0 / qosc_tb.F_NOM / qosc_tb.STEPS_PER_CYCLE
    b = qosc_tb.bits(code, 5)
    b0 = (f"PWL(0 {{b0a*vdd}} {T_SWITCH:.4e} {{b0a*vdd}} {T_SWITCH + 50e-12:.4e} {{b0b*vdd}})")
    bank = [b0] + b[1:]
    inj = dict(code=INJ_CODE, en="{inj_on*vdd}",
               clock=qosc_tb.clock_sources(per="{1/finj}", delay="{tdclk}", swing="{clk_on*0.25}"),
               qinj=qinj)
    lines = [f"* quadrature bench: corner {c['name']}, bank code {code} (bit 0 to {code ^ 1}), "
             f"amp code {amp}, inj code {INJ_CODE}, {'quadrature-injection' if qinj else 'base'} mode",
             f".include {header}", f".include {netlist}",
             f".param finj=7e9 tdclk=1e-6 clk_on=0 inj_on=0 kick=1 b0a={b[0]} b0b={1 - b[0]}",
             f".param pk_i0={pk0:.4f} pk_q0={pk0:.4f}"]
    lines += qosc_tb.oscillator_lines(Path(netlist).read_text(), amp_code=amp, bank_bits=bank,
                                      loads=True, injection=inj)
    lines += Q_DUMMY_LOAD
    lines += [KICK, ".ic v(pk)={pk_i0} v(pkq)={pk_q0}", ".options method=trap"]
    tr = lambda t: f"tran {step:.6e} {t:.6e} 0 {step:.6e}"  # noqa: E731
    ctl = [".control", "save " + " ".join(SAVES), tr(T_FREE),
           "let vi = v(i_p) - v(i_n)",
           f"meas tran qc_t0 when vi=0 rise=1 td={T_CLK:.4e}",
           f"meas tran qa_t0 when vi=0 rise=1 td={T_WIN_A:.4e}",
           f"meas tran qa_t1 when vi=0 rise={N_CYC + 1} td={T_WIN_A:.4e}",
           f"meas tran qb_t0 when vi=0 rise=1 td={T_WIN_B:.4e}",
           f"meas tran qb_t1 when vi=0 rise={N_CYC + 1} td={T_WIN_B:.4e}",
           f"let f_a = {N_CYC}/(qa_t1 - qa_t0)",
           f"let f_b = {N_CYC}/(qb_t1 - qb_t0)",
           "let f_step = abs(f_a - f_b)",
           "let f_plus = f_a + f_step/2",
           "let f_minus = f_a - f_step/2",
           "echo qfree_hz = $&f_a",
           "let pk_i_end = v(pk)[length(v(pk))-1]",
           "let pk_q_end = v(pkq)[length(v(pkq))-1]",
           "echo qpk_i = $&pk_i_end",
           "echo qpk_q = $&pk_q_end",
           f"let pk_i_lock = pk_i_end + {dpk[0]:.4f}",
           f"let pk_q_lock = pk_q_end + {dpk[1]:.4f}",
           "set q_pk_i = $&pk_i_lock",
           "set q_pk_q = $&pk_q_lock",
           "echo qnext_hz = $&f_b",
           "echo qplus_hz = $&f_plus",
           "echo qminus_hz = $&f_minus",
           "set q_f_plus = $&f_plus",
           "set q_f_minus = $&f_minus",
           # the clock's start: the first rising crossing of I in run A after T_CLK plus the
           # locked phase's share of a period (runs B and C start from the same kick, so their
           # oscillator has that crossing too, within a degree or two)
           "let t_i = qc_t0",
           f"let td_plus = t_i + {psi[0] / 360:.6f}/f_plus - {T_HALF_EDGE:.4e}",
           f"let td_minus = t_i + {psi[1] / 360:.6f}/f_minus - {T_HALF_EDGE:.4e}",
           "set q_td_plus = $&td_plus",
           "set q_td_minus = $&td_minus",
           "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
           "wrdata free.txt " + " ".join(SAVES)]
    for tag in (() if free_only else ("plus", "minus")):
        ctl += [f"alterparam finj = $q_f_{tag}", f"alterparam tdclk = $q_td_{tag}",
                "alterparam clk_on = 1", "alterparam inj_on = 1",
                "alterparam pk_i0 = $q_pk_i", "alterparam pk_q0 = $q_pk_q",
                f"alterparam b0b = {b[0]}", "reset", tr(t_lock),
                f"wrdata lock_{tag}.txt " + " ".join(SAVES)]
    ctl += [".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def echoed(out: str, name: str) -> float:
    m = re.findall(rf"^\s*{name}\s*=\s*(\S+)", out, re.M)
    if not m:
        raise measure.MeasureError(f"ngspice printed no {name}")
    try:
        v = float(m[-1])
    except ValueError as exc:
        raise measure.MeasureError(f"{name} = {m[-1]!r} is not a number") from exc
    if not np.isfinite(v) or v <= 0:
        raise measure.MeasureError(f"{name} = {v} is not a positive frequency")
    return v


def settled_value(x0: float, x1: float, x2: float, max_ratio: float = 0.85,
                  max_correction: float = 0.3, flat: float = 0.02) -> tuple[float, bool]:
    """The settled value of a quantity that decays geometrically to it, from its values in
    three consecutive equal windows (x2 the last): x2 + (x2 - x1) r / (1 - r) with
    r = (x2 - x1) / (x1 - x0).  Returns (value, settled): settled when the last change is
    below `flat`, or when the tail is geometric (0 <= r <= max_ratio) and the correction is
    at most max_correction.  An unsettled run returns its last value and False."""
    d1, d2 = x1 - x0, x2 - x1
    if abs(d2) < flat:
        return x2, True
    if d1 == 0:
        return x2, False
    r = d2 / d1
    if not (0 <= r <= max_ratio):
        return x2, False
    corr = d2 * r / (1 - r)
    if abs(corr) > max_correction:
        return x2, False
    return x2 + corr, True


def judge_lock(w: dict, t_end: float, win: float = WIN) -> dict:
    """Quadrature deviations at the end of a locked run, settled: each pair's deviation in
    the three last windows of `win`, extrapolated by settled_value; the I tank's phase
    against the incoming clock likewise (it must settle too: the run is locked)."""
    t = w["time"]
    waves = {"i_p": w["v(ip_l4)"], "q_p": w["v(qp_l4)"], "i_n": w["v(in_l4)"], "q_n": w["v(qn_l4)"]}
    devs = [measure.neighbour_phase_errors(t, waves, t_end - k * win, t_end - (k - 1) * win)
            for k in (3, 2, 1)]
    vi = w["v(i_p)"] - w["v(i_n)"]
    vr = w["v(ref_p)"] - w["v(ref_n)"]
    phs = [measure.phase_lead_deg(t, vi, vr, t_from=t_end - k * win, t_to=t_end - (k - 1) * win)
           for k in (3, 2, 1)]
    phs = list(np.degrees(np.unwrap(np.radians(phs))))
    # the lock itself: the phase against the clock settled, or moving by under 0.1 degree a
    # window (a frequency error under 0.3 MHz, which moves the quadrature by under 0.1 degree)
    ph, ph_ok = settled_value(*phs, max_correction=2.0, flat=0.1)
    dev, oks = [], []
    for j in range(4):
        v, ok = settled_value(devs[0][j], devs[1][j], devs[2][j])
        dev.append(v)
        oks.append(ok)
    sel = t >= t_end - win
    amp_i = 0.5 * (vi[sel].max() - vi[sel].min())
    vq = w["v(q_p)"] - w["v(q_n)"]
    amp_q = 0.5 * (vq[sel].max() - vq[sel].min())
    return {"dev": np.array(dev), "dev_last": devs[2], "dev_prev": devs[1],
            "phase_vs_ref": ph, "drift": phs[2] - phs[1], "settled": bool(ph_ok and all(oks)),
            "amp_i": amp_i, "amp_q": amp_q}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, choices=sorted(spice.CORNERS))
    ap.add_argument("--code", type=int, default=None)
    ap.add_argument("--amp", type=int, default=None)
    ap.add_argument("--t-lock", type=float, default=T_LOCK)
    ap.add_argument("--free-only", action="store_true",
                    help="design runs: only the free-running run A (frequency at the code and its neighbour)")
    args = ap.parse_args(argv)
    qinj = spice.qinj()
    if args.corner:
        os.environ.setdefault("IRESCLK_CORNER", args.corner)
    c = spice.corner()
    if args.corner and c["name"] != args.corner:
        raise SystemExit(f"corner {args.corner} asked, {c['name']} set by the environment")
    code = CODE_IN_USE[c["name"]] if args.code is None else args.code
    if args.amp is None:
        args.amp = AMP_IN_USE[c["name"]]
    workdir = Path(os.environ.get("SIGNOFF_DIR") or
                   f"/tmp/work/quadrature/{c['name']}_b{code}_a{args.amp}{'_free' if args.free_only else ''}")
    workdir.mkdir(parents=True, exist_ok=True)
    header = spice.header_path(workdir) if os.environ.get("SIGNOFF_HEADER") else qosc_tb._header(c, workdir)
    netlist = spice.netlist_path(workdir)
    for f in ("lock_plus.txt", "lock_minus.txt"):
        (workdir / f).unlink(missing_ok=True)
    out = spice.run(deck(c, header, netlist, code, amp=args.amp, t_lock=args.t_lock,
                         psi=(PSI_LOCK_QINJ if qinj else PSI_LOCK)[c["name"]],
                         free_only=args.free_only, pk0=PK0[c["name"]], dpk=DPK[c["name"]],
                         qinj=qinj), workdir,
                    name="quadrature")
    f_free, f_next = echoed(out, "qfree_hz"), echoed(out, "qnext_hz")
    f_plus, f_minus = echoed(out, "qplus_hz"), echoed(out, "qminus_hz")
    step = abs(f_free - f_next)
    print(f"# corner {c['name']}, bank code {code}, neighbour {code ^ 1}, amp code {args.amp}, "
          f"inj code {INJ_CODE}; {'quadrature-injection mode (qinj = 1)' if qinj else 'base mode'}; schematic")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print(f"f_next_ghz = {f_next / 1e9:.5f}")
    print(f"step_mhz = {step / 1e6:.3f}")
    if args.free_only:
        return 0
    worst = 0.0
    ok = True
    signed = {}
    for tag, f in (("plus", f_plus), ("minus", f_minus)):
        w = measure.read_wrdata(workdir / f"lock_{tag}.txt", SAVES)
        r = judge_lock(w, args.t_lock)
        # the I-to-Q lead's error (positive: I leads Q by more than 90), from the four pairs
        signed[tag] = float(np.mean(r["dev"] * np.array([1, -1, 1, -1])))
        print(f"# {tag}: incoming {f / 1e9:.5f} GHz, deviations I+Q+ Q+I- I-Q- Q-I+ "
              + " ".join(f"{x:+.3f}" for x in r["dev"]) + " deg settled (last windows "
              + " ".join(f"{x:+.3f}" for x in r["dev_last"]) + " / "
              + " ".join(f"{x:+.3f}" for x in r["dev_prev"]) + f"), I against the clock "
              f"{r['phase_vs_ref']:+.2f} deg (drift {r['drift']:+.3f}), amplitude I {r['amp_i']:.3f} "
              f"Q {r['amp_q']:.3f} V peak differential, {'settled' if r['settled'] else 'NOT settled'}")
        print(f"lead_error_{tag}_deg = {signed[tag]:.4f}")
        ok &= r["settled"]
        worst = max(worst, measure.worst_abs(r["dev"]))
    if not ok:
        print("# a locked run did not lock or settle: no figure, the sample fails its row")
        return 1
    print(f"phase_error_deg = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, qosc_tb.DeckError) as exc:
        print(f"quadrature: {exc}", file=sys.stderr)
        sys.exit(1)
