"""The plant that the logic's bench closes its loops around: iresclk's analog part, phase domain.

    from model.plant import Plant, load_params
    p = Plant(load_params("tt"), f_ref_hz=7.0e9, seed=1)
    out = p.cycle(bias_en=1, amp_code=40, bank_code=16, inj_code=48, inj_en=0,
                  qmon_code=0, qmon_swap=0, qmon_en=0)
    # out: dict(bb_early, bb_late, pk_high, qmon_high, ref_tick), each 0 or 1, and
    #      osc_ph, the phase sampler's 2-bit Gray code (0..3)

One call advances one clk_ctl period: clk_ctl is the oscillator divided by 64 (the chain's 32
and one more TSPC stage), so a period is 64 oscillator cycles, whatever the oscillator's
frequency, and two comparison cycles. The outputs are what the logic samples at the next
clk_ctl edge. The codes given to a call hold for its whole period (the logic's outputs change
at the clk_ctl edge that starts it).

What is modelled, and from which equations (each module cites its sources):
- free-running frequency against bank code: model/bank.py (B1), the law fitted to the
  frequencies the model bench measured on transistors; a code change acts at once;
- amplitude against amplitude code and the peak comparator's trip: model/amplitude.py
  (M1, M2); the lock range scales as I_inj / I_osc (the reference dissertation, Yoon,
  "Quadrature Resonant Clock with Frequency Tuning Capacitor and Amplitude Control Feedback
  Loop", section 2.4.2, eq. 2.2), that is with the injection pair's first-harmonic current
  at the injection code and inversely with the amplitude;
- injection locking: Adler's equation, model/adler.py (A1), with the lock range and phase
  offset that the model bench fitted to the locked oscillator's phase response, integrated by
  fourth-order Runge-Kutta in the oscillator's phase (32 steps a clk_ctl period); with
  injection on the free-running frequency moves by f_shift_hz (measured with the clock held);
- the bang-bang detector: model/pfd.py, fed with the edges of the two divide-by-32 chains
  (each chain's starting state is drawn from the seed); a stopped reference gives no edges
  once its chain holds (below).
  Its resolution: edges closer than PFD_WINDOW_S / 2 to its switch point give a decision
  drawn from the seed (a locked loop whose divided edges sit there dithers);
- ref_tick: the reference chain's count divided by 256 (a level change every 128 of its input
  cycles, every 4 comparison cycles);
- the reference chain after the incoming clock stops (benches/ref_stop.py, on transistors): its
  cml_div2 runs free with no input, and its count goes on at twice that frequency
  (REF_CHAIN_FREE_HZ) until ref_det holds the TSPC counter's clock, chain_gate_s after the stop
  (REF_CHAIN_GATE_S); then ref, ref_tick and the phase samples hold. The chain's extra count
  stays when the reference comes back (the counter's state moved). chain_gate_s = inf is a
  chain that never holds, as the chain without ref_det was;
- osc_ph, the phase sampler (iresclk blocks and ports: two sense-amplifier samplers of the
  oscillator chain's divide-by-2 quadrature, clocked by the reference chain's 218.75 MHz
  edge, retimed by a kit flop a bit on clk_ctl's rising edge): the divide-by-2's four states
  step once a half oscillator cycle, so at a reference-chain edge m (phi_ref = ref_off +
  2 pi 32 m) the sampler reads the state
      k = floor(phi(t_m) / pi) mod 4 = floor((psi(t_m) + ref_off) / pi) mod 4      (S1)
  (2 pi 32 m is a whole number of divide-by-2 cycles), psi = phi - phi_ref the oscillator's
  phase against the incoming clock, unwrapped (the state repeats every two oscillator
  cycles, 4 pi, not every one): half an oscillator cycle a step, k rising as the
  oscillator gains phase (runs fast), and the chains' starting states (ref_off, drawn from the
  seed) set which of the four a locked loop holds. The code is Gray, k = 0, 1, 2, 3 read as
  00, 01, 11, 10. The retiming flop takes, at the clk_ctl edge that starts a period, the
  sample of the latest reference edge at least SA_DELAY_S before it, and the logic reads
  that flop's output at the period's end: one new code a clk_ctl period, one of the two
  reference edges of that period, and no new code while the reference is stopped;
- the monitor comparator: model/monitor.py (Q1), with the quadrature error of the state;
- a stop inside a clk_ctl period (stop_reference(after_s)): injection acts up to the stop and
  the oscillator runs free after it, within the period's integration;
- state["decision_after_stop"] and state["pk_after_stop"]: the period's bang-bang decision
  (latched retime_s into it) and its peak comparator sample (at its end) were taken after the
  reference stopped (what a loop filter's step must never rest on);
- the quadrature error: error_deg_at_zero + error_deg_per_sin sin(psi - psi0) while injection
  acts, error_deg_at_zero free-running (measured by the model bench on the I and Q tanks).
What a bench may move while the plant runs (each a physical drift or fault, none by default):
- set_sampler_delay(d): the reference chain's delay against the divide-by-2 tap path, from
  input to sample, less its value at the start (the sampling edge of osc_ph moves by d; the
  detector's two divided edges move together, so its comparison does not);
- set_free_shift(df): the free-running frequency moved by df (a temperature drift of the
  tank, the bank frozen);
- glitch_phase_sample(): the next osc_ph code read 2 states off (one bad sample);
- set_chain_phase(x) and ref_off_for_edges(dt): the reference chain's starting state, and the
  one that puts a locked loop's divided edges dt apart at the detector.
Not modelled: noise (the plant is deterministic for a seed), the bank's switch settling, the
amplitude's effect on the frequency, the pull of the gated injection pair, metastability
(of the phase sampler's flop too: a sample taken on a latch transition reads one of the two
neighbouring codes, here the one (S1) gives), the dividers' and the samplers' delays.

bias_en low, or an amplitude code too low to start the oscillator, stops the oscillator and
so clk_ctl: cycle() raises PlantError, since no next clk_ctl edge exists.
"""
from __future__ import annotations

import math

import numpy as np

from model import amplitude, bank, monitor
from model.params import ParamError, load_params  # noqa: F401  (load_params: the interface)
from model.pfd import PFD

TWO_PI = 2.0 * math.pi
N_DIV = 32                 # each chain divides by 32
N_CTL = 64                 # oscillator cycles a clk_ctl period
N_TICK = 128               # incoming cycles a ref_tick level
N_SUB = 32                 # Runge-Kutta steps a clk_ctl period while injection acts
A_START = 0.05             # V: below this settled amplitude the oscillator is taken as stopped
SA_DELAY_S = 0.1e-9        # s: a phase sample reaches the retiming flop this long after its
                           # reference edge (the sense amplifier's decision and the flop's
                           # set-up; an estimate, not a simulated figure)
GRAY = (0b00, 0b01, 0b11, 0b10)   # osc_ph for the divide-by-2 state k = 0, 1, 2, 3
REF_CHAIN_FREE_HZ = 2 * 4.434e9   # Hz: the reference chain's count rate (input cycles a second)
                           # after the incoming clock stops, cml_div2 free-running with no input
                           # at tt (docs/results/div.md, section The front end: schematic)
REF_CHAIN_GATE_S = 2.0e-9  # s: from the stop until ref_det holds the TSPC counter's clock: the
                           # refstop bench's gate_ns at tt, 1.52 ns stopped to the common mode
                           # and 1.89 ns held (docs/results/ref_stop.md, schematic), rounded up
PFD_WINDOW_S = 0.225e-12   # s: the detector's resolution, the span between the smallest phase
                           # offsets that the bbpfd bench saw decided right on either side
                           # (benches/blocks/pfd_tb.py --part pfd, schematic, tt: -0.1165 and
                           # +0.1088 ps; slow 0.220, fast 0.214 ps; at 0 ps its trials went
                           # either way); its regeneration extrapolates a far narrower
                           # metastable width (0.6 fs at tt), so this is an upper bound


class PlantError(RuntimeError):
    """The plant can't advance a clk_ctl period (the oscillator is stopped), or an input is
    out of range."""


def _code(name: str, v, hi: int) -> int:
    if isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= int(v) <= hi:
        raise PlantError(f"{name} = {v!r}: expected a whole number 0..{hi}")
    return int(v)


class Plant:
    def __init__(self, params: dict, f_ref_hz: float = 7.0e9, seed: int = 1,
                 chain_gate_s: float = REF_CHAIN_GATE_S):
        self.p = params
        if not (isinstance(chain_gate_s, (int, float)) and chain_gate_s >= 0):
            raise PlantError(f"chain_gate_s = {chain_gate_s!r}: expected 0 s or more (inf: never)")
        self.chain_gate = float(chain_gate_s)
        try:
            self.a, self.b = bank.fit(params["bank"]["codes"], params["bank"]["f_hz"])
        except (KeyError, bank.BankError) as exc:
            raise ParamError(f"bank law: {exc}") from exc
        inj = params["injection"]
        self.wl_meas = math.pi * float(inj["lock_range_hz"])
        self.psi0 = float(inj.get("psi0_rad", 0.0))
        # the oscillator's frequency with injection on, less the gated law (the injection
        # pair's bias and the clock's mean pull, from the beat)
        self.f_shift = float(inj.get("f_shift_hz", 0.0))
        self.inj_code_meas = float(inj["inj_code"])
        self.amp_meas = float(inj.get("amp_v", 0.0)) or None
        self.i1_codes = np.asarray(inj["codes"], dtype=float)
        self.i1 = np.asarray(inj["i1_a"], dtype=float)
        self.i1_meas = float(np.interp(self.inj_code_meas, self.i1_codes, self.i1))
        if not self.i1_meas > 0:
            raise ParamError("injection current at the measured code is not positive")
        pf = params["pfd"]
        self.pfd = PFD(float(pf["offset_s"]), float(pf["reset_s"]), float(pf["blind_s"]),
                       window_s=PFD_WINDOW_S, seed=seed)
        self.retime = float(pf["retime_s"])
        self.mon = params["monitor"]
        self.quad = params["quadrature"]
        self.amp_p = params["amplitude"]
        rng = np.random.default_rng(seed)
        # the chains' starting states: the oscillator's divided edges fall at phi = 0 + 2 pi 32 n
        # (phi counted from a clk_ctl edge), the incoming one's at phi_ref = ref_off + 2 pi 32 m
        self.ref_off = float(rng.uniform(0.0, TWO_PI * N_DIV))
        self.tick_off = float(rng.integers(0, 2 * N_TICK)) * TWO_PI
        self.t = 0.0
        self.phi = 0.0                              # oscillator phase at the last clk_ctl edge
        self.phi_ref = float(rng.uniform(0.0, TWO_PI))   # incoming phase at self.t
        self.f_ref = float(f_ref_hz)
        if not self.f_ref > 0:
            raise PlantError("the incoming frequency must be positive")
        self.ref_on = True
        self.amp = None
        self.v_mon = None
        self.qmon_high = 0
        # the phase sampler: (time, state k) of the latest reference edges; before the first
        # one the flop holds the state of the oscillator's phase at t = 0 (S1: k = 0)
        self._ph_samples = [(-math.inf, 0)]
        self.ph_delay = 0.0         # s: set_sampler_delay
        self.free_shift = 0.0       # Hz: set_free_shift
        self._glitch = 0            # osc_ph codes still to read 2 states off
        self._stop_after = None     # s: the reference stops this far into the next period
        self._t_stop = None         # s: when the reference stopped (None: it runs)
        self.chain_extra = 0.0      # rad: the reference chain's count beyond the incoming
                                    # clock's phase, gained running free after stops
        self._state = dict(decision_after_stop=False, pk_after_stop=False,
                           f_osc_hz=float("nan"), phase_deg=float("nan"), locked=False,
                           amplitude_v=float("nan"), quadrature_error_deg=float("nan"))

    # ---- the incoming clock
    def set_reference(self, f_ref_hz: float) -> None:
        """A new incoming frequency from now on, phase-continuous (the reference runs again
        if it was stopped, from the phase it stopped at)."""
        if not f_ref_hz > 0:
            raise PlantError("the incoming frequency must be positive")
        self.f_ref = float(f_ref_hz)
        self.ref_on = True
        self._stop_after = None
        self._t_stop = None

    def stop_reference(self, after_s: float = 0.0) -> None:
        """The incoming clock stops from now on: no more incoming edges, and the reference
        chain holds once it has counted on for chain_gate_s (see the module's text). after_s
        > 0: it runs after_s into the next period and stops there (a stop inside a clk_ctl
        period; injection, if on, acts up to the stop)."""
        if not (math.isfinite(after_s) and after_s >= 0):
            raise PlantError("the stop's time into the period must be 0 or more")
        if after_s == 0.0:
            if self.ref_on:
                self._t_stop = self.t
            self.ref_on = False
            self._stop_after = None
        else:
            self._stop_after = float(after_s)

    # ---- drifts and faults a bench may apply (see the module's text)
    def set_sampler_delay(self, d_s: float) -> None:
        """The reference chain's delay against the divide-by-2 tap path moved by d_s (s) from
        its value at the start: osc_ph's sampling edge moves by d_s from now on."""
        if not math.isfinite(d_s):
            raise PlantError("the sampler delay must be finite")
        self.ph_delay = float(d_s)

    def set_free_shift(self, df_hz: float) -> None:
        """The free-running frequency moved by df_hz (Hz) from now on (the bank law plus it)."""
        if not math.isfinite(df_hz):
            raise PlantError("the free-running shift must be finite")
        self.free_shift = float(df_hz)

    def glitch_phase_sample(self, n: int = 1) -> None:
        """The next n osc_ph codes read 2 states off (bad samples)."""
        self._glitch = int(n)

    def set_chain_phase(self, ref_off: float) -> None:
        """The reference chain's starting state: its divided edges fall at phi_ref = ref_off +
        2 pi 32 m (the seed draws it; the phase dynamics do not depend on it)."""
        if not math.isfinite(ref_off):
            raise PlantError("the chain phase must be finite")
        self.ref_off = float(ref_off) % (TWO_PI * N_DIV)

    def ref_off_for_edges(self, dt_s: float) -> float:
        """The chain phase (set_chain_phase) that puts the oscillator's divided edges dt_s after
        the incoming one's at the detector, for the phase against the incoming clock that the
        plant holds now (locked: from now on)."""
        psi = self.phi - self.phi_ref
        return (-psi - TWO_PI * self.f_ref * dt_s) % (TWO_PI * N_DIV)

    def next_tick_change_s(self) -> float:
        """When ref_tick's level next changes (absolute time, s), the reference running on at
        its frequency from now; PlantError while it is stopped."""
        if not self.ref_on:
            raise PlantError("the reference is stopped: ref_tick has no next level change")
        level = TWO_PI * N_TICK
        ph = self.phi_ref + self.chain_extra - self.tick_off
        target = (math.floor(ph / level) + 1) * level
        return self.t + (target - ph) / (TWO_PI * self.f_ref)

    @property
    def state(self) -> dict:
        return dict(self._state)

    # ---- one clk_ctl period
    def lock_range_hz(self, inj_code: int, amp_v: float) -> float:
        """Full lock range at an injection code and amplitude (eq. 2.2 scaling)."""
        i1 = float(np.interp(inj_code, self.i1_codes, self.i1))
        scale = i1 / self.i1_meas
        if self.amp_meas and amp_v > 0:
            scale *= self.amp_meas / amp_v
        return max(0.0, self.wl_meas * scale / math.pi)

    def cycle(self, bias_en, amp_code, bank_code, inj_code, inj_en, qmon_code, qmon_swap,
              qmon_en) -> dict:
        bias_en = _code("bias_en", bias_en, 1)
        amp_code = _code("amp_code", amp_code, 63)
        bank_code = _code("bank_code", bank_code, 31)
        inj_code = _code("inj_code", inj_code, 63)
        inj_en = _code("inj_en", inj_en, 1)
        qmon_code = _code("qmon_code", qmon_code, 63)
        qmon_swap = _code("qmon_swap", qmon_swap, 1)
        qmon_en = _code("qmon_en", qmon_en, 1)
        if not bias_en:
            raise PlantError("bias_en is 0: the oscillator stops, and clk_ctl with it")
        a_target = amplitude.target(amp_code, self.amp_p["codes"], self.amp_p["amp_v"])
        if a_target < A_START:
            raise PlantError(f"amp_code {amp_code}: settled amplitude {a_target:.3f} V, the "
                             f"oscillator does not run and clk_ctl stops")
        if self.amp is None:
            self.amp = a_target
        w_free = TWO_PI * (float(bank.frequency(bank_code, self.a, self.b)) + self.free_shift)
        w_ref = TWO_PI * self.f_ref if self.ref_on else 0.0
        injecting = bool(inj_en) and self.ref_on
        wl = math.pi * self.lock_range_hz(inj_code, self.amp) if injecting else 0.0
        if injecting:
            w_free += TWO_PI * self.f_shift
        stop_now = self._stop_after is not None and self.ref_on

        t0, phi0, pr0 = self.t, self.phi, self.phi_ref
        # a stop inside this period: the incoming clock, and its injection, act up to t_cut
        t_cut = t0 + self._stop_after if stop_now else math.inf
        span = TWO_PI * N_CTL
        if wl == 0.0:
            dt_total = span / w_free
            ts = np.array([t0, t0 + dt_total])
            phis = np.array([phi0, phi0 + span])
        else:
            # dt/dphi = 1 / (w_free - wl sin(phi - phi_ref(t) - psi0)), RK4 in phi
            h = span / N_SUB
            ts = np.empty(N_SUB + 1)
            phis = phi0 + h * np.arange(N_SUB + 1)
            ts[0] = t = t0

            def g(ph, tt):
                if tt >= t_cut:
                    return 1.0 / w_free
                return 1.0 / (w_free - wl * math.sin(ph - (pr0 + w_ref * (tt - t0)) - self.psi0))

            for i in range(N_SUB):
                ph = phis[i]
                k1 = g(ph, t)
                k2 = g(ph + 0.5 * h, t + 0.5 * h * k1)
                k3 = g(ph + 0.5 * h, t + 0.5 * h * k2)
                k4 = g(ph + h, t + h * k3)
                t += h / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
                ts[i + 1] = t
            dt_total = ts[-1] - t0
        t1 = t0 + dt_total
        t_in_end = min(t1, t_cut)             # the incoming clock runs up to here
        if stop_now:
            self._t_stop = t_in_end
        pr1 = pr0 + w_ref * (t_in_end - t0)

        # the reference chain: the incoming clock's phase plus what it counts running free
        # after a stop, until its gate holds chain_gate_s later: pieces (start, end, rate)
        # (the second piece, when there is one, starts where the first ends, at the stop)
        pieces = [(t0, t_in_end, w_ref, False)] if w_ref > 0 else []
        if self._t_stop is not None:
            a, b = max(t0, self._t_stop), min(t1, self._t_stop + self.chain_gate)
            if b > a:
                pieces.append((a, b, TWO_PI * REF_CHAIN_FREE_HZ, True))
        c0 = self.chain_extra
        ref_edges, knots = [], []    # knots: (start, chain phase there, rate) of each piece
        period = TWO_PI * N_DIV
        ph_a = pr0 + c0
        for ta, tb, rate, free in pieces:
            knots.append((ta, ph_a, rate))
            ph_b = ph_a + rate * (tb - ta)
            m = math.floor((ph_a - self.ref_off) / period) + 1
            while self.ref_off + m * period <= ph_b:
                ref_edges.append(ta + (self.ref_off + m * period - ph_a) / rate)
                m += 1
            if free:
                self.chain_extra += ph_b - ph_a
            ph_a = ph_b

        def chain_phase(tt):
            """The reference chain's phase at tt, within this period (its edges lie inside the
            pieces, so the phase between and after them is never asked for)."""
            ph = pr0 + c0
            for ta, pa, rate in knots:
                if tt >= ta:
                    ph = pa + rate * (tt - ta)
            return ph

        # edges in (t0, t1]: the oscillator chain's at phi = 2 pi 32 n, the reference chain's
        fb_phis = [phi0 + TWO_PI * N_DIV * k for k in (1, 2)]
        fb_edges = [float(np.interp(x, phis, ts)) for x in fb_phis]
        self.pfd.feed(ref_edges, fb_edges, t1)
        early = self.pfd.decision_at(t0 + self.retime)

        # the phase sampler (S1): the retiming flop took, at t0, the latest sample at least
        # SA_DELAY_S old; then this period's samples
        k_out = self._sampled_state(t0)
        if self._glitch > 0:
            k_out = (k_out + 2) % 4
            self._glitch -= 1
        osc_ph = GRAY[k_out]
        for te in ref_edges:
            phi_e = float(np.interp(te, ts, phis))
            psi_e = phi_e - chain_phase(te)
            # the sampling edge d later: the oscillator's phase there, w_ref d on
            k = int(math.floor((psi_e + self.ref_off + TWO_PI * self.f_ref * self.ph_delay)
                               / math.pi)) % 4
            self._ph_samples.append((te, k))
        self._ph_samples = self._ph_samples[-4:]

        # amplitude and peak comparator (sampled at the clk_ctl edge that ends the period)
        self.amp = amplitude.relax(self.amp, a_target, float(self.amp_p["tau_s"]), dt_total)
        pk_high = int(self.amp > float(self.amp_p["trip_v"]))

        # phase against the incoming clock at the end, lock and quadrature error
        psi = phi0 + span - pr1
        psi_w = (psi + math.pi) % TWO_PI - math.pi
        locked = False
        q = float(self.quad["error_deg_at_zero"])
        if injecting and not stop_now:
            dw = w_free - w_ref
            s = math.sin(psi - self.psi0)
            q += float(self.quad["error_deg_per_sin"]) * s
            if abs(dw) < wl:
                err = (psi - self.psi0 - math.asin(dw / wl) + math.pi) % TWO_PI - math.pi
                locked = abs(err) < math.radians(5.0)

        # ref_tick: the reference chain's count divided by 256
        ref_tick = int(math.floor((pr1 + self.chain_extra - self.tick_off) / (TWO_PI * N_TICK))) % 2

        # monitor comparator, clocked only while qmon_en is high
        if qmon_en:
            v_t = monitor.summing_voltage(q, qmon_code, qmon_swap,
                                          float(self.mon["gain_v_per_rad"]),
                                          float(self.mon["offset_v"]), float(self.mon["lsb_v"]),
                                          float(self.mon["mid_code"]))
            if self.v_mon is None:
                self.v_mon = v_t
            tau = float(self.mon.get("tau_s", 1e-12))
            self.v_mon = amplitude.relax(self.v_mon, v_t, tau, dt_total)
            self.qmon_high = int(self.v_mon > 0.0)

        self.t, self.phi, self.phi_ref = t1, phi0 + span, pr1
        if stop_now:
            self.ref_on = False
            self._stop_after = None
        after_stop = self._t_stop is not None and t0 + self.retime > self._t_stop
        pk_after_stop = self._t_stop is not None and t1 > self._t_stop
        self._state = dict(decision_after_stop=after_stop, pk_after_stop=pk_after_stop,
                           f_osc_hz=N_CTL / dt_total, phase_deg=math.degrees(psi_w),
                           locked=locked, amplitude_v=self.amp, quadrature_error_deg=q)
        return dict(bb_early=int(early), bb_late=int(not early), pk_high=pk_high,
                    qmon_high=self.qmon_high, ref_tick=ref_tick, osc_ph=osc_ph)

    def _sampled_state(self, t_flop: float) -> int:
        """The divide-by-2 state (S1) that the retiming flop takes at time t_flop: that of the
        latest reference edge at least SA_DELAY_S earlier."""
        k = self._ph_samples[0][1]
        for te, ke in self._ph_samples:
            if te <= t_flop - SA_DELAY_S:
                k = ke
        return k
