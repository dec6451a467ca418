"""The bang-bang phase-frequency detector (analog/bbpfd.spice) as an event model.

Two resettable flops with D = 1: the incoming chain's rising edge sets UP, the oscillator
chain's sets DN. When both are set, the reset asserts reset_s after the later edge and
releases blind_s after it; an edge that comes while a flop is set, or before the release,
is lost. The arbiter decides at the first edge after a release which input came first:
early (the oscillator's divided clock first) when t_fb - t_ref < offset_s (offset_s is the
detector's switch point: 0 means the earlier edge wins), or when no incoming edge follows
before the reset. Its resolution: edges within window_s / 2 of the switch point give a decision
drawn from a seeded generator (the arbiter's outcome there is not set by the edges' order). Its latch holds the decision until the next comparison. The retiming flop
samples it retime_s after each clk_ctl edge; the logic reads that at the next clk_ctl edge.

With a frequency offset the flops keep the sign of the accumulated phase (a phase-frequency
detector): the faster input's edge comes first after every release. With the incoming clock
stopped, DN stays set, no reset comes and the arbiter holds its last decision (early, since
the oscillator's edge set DN first).
"""
from __future__ import annotations

import random


class PFD:
    def __init__(self, offset_s: float, reset_s: float, blind_s: float, window_s: float = 0.0,
                 seed: int = 0):
        if not (reset_s > 0 and blind_s >= reset_s):
            raise ValueError("reset_s must be positive and blind_s at least reset_s")
        if not window_s >= 0:
            raise ValueError("window_s must be 0 or more")
        self.window = float(window_s)
        self.rng = random.Random(seed)
        self.offset = offset_s
        self.reset = reset_s
        self.blind = blind_s
        self.up_t = None          # time UP was set (None: clear)
        self.dn_t = None
        self.release = -1.0       # flops accept edges from this time on
        self.pending = None       # (time of first edge, kind) waiting for the arbiter
        self.decisions = [(-1.0, False)]   # (time the latch changed, early)
        self.t_done = -1.0        # every edge up to here is processed

    def _decide(self, t: float, early: bool) -> None:
        if early != self.decisions[-1][1]:
            self.decisions.append((t, early))
        if len(self.decisions) > 64:
            self.decisions = self.decisions[-32:]

    def feed(self, ref_edges, fb_edges, t_until: float) -> None:
        """Process every edge (times in s, sorted, all after the last call's t_until)."""
        ev = sorted([(t, "ref") for t in ref_edges] + [(t, "fb") for t in fb_edges])
        for t, kind in ev:
            if t < self.t_done:
                raise ValueError("edges must come after those already fed")
            self._arbiter_timeout(t)
            if t < self.release:
                continue                                  # lost in the reset
            if kind == "ref":
                if self.up_t is not None:
                    continue
                self.up_t = t
            else:
                if self.dn_t is not None:
                    continue
                self.dn_t = t
            if self.up_t is not None and self.dn_t is not None:
                lead = self.dn_t - self.up_t
                if abs(lead - self.offset) < 0.5 * self.window:
                    early = self.rng.random() < 0.5          # within the resolution
                else:
                    early = lead < self.offset
                first = min(self.up_t, self.dn_t)
                self._decide(max(t, first + self.reset * 0.5), early)
                self.pending = None
                self.release = t + self.blind
                self.up_t = self.dn_t = None
            else:
                self.pending = (t, kind)
        self._arbiter_timeout(t_until)
        self.t_done = t_until

    def _arbiter_timeout(self, t_now: float) -> None:
        # a first edge with no partner within the reset time: the arbiter resolves to it
        if self.pending is not None and t_now > self.pending[0] + self.reset:
            t1, kind = self.pending
            self._decide(t1 + self.reset, kind == "fb")
            self.pending = None

    def decision_at(self, t: float) -> bool:
        """The latch's decision (True = early) at time t (t within the processed range)."""
        if t > self.t_done + 1e-15:
            raise ValueError("decision asked for beyond the edges fed")
        early = self.decisions[0][1]
        for tc, e in self.decisions:
            if tc <= t:
                early = e
            else:
                break
        return early
