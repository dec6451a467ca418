"""The divider chains' frequency margin: the input frequency at which each chain fails, by
bisection, at each corner (a longer sweep than a CI bench: `make div-margin`).

A chain fails at f when any of its ratios is wrong, counted as benches/blocks/div_tb.py counts
them (bench_chain: 120 input cycles of start-up, then 640 counted; every whole output period
must hold 32 input cycles at fb / ref, 64 at clk_ctl, 256 at ref_tick).  The chains run alone,
each in its own deck, on div_tb's decks and sources:
  osc   the oscillator chain from the tank stand-in (a sinusoid at the vdd common mode behind
        25 ohm a side) at the corner's tank swing: the I tank's swing at the highest code
        (code 0, the highest free-running frequency) at the amplitude code in use;
  osc_low  the same chain at the lowest tank swing in use (the smallest over the 32 codes,
        code 31 at every corner);
  ref   the reference chain from the incoming clock's source (trapezoid around 0.8 V, 250 mV
        peak a side, 25 ps 20-80 % edges, 50 ohm a side), as the iresclk specification gives
        it (section Checks, the incoming clock); its swing does not move with the corner.
The swings are those of the bank bench in the CI run of commit 460a20c (schematic, cap_bank
extracted): TANK_SWING, in V peak differential; the stand-in takes half of it a side.

The search, for each chain and corner, on a grid of RES (50 MHz), bounded by a count of steps:
 1. The front end screens: div_tb.front_end (cml_buf, cml_div2, cml2cmos and two tspc_div2,
    FE_CYCLES (300) input cycles, checked after the chain count's 120 of start-up: ratio 2 at
    the divider and at both TSPC cells, div_tb.front_end_divides, as div_tb's range part
    checks it), a bisection between F_LO_PASS (7.0 GHz) and F_TOP, the
    top of the range swept (F_TOP, F_TOP_REF for the reference
    chain's trapezoid).  A front end that still divides at F_TOP ends the screen there.
 2. The whole chain, counted as div_tb counts it, at both ends of the screen's last bracket.
    A pass below and a fail above ends the search: the chain fails at the upper end, to RES.
    Else the bisection goes on on the whole chain (a fail at the lower end: down toward
    F_LO_PASS; a pass at the upper end: up toward F_TOP), each step a whole-chain run.
 3. The low end: the whole chain at F_BOTTOM, the bottom of the range swept.  A failure there
    is bisected on the whole chain up to F_LO_PASS.
The edge reported (fail_ghz) is the lowest failing frequency found above the passing one
(pass_ghz = fail_ghz - RES); a chain that divides at F_TOP reports fail_ghz 0 and pass_ghz
F_TOP ('no failure within the range').  margin_pct compares pass_ghz with div_tb's
margin_target_ghz (MARGIN_FACTOR times the highest code's free-running frequency, F_FREE_MAX).
Bisection assumes one edge in the bracket: every run is recorded, and a run that contradicts
the edge found (a fail below it or a pass above it) is printed as `*_contradictions`.

Prints `CORNER_CHAIN_NAME = number` figures, and writes every run to DIR/margin.json as it
ends; a run already recorded there (the same corner, chain, kind and frequency: the same deck)
is taken from the record, not simulated again, so that a search may go on where one stopped.
A failed or short simulation stops the bench (exit non-zero) and prints no edge for that chain.

Usage: python3 benches/blocks/div_margin.py [--corners slow,tt,fast] [--chains osc,osc_low,ref]
       [--only high,low] [--workdir DIR] [--res-mhz 50]
(earlier runs in DIR/margin.json are kept and their figures updated)
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import div_tb as tb  # noqa: E402
import spice  # noqa: E402

RUN = Path("/tmp/work/div_margin")
RES = 50e6                 # Hz: the search's resolution (grid step)
F_LO_PASS = 7.0e9          # the chains' working frequency: the search's lower bracket
F_TOP = 13.4e9             # the top of the range swept (7.0 + 128 x 0.05 GHz), tank stand-in
F_TOP_REF = 11.8e9         # ... for the reference chain: the incoming clock's trapezoid keeps a
                           # flat top with 25 ps 20-80 % edges below 12.0 GHz
F_BOTTOM = 5.0e9           # the bottom of the range swept (below the lowest code, 6.28 GHz at slow)
MAX_STEPS = 10             # at most this many bisection steps in one phase of a search
FE_CYCLES = 300            # input cycles of a front-end run, checked after tb.N_START (120):
                           # at the slow corner the first tspc_div2 began to miss clock edges
                           # only after about 140 input cycles at 8.4 GHz (its clock, cml2cmos's
                           # output, settles over some 80 cycles), which a 110-cycle run of
                           # div_tb's range part does not reach

# The I tank's swing, V peak differential (half the peak-to-peak of v(i_p) - v(i_n)), at the
# amplitude code in use: the bank bench of the CI run of commit 460a20c (schematic, cap_bank
# extracted; amplitude codes 30 / 57 / 15).  "code0": the highest code's (its highest
# frequency); "lowest": the smallest over the 32 codes (code 31 at every corner).
TANK_SWING = {
    "tt": {"code0": 1.0720, "lowest": 0.8880},
    "slow": {"code0": 1.1302, "lowest": 0.8790},
    "fast": {"code0": 0.9969, "lowest": 0.8581},
}
CHAINS = ("osc", "osc_low", "ref")


class SearchError(RuntimeError):
    """A search that can't end: its bracket's ends do not pass and fail as they must."""


def grid(f, res=RES):
    """f on the search grid (a whole number of res)."""
    if not (res > 0 and math.isfinite(f)):
        raise ValueError(f"bad frequency {f!r} or resolution {res!r}")
    return round(f / res) * res


def bisect_edge(ok, lo, hi, res=RES, max_steps=MAX_STEPS, log=None):
    """Bisection for the edge between a passing lo and a failing hi (lo < hi; either order of
    pass and fail along frequency: ok(lo) True, ok(hi) False), midpoints on the res grid, until
    the two are one res apart.  ok is not asked at lo or hi (the caller knows them).  Returns
    (lo, hi, steps).  Raises ValueError on a bad bracket, SearchError if max_steps do not do."""
    lo, hi = grid(lo, res), grid(hi, res)
    if lo == hi:
        raise ValueError("the bracket's ends coincide on the grid")
    steps = 0
    while abs(hi - lo) > res * 1.0001:
        if steps >= max_steps:
            raise SearchError(f"{max_steps} steps left the bracket {lo / 1e9:.3f} .. {hi / 1e9:.3f} GHz "
                              f"wider than {res / 1e6:.0f} MHz")
        mid = grid((lo + hi) / 2, res)
        if mid in (lo, hi):      # the bracket is two grid steps apart and odd: take one step
            mid = lo + math.copysign(res, hi - lo)
        steps += 1
        good = bool(ok(mid))
        if log:
            log(mid, good)
        if good:
            lo = mid
        else:
            hi = mid
    return lo, hi, steps


def contradictions(runs, pass_f, fail_f):
    """Runs that contradict an edge between pass_f (divides) and fail_f (does not): a fail on
    pass_f's side or at it, a pass on fail_f's side or at it.  runs: [(f, ok)]."""
    up = fail_f > pass_f
    bad = []
    for f, ok in runs:
        below = (f <= pass_f) if up else (f >= pass_f)
        beyond = (f >= fail_f) if up else (f <= fail_f)
        if (below and not ok) or (beyond and ok):
            bad.append((f, ok))
    return bad


def search(fe_ok, chain_ok, f_pass=F_LO_PASS, f_top=F_TOP, res=RES, max_steps=MAX_STEPS):
    """The high edge: the front end's bisection (fe_ok) between f_pass and f_top, then the
    whole chain (chain_ok) at the last bracket's ends and on from there (module text).
    Returns a dict: pass_f, fail_f (None: no failure up to f_top), fe_runs, chain_runs,
    steps (front end, whole chain)."""
    fe_runs, ch_runs = [], []

    def fe(f):
        g = bool(fe_ok(f))
        fe_runs.append((f, g))
        return g

    def ch(f):
        g = bool(chain_ok(f))
        ch_runs.append((f, g))
        return g

    if not fe(f_pass):
        raise SearchError(f"the front end does not divide at {f_pass / 1e9:.3f} GHz, the lower bracket")
    if fe(f_top):
        # no front-end failure within the range: the whole chain at the top decides
        if ch(f_top):
            return dict(pass_f=f_top, fail_f=None, fe_runs=fe_runs, chain_runs=ch_runs,
                        steps=(0, len(ch_runs)))
        lo, hi, fe_steps = f_pass, f_top, 0
        fe_edge = (f_top, None)
    else:
        lo, hi, fe_steps = bisect_edge(fe, f_pass, f_top, res, max_steps)
        fe_edge = (lo, hi)
    known = dict(ch_runs)
    lo_ok = known[lo] if lo in known else ch(lo)
    hi_ok = known[hi] if hi in known else ch(hi)
    if lo_ok and not hi_ok:
        pass_f, fail_f = lo, hi
    elif not lo_ok:
        # the whole chain fails at or below the front end's passing end: bisect down to f_pass
        if not ch(f_pass):
            raise SearchError(f"the whole chain does not divide at {f_pass / 1e9:.3f} GHz")
        pass_f, fail_f = f_pass, lo
    else:
        # the whole chain divides at the front end's failing end: on up toward f_top
        if ch(f_top):
            return dict(pass_f=f_top, fail_f=None, fe_runs=fe_runs, chain_runs=ch_runs,
                        steps=(fe_steps, len(ch_runs)))
        pass_f, fail_f = hi, f_top
    if abs(fail_f - pass_f) > res * 1.0001:
        pass_f, fail_f, _ = bisect_edge(ch, pass_f, fail_f, res, max_steps)
    return dict(pass_f=pass_f, fail_f=fail_f, fe_runs=fe_runs, chain_runs=ch_runs,
                steps=(fe_steps, len(ch_runs)), fe_edge=fe_edge)


def search_low(chain_ok, f_bottom=F_BOTTOM, f_pass=F_LO_PASS, res=RES, max_steps=MAX_STEPS):
    """The low edge on the whole chain: None when it divides at f_bottom, else the bisection
    between f_pass (divides) and f_bottom: dict pass_f, fail_f, chain_runs."""
    runs = []

    def ch(f):
        g = bool(chain_ok(f))
        runs.append((f, g))
        return g

    if ch(f_bottom):
        return dict(pass_f=f_bottom, fail_f=None, chain_runs=runs)
    if not ch(f_pass):
        raise SearchError(f"the whole chain does not divide at {f_pass / 1e9:.3f} GHz")
    pass_f, fail_f, _ = bisect_edge(ch, f_pass, f_bottom, res, max_steps)
    return dict(pass_f=pass_f, fail_f=fail_f, chain_runs=runs)


def margin_pct(pass_f, target_f):
    """The highest passing frequency's margin over the target, in percent."""
    if not (target_f > 0 and pass_f > 0):
        raise ValueError("frequencies must be positive")
    return (pass_f / target_f - 1.0) * 100.0


# -------------------------------------------------------------------- the simulations
def swing_side(corner, chain):
    """The source's V peak a side for chain at corner (None: the incoming clock's source)."""
    if corner not in TANK_SWING:
        raise ValueError(f"no tank swing recorded for corner {corner!r}")
    if chain == "osc":
        return TANK_SWING[corner]["code0"] / 2
    if chain == "osc_low":
        return TANK_SWING[corner]["lowest"] / 2
    if chain == "ref":
        return None
    raise ValueError(f"unknown chain {chain!r}; the chains are {CHAINS}")


class Runner:
    """The decks of one chain at one corner, one ngspice run at a time in its own folder."""

    def __init__(self, corner, chain, workdir, record, on_run=None):
        self.c = tb.corner_dict(corner)
        self.on_run = on_run or (lambda: None)
        # runs of this chain at this corner already in the record (an earlier invocation in
        # the same folder, the same decks): taken from there, not simulated again
        self.known = {(r["kind"], round(r["f_ghz"] * 1e3)): bool(r["ok"]) for r in record
                      if r["corner"] == corner and r["chain"] == chain}
        self.chain = chain
        self.amp = swing_side(corner, chain)
        self.kind = "clk" if chain == "ref" else "tank"
        self.level = "ref" if chain == "ref" else "osc"
        self.wd = Path(workdir) / corner / chain
        self.wd.mkdir(parents=True, exist_ok=True)
        self.record = record

    def recorded(self, kind, f):
        ok = self.known.get((kind, round(f / 1e6)))
        if ok is not None:
            print(f"# {self.c['name']} {self.chain} {kind} {f / 1e9:.3f} GHz: "
                  f"{'divides' if ok else 'FAILS'} (recorded)", file=sys.stderr, flush=True)
        return ok

    def fe_ok(self, f):
        if self.recorded("front_end", f) is not None:
            return self.known[("front_end", round(f / 1e6))]
        tag = f"{f / 1e9:.3f}".replace(".", "g")
        amp = self.amp if self.amp is not None else 0.45
        t, w, _ = tb.front_end(self.c, self.kind, f, FE_CYCLES, self.wd, tag, amp=amp)
        if t[-1] < FE_CYCLES / f * 0.999:
            raise spice.SimulationError(f"{tag}: transient ended at {t[-1]:.4g} s, short of its length")
        good = tb.front_end_divides(t, w, self.c["vdd"], tb.N_START / f)
        self.record.append(dict(corner=self.c["name"], chain=self.chain, kind="front_end",
                                f_ghz=f / 1e9, ok=bool(good)))
        print(f"# {self.c['name']} {self.chain} front end {f / 1e9:.3f} GHz: "
              f"{'divides' if good else 'FAILS'}", file=sys.stderr, flush=True)
        self.known[("front_end", round(f / 1e6))] = bool(good)
        self.on_run()
        return good

    def chain_ok(self, f):
        if self.recorded("chain", f) is not None:
            return self.known[("chain", round(f / 1e6))]
        res = {}
        prefix = "m" + f"{f / 1e9:.3f}".replace(".", "g") + "_"
        tb.bench_chain(self.c, self.wd, res, f, prefix=prefix, full=False, chains=(self.level,),
                       amp=self.amp if self.amp is not None else 0.45)
        good = res[prefix + "chain_ok"] == 1
        ratios = {k[len(prefix):]: v for k, v in res.items() if k.endswith("_ratio")}
        self.record.append(dict(corner=self.c["name"], chain=self.chain, kind="chain",
                                f_ghz=f / 1e9, ok=bool(good), ratios=ratios,
                                chain_ma=res[f"{prefix}{self.level}_chain_ma"]))
        print(f"# {self.c['name']} {self.chain} whole chain {f / 1e9:.3f} GHz: "
              f"{'divides' if good else 'FAILS'} {ratios}", file=sys.stderr, flush=True)
        self.known[("chain", round(f / 1e6))] = bool(good)
        self.on_run()
        return good


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="slow,tt,fast")
    ap.add_argument("--chains", default=",".join(CHAINS))
    ap.add_argument("--workdir", default=None, help=f"run folders DIR/CORNER/CHAIN (default {RUN})")
    ap.add_argument("--res-mhz", type=float, default=RES / 1e6)
    ap.add_argument("--only", default="high,low", help="high (the upper edge), low (the low end)")
    ap.add_argument("--lo-pass-ghz", type=float, default=F_LO_PASS / 1e9,
                    help="the high search's lower bracket, checked to divide (default 7.0 GHz)")
    ap.add_argument("--top-ghz", type=float, default=None,
                    help="the top of the high search (default 13.4, reference chain 11.8 GHz)")
    ap.add_argument("--screen-only", action="store_true",
                    help="the high search's front-end screen alone (no whole-chain run)")
    a = ap.parse_args(argv)
    chains = a.chains.split(",")
    for ch in chains:
        if ch not in CHAINS:
            ap.error(f"unknown chain {ch!r}; the chains are {CHAINS}")
    corners = a.corners.split(",")
    for cn in corners:
        if cn not in spice.CORNERS:
            ap.error(f"unknown corner {cn!r}; the specification names {sorted(spice.CORNERS)}")
    parts = set(a.only.split(","))
    if not parts or parts - {"high", "low"}:
        ap.error(f"--only takes high and/or low, not {a.only!r}")
    if not a.res_mhz > 0:
        ap.error("--res-mhz must be positive")
    res_hz = a.res_mhz * 1e6
    wd = Path(a.workdir or RUN)
    wd.mkdir(parents=True, exist_ok=True)
    record, summary = [], {}
    old = wd / "margin.json"
    if old.exists():                 # runs of earlier invocations in the same folder are kept
        prev = json.loads(old.read_text())
        record, summary = prev["runs"], prev["summary"]

    def save():
        (wd / "margin.json").write_text(json.dumps(dict(runs=record, summary=summary), indent=1))

    for cn in corners:
        target = tb.MARGIN_FACTOR * tb.F_FREE_MAX[cn]
        print(f"{cn}_free_max_ghz = {tb.F_FREE_MAX[cn] / 1e9:.6g}", flush=True)
        print(f"{cn}_margin_target_ghz = {target / 1e9:.6g}", flush=True)
        for ch in chains:
            r = Runner(cn, ch, wd, record, save)
            key = f"{cn}_{ch}"
            swing = swing_side(cn, ch)
            if swing is not None:
                print(f"{key}_swing_v_peak_side = {swing:.6g}", flush=True)
            out = dict(summary.get(key, {}))
            if "high" in parts:
                top = a.top_ghz * 1e9 if a.top_ghz else (F_TOP_REF if ch == "ref" else F_TOP)
                out["top_ghz"] = top / 1e9
                if a.screen_only:
                    if not r.fe_ok(a.lo_pass_ghz * 1e9):
                        raise SearchError(f"the front end does not divide at {a.lo_pass_ghz} GHz")
                    if r.fe_ok(top):
                        out.update(fe_pass_ghz=top / 1e9, fe_fail_ghz=0.0)
                    else:
                        lo_f, hi_f, _ = bisect_edge(r.fe_ok, a.lo_pass_ghz * 1e9, top, res_hz)
                        out.update(fe_pass_ghz=lo_f / 1e9, fe_fail_ghz=hi_f / 1e9)
                    summary[key] = out
                    for k, v in out.items():
                        print(f"{key}_{k} = {v:.6g}", flush=True)
                    save()
                    continue
                s = search(r.fe_ok, r.chain_ok, a.lo_pass_ghz * 1e9, top, res_hz)
                out.update({"pass_ghz": s["pass_f"] / 1e9,
                            "fail_ghz": (s["fail_f"] or 0.0) / 1e9,
                            "margin_pct": margin_pct(s["pass_f"], target),
                            "fe_steps": s["steps"][0], "chain_runs": s["steps"][1],
                            "contradictions": len(contradictions(
                                s["chain_runs"], s["pass_f"], s["fail_f"] or float("inf")))})
                if s.get("fe_edge"):
                    out["fe_pass_ghz"] = s["fe_edge"][0] / 1e9
                    out["fe_fail_ghz"] = (s["fe_edge"][1] or 0.0) / 1e9
            if "low" in parts and ch != "osc":     # the low end: osc_low (code 31's swing) and ref
                lo = search_low(r.chain_ok, F_BOTTOM, F_LO_PASS, res_hz)
                out["low_fail_ghz"] = (lo["fail_f"] or 0.0) / 1e9
                out["low_pass_ghz"] = lo["pass_f"] / 1e9
            summary[key] = out
            for k, v in out.items():
                print(f"{key}_{k} = {v:.6g}", flush=True)
            save()
    save()
    return 0


if __name__ == "__main__":
    sys.exit(main())
