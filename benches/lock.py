"""Lock bench of iresclk: the closed loop on transistors from a preset code one step off.

Prints (iresclk specification, section Checks, rows lock_time, lock_flag_time, spur,
spur_stretch and power), for a good run only:
  cycles_to_lock = N   comparison cycles from injection enable until the I tank's phase
                       against the incoming clock stays within 5 degrees of its settled value
                       to the end of the run, which goes on at least 20 cycles longer; every
                       cycle from there on a locked one (measure.phase_per_cycle: coherent,
                       32 oscillator periods), so that no beat reads as settled
  cycles_to_flag = N   comparison cycles from injection enable until the lock flag rises; it
                       stays up to the end of the same run, which goes on at least 8 cycles
                       after it rises
  spur_dbc = X         the larger sideband at 218.75 MHz offset of the far lane tap of the I+
                       wire (1.05 mm), dBc, Hann-windowed over the locked tail
  total_mw = X         what the supplies deliver to the whole transistor deck (every supply
                       pin, the package's bonds included), averaged over the locked tail, less
                       what the logic's load model took, read from the run's own current
                       through the model's meter vlgm (the logic's own power is the row
                       logic_power, from the routed logic)
The locked tail is every whole comparison cycle from the settling cycle to the end of the run
(at least 20). The run's summary (lock_summary.json in the run folder, and standard error)
also records the locked quadrature error at the far lane taps (a diagnostic), and the
monitor's enable qmon_en and its gated comparator clock over the run (their edges: the
logic starts no reading unless the SPI asks for one, so both stay low). Diagnostics printed
as comment lines, not rows: the phase sampler's code (osc_ph) from enable, and for a good
run the +-109.375 MHz sidebands of the spur's tap (`# sidebands_109_dbc = X`, the larger,
over an even number of the tail's cycles) and the locked fb-to-ref edge offset,
`# fb_after_ref_ps = X`: the time from the reference
chain's divided edge (ref, the bbpfd input) to the oscillator chain's (fb), their rising
crossings of vdd/2, a circular mean over the locked tail (measure.edge_offset), in ps.

A run without figures prints none and exits 1: the phase not settled with 20 cycles to spare
by N_BOUND cycles; the flag not risen, or not held 8 cycles, by then; a run stopped once it can
no longer meet the lock rows (past_limit: the flag still low LIMIT = 30 cycles after enable, or
the phase not settled by cycle 30 once 50 cycles have run); or a false lock, a flag
that rises before the phase has settled (before cycles_to_lock) or falls again after rising,
in any closed-loop run the bench made (a first run made again for its starting error too). A
cycle that slips after the flag is a false lock too: the phase counts as settled only from
after its last slip, so the flag came before it.
Diagnostics printed as comment lines: the gated pull (`# gated_pull code N`) at the
bracket's two codes (the two decisions that end band search's votes) and the preset code.

What it does, at the corner of $SIGNOFF_HEADER (or $IRESCLK_CORNER outside signoff). The lean
deck's frequencies take LEAN_STEPS_PER_PERIOD (50) time steps a clock period (trap), the
project's rule for a frequency; the closed loop takes STEPS_PER_PERIOD (40), and the lean deck
runs its preset code once more at that step, for the offset between the two (step_offset,
printed beside the preset check, which takes it into account) and for the locked phase that
aims the closed loop's start:
  1. On the lean deck of benches/bank.py (the IP's own top level without the blocks past the
     tanks' buffers, one ngspice session; its module text says which blocks are in), the
     incoming clock running from time 0 in every run, as upstream's clock runs through
     calibration: the amplitude code that the amplitude loop settles to at the reset bank
     code 16 (bank.settled_amp_code: benches/amp_loop.py's emulation of dlf_amp with the
     sequencer on the peak detector's decisions; a code left undecided within the amplitude
     comparator's offset spread is taken either way, and the code the loop holds with the
     other decision must lock at the preset code too); then the free-running frequency of
     the codes the search visits, injection gated; the code that band search picks by
     rtl/dlf_bank.sv's rule: of the bracket c, c + 1 (c the highest code whose oscillator is
     still fast, "early": f(c) > 7.0 GHz >= f(c + 1); a tie votes "late"), the code whose
     frequency lies nearer the clock (a tie keeps c); the gated pull at the bracket's two
     codes and the preset code (gated_pull: the frequency with the
     clock at three phases against that with the clock held at its common mode); and the I
     tank's locked phase against the clock at the preset code (bank.locked_phase), which aims
     the starting error.
  2. The closed loop: every analog block as transistors (analog/iresclk_top.spice) behind the
     package of benches/loop.py (a bond wire on each supply pin), the logic (rtl/, through the
     bench wrapper benches/cosim/lock_preset.sv) under d_cosim with the load model of its
     supply current on its rail vddl (benches/loop.py, LOGIC_CURRENT: an estimate, from the
     routed logic's gate-level run, started on the clk_ctl edge that enables injection,
     metered by vlgm), the bank preset to the picked code plus $SIGNOFF_PRESET (-1 or +1) and
     the amplitude code from step 1, from the operating point of that state, the incoming
     clock running from time 0 (its phase there a parameter of the run). One ngspice session
     in pipe mode (stop, alter, resume):
     - a 40 fC kick into the I tank starts the oscillator at time 0; the reset is held until
       the oscillator's chain gives its first clk_ctl edge after MIN_RUN_PERIODS oscillator
       periods (start_edge);
     - there the preset is checked (check_preset): the preset code's free-running frequency
       in this deck, the clock running, must lie one bank step from the band-search code's,
       on the side the preset names; else the run ends with an error;
     - the starting error that enable on the next clk_ctl edge would give is predicted from
       the free-running phase extrapolated from the run and the locked phase from step 1
       (predicted_error); the reset is released after the first of that edge and the
       WAIT_EDGES edges after it (each checked to come 64 oscillator periods after the one
       before) whose prediction lies inside AIM (120 to 170 degrees either way); when none
       does, the run is made again from time 0 with the clock's phase there set so that the
       first edge predicts TARGET_ERROR (Reaim, at most MAX_REAIMS times). The starting error
       is so set by the clock's phase at time 0 and the choice of the enabling edge, never by
       starting the clock late;
     - just after that edge the reset is released (lock_preset deposits the sequencer in
       WAIT_INJ, SYNC_AT_RELEASE), so injection enables on the next clk_ctl edge, which must
       come 64 oscillator periods later whatever the release rule (enable_on_count); if it
       does not, the chain's first edges were off its count, and the run is made again,
       released after a regular edge instead (64 periods after the one before: regular_edge);
     - the run goes on in steps of CHUNK comparison cycles until the phase has settled and
       held for HOLD cycles and the flag has been up FLAG_HOLD cycles, until the flag falls
       after rising (a false lock), until it can no longer meet the lock rows (past_limit),
       or N_BOUND cycles after enable.
  3. The starting error is measured against the run's own settled phase; under 90 degrees
     (section Checks asks at least 90) the closed loop runs once more, aimed past the first
     run's miss (retarget: the locked phase corrected by it). Still under 90 is an error. The
     first run's verdict stands: a false lock in it fails the bench.
A flag already high at injection enable is an error. Exits non-zero when a simulation fails
or a figure can't be measured. --steps-per-period (else $SIGNOFF_STEPS, else 40) sets the
closed loop's step and the lean deck's, which takes the finer of it and 50 (a convergence run:
80; the rows lock_time_slow_step50 and lock_flag_time_slow_step50: 50).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank  # noqa: E402
import cosim  # noqa: E402
import cost  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = loop.F_REF
T_CMP = loop.T_CMP
F_CMP = 1.0 / T_CMP                # 218.75 MHz
RESET_BANK = 16                    # dlf_bank RESET_CODE: the amplitude loop runs at it
RESET_INJ = spice.INJ_CODE         # inj_code reset value: the injection code in use
INJ_WAIT = 1                       # clk_ctl edges from the reset's release to injection enable
N_BOUND = 60                       # comparison cycles after enable at most
LIMIT = 30                         # the lock rows' bound (section Checks: lock and flag within
                                   # 30 comparison cycles): a run whose flag is still low after
                                   # it, or whose phase has not settled by it, has failed and
                                   # stops there (should_stop) instead of running to N_BOUND
HOLD = 20                          # cycles the settled phase must hold (section Checks)
FLAG_HOLD = 8                      # cycles the run goes on after the flag rises, the flag held
                                   # (section Checks)
CHUNK = 1                          # cycles simulated between two looks at the run, after
                                   # the first look HOLD + 1 cycles after enable
FINAL = 10                         # the settled phase: mean of the last FINAL cycles
TOL_DEG = 5.0
TAIL_MIN = 16                      # the spur's locked tail: at least 16 cycles (section Checks)
POWER_MIN = 8                      # the power's average: at least 8 cycles
TARGET_ERROR = 145.0               # the starting error aimed at when the clock's phase at time
                                   # 0 is set (reaim), degrees: the middle of AIM
AIM = (120.0, 170.0)               # the predicted starting error (magnitude) on which the reset
                                   # is released: at least 90 is the condition (section Checks);
                                   # 120 keeps 30 degrees for the prediction's error (the lean
                                   # deck's locked phase against the closed loop's settled one
                                   # read some 20 degrees apart in the runs of 0068089), 170
                                   # keeps 10 from the unstable balance at 180
WAIT_EDGES = 1                     # clk_ctl edges the release may wait past the first for a
                                   # predicted error inside AIM (each costs one clk_ctl period,
                                   # two comparison cycles); none inside: the run is made again
                                   # with the clock's phase at time 0 set (Reaim)
MAX_REAIMS = 2                     # runs made again with the clock's phase set, at most
MAX_RUNS = 3                       # closed-loop runs in all, at most (made again for the aim or
                                   # the enabling edge, and the rerun for a start under 90)
MIN_RUN_PERIODS = 32               # oscillator periods before the clk_ctl edge after which
                                   # the reset is released: the chain's stages have all
                                   # toggled on a running oscillator (an edge at 3.1 ns, 21
                                   # periods in, came off the count: docs/failures/
                                   # lock-bench-first-clk-edge-irregular.md)
KICK = "ikick i_n i_p pulse(0 2m 0 10p 10p 10p 1)"
                                   # 2 mA for 20 ps (40 fC) into the I tank at time 0, from a
                                   # current source (no load on the tank once it is off)
T_FIRST_STEP = 1e-9                # looks at the run before the first clk_ctl edge
T_FIRST_MAX = 30e-9                # no clk_ctl edge by then: the chain did not start
STEPS_PER_PERIOD = 40              # the closed loop's step: a time step and maximum step of
                                   # 1/40 of a clock period (trap); its frequencies read some
                                   # 0.21 % low against a finer step, which the lean deck
                                   # measures at the preset code (step_offset) and the preset
                                   # check takes into account; the closed loop's figures
                                   # (cycles, flag, spur, power) against 80 a period
                                   # (--steps-per-period 80): docs/results/lock.md, section
                                   # The step rule
LEAN_STEPS_PER_PERIOD = 50         # the lean deck's frequencies (amplitude code, band search,
                                   # the gated pulls, the preset code): the project's rule of at
                                   # least 50 steps an oscillator cycle, as the bank bench runs
                                   # (bank.T_STEP); the lean deck's locked phase at the preset,
                                   # which aims the closed loop's start, and the preset code's
                                   # frequency once more run at the closed loop's own step
SAVES_BASE = ["v(i_p)", "v(i_n)", "v(ref_p)", "v(ref_n)", "v(inj_en)", "v(lock)", "v(clk_ctl)",
              "v(b0)", "v(b1)", "v(b2)", "v(b3)", "v(b4)", "v(bb_early)",
              "v(xana.ip_l4)", "v(xana.in_l4)", "v(xana.qp_l4)", "v(xana.qn_l4)", "v(vddl)",
              "v(vss)", "v(osc_ph0)", "v(osc_ph1)", f"i({loop.LOAD_METER})"] + [
              f"i({s})" for s in loop.SUPPLY_SOURCES]
# the diagnostics' nets: the chains' divided edges (bbpfd's inputs), the monitor's enable and
# its gated comparator clock (runs made before these were saved can still be replotted)
SAVES_DIAG = ["v(xana.ref)", "v(xana.fb)", "v(qmon_en)", "v(xana.qmon_clk)"]
SAVES = SAVES_BASE + SAVES_DIAG
FAR_TAPS = {"i_p": "v(xana.ip_l4)", "q_p": "v(xana.qp_l4)", "i_n": "v(xana.in_l4)",
            "q_n": "v(xana.qn_l4)"}
RTL = ([p.relative_to(cosim.ROOT).as_posix() for p in cosim.rtl_sources()]
       + ["benches/cosim/lock_preset.sv"])


class BenchError(RuntimeError):
    """The bench could not make its run (band search fails, a bad start, bad input)."""


def log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def code_bits(code: int, width: int, prefix: str) -> dict:
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(width)}


# ---------------------------------------------------------------------------------------------
# step 1: the lean deck

def band_search_code(freq_of) -> tuple[int, dict]:
    """The code that band search (rtl/dlf_bank.sv) ends at, and its bracket: c, the highest
    code whose free-running frequency is above F_REF ("early"; a tie votes "late"), with the
    next code not above it; the search ends on the one of c and c + 1 whose frequency lies
    nearer F_REF (dlf_bank's travel of the phase sampler's code at each; a tie keeps c).
    Returns (end code, bracket c, frequencies measured).

    freq_of(code) -> Hz. 1/f^2 rises about linearly with the code: codes 8 and 24 give a line
    whose crossing of F_REF gives the first bracket to try; the search then walks one code at
    a time. Raises BenchError where dlf_bank fails: code 0 not early (the clock is above the
    bank) or code 31 still early (below it)."""
    f: dict[int, float] = {}

    def fq(c: int) -> float:
        if c not in f:
            val = float(freq_of(c))
            if not (math.isfinite(val) and val > 0):
                raise BenchError(f"code {c}: free-running frequency {val!r}")
            f[c] = val
            log(f"lock: free-running code {c:2d}: {val / 1e9:.4f} GHz")
        return f[c]

    y8, y24 = fq(8) ** -2, fq(24) ** -2
    if not y24 > y8:
        raise BenchError("the free-running frequency does not fall from code 8 to code 24")
    c = int(math.floor(8 + (F_REF ** -2 - y8) / ((y24 - y8) / 16)))
    c = min(max(c, 0), 30)
    for _ in range(64):
        if not fq(c) > F_REF:
            if c == 0:
                raise BenchError(f"code 0 runs at {f[0] / 1e9:.4f} GHz, not above the clock: "
                                 "band search fails at code 0")
            c -= 1
        elif fq(c + 1) > F_REF:
            if c + 1 == 31:
                raise BenchError(f"code 31 runs at {f[31] / 1e9:.4f} GHz, above the clock: band "
                                 "search fails at code 31")
            c += 1
        else:
            end = c + 1 if F_REF - f[c + 1] < f[c] - F_REF else c
            return end, c, f
    raise BenchError("band search walked without ending (frequencies not monotonic)")


def free_frequency(runs, code: int, amp: int, clock_scale: float = 1.0,
                   clock_phase: float = 0.0, t_step: float | None = None) -> float:
    """Free-running frequency at a bank code on the lean deck: injection gated, the incoming
    clock running from time 0 as it does through calibration (clock_scale 0: held at its
    0.8 V common mode, for the gated pull's reference; clock_phase: its phase at time 0),
    started near its amplitude by the bank bench's kicks (its "bench" profile, the run's
    length and window too); t_step: the run's step, the lean deck's own when None."""
    prof = bank.PROFILES["bench"]
    w = runs.run(bank=code, amp=amp, inj_en=0, f_ref=F_REF, t_stop=prof["t_free"],
                 clock_scale=clock_scale, clock_phase=clock_phase, kick=prof["free_kick"],
                 t_step=t_step)
    t, vi, _ = bank.started(w, prof["t_free_from"], f"bank code {code}")
    return bank.window_frequency(t, vi, prof["t_free_from"], min_cycles=bank.FREE_MIN_CYCLES)


def gated_pull(f_absent: float, f_0: float, f_90: float, f_180: float,
               f_clock: float = F_REF) -> dict:
    """The gated injection pair's pull at one code: its free-running frequency with the clock
    running (clock phases 0, 90 and 180 degrees at time 0) less that with the clock held at
    its common mode. Within a window much shorter than the beat the clock shifts the
    frequency by m + w_g sin(phi), phi the oscillator's phase against the clock: m, a shift
    whatever the phase (the mean of the shifts at 0 and 180), and w_g, the pull proper (half
    the gated pair's lock range: the root-sum-square of the quadrature parts). The clock can
    move a band-search decision at a code whose distance from it is under |m| + w_g."""
    s0, s90, s180 = f_0 - f_absent, f_90 - f_absent, f_180 - f_absent
    m = 0.5 * (s0 + s180)
    w_g = math.hypot(0.5 * (s0 - s180), s90 - m)
    return dict(shift_0_mhz=s0 / 1e6, shift_90_mhz=s90 / 1e6, shift_180_mhz=s180 / 1e6,
                mean_mhz=m / 1e6, pull_mhz=w_g / 1e6, peak_mhz=(abs(m) + w_g) / 1e6,
                from_clock_mhz=(f_absent - f_clock) / 1e6,
                can_move_decision=bool(abs(m) + w_g >= abs(f_absent - f_clock)))


def pull_text(pl: dict) -> str:
    return (f"the incoming clock shifts the free-running frequency, injection gated, by "
            f"{pl['peak_mhz']:.3f} MHz at most ({pl['mean_mhz']:+.3f} MHz whatever its phase, "
            f"{pl['pull_mhz']:.3f} MHz of pull; shifts {pl['shift_0_mhz']:+.3f} / "
            f"{pl['shift_90_mhz']:+.3f} / {pl['shift_180_mhz']:+.3f} MHz at clock phases 0 / 90 / "
            f"180 deg); the code runs {pl['from_clock_mhz']:+.2f} MHz from the clock"
            + ("; the clock can move its band-search decision" if pl["can_move_decision"] else
               "; too little to move its band-search decision"))


def lean_measure(workdir: Path, vdd: float, preset: int, code: int | None = None,
                 amp: int | None = None, t_step: float | None = None,
                 loop_step: float | None = None) -> dict:
    """Step 1 on the lean deck: amplitude code, band-search code (the clock running), the
    gated pull at the bracket's two codes and the preset code, at the lean deck's
    step t_step; then at the closed loop's step loop_step (t_step when None) the preset
    code's free-running frequency (its difference from the same code at t_step is the
    step_offset that the preset check adds) and the locked phase at the preset."""
    lean_dir = Path(workdir) / "lean"
    lean_dir.mkdir(parents=True, exist_ok=True)
    qinj = spice.qinj()
    vref = bank.operating_vref(lean_dir, vdd, qinj)
    runs = bank.Runs(lean_dir, vdd, vref, t_step=t_step, qinj=qinj)
    loop_step = runs.t_step if loop_step is None else float(loop_step)
    other = None
    try:
        walk = None
        if amp is None:
            amp, walk = bank.settled_amp_code(runs)
        log(f"lock: amplitude code {amp} (the amplitude loop's, at bank code {RESET_BANK})")
        freqs = {}
        if code is None:
            code, bracket, freqs = band_search_code(lambda c: free_frequency(runs, c, amp))
        else:
            bracket = code if code < 31 else code - 1      # the code given, and the next
            freqs = {c: free_frequency(runs, c, amp) for c in (bracket, bracket + 1)}
        preset_code = code + preset
        if not 0 <= preset_code <= 31:
            raise BenchError(f"band-search code {code} plus preset {preset} leaves the bank")
        if preset_code not in freqs:
            freqs[preset_code] = free_frequency(runs, preset_code, amp)
        pull = {}
        # the bracket's two codes (the two decisions that end the search's votes) and the
        # preset code
        for c in sorted({bracket, bracket + 1, preset_code}):
            pull[str(c)] = gated_pull(free_frequency(runs, c, amp, clock_scale=0.0), freqs[c],
                                      free_frequency(runs, c, amp, clock_phase=90.0),
                                      free_frequency(runs, c, amp, clock_phase=180.0))
            log(f"lock: gated pull at code {c}: {pull_text(pull[str(c)])}")
        # the closed loop's step: the preset code's frequency there, and its locked phase
        f_loop_step = free_frequency(runs, preset_code, amp, t_step=loop_step)
        step_offset = f_loop_step - freqs[preset_code]
        log(f"lock: step offset at the preset code {preset_code}: {step_offset / 1e6:+.3f} MHz "
            f"({f_loop_step / 1e9:.5f} GHz at 1/{1.0 / (F_REF * loop_step):.0f} of a clock period "
            f"against {freqs[preset_code] / 1e9:.5f} GHz at 1/{1.0 / (F_REF * runs.t_step):.0f})")
        lk = bank.locked_phase(runs, preset_code, amp, F_REF, bank.PROFILES["bench"],
                               t_step=loop_step)
        if walk is not None and walk.get("other_code") is not None:
            # the comparator may end the amplitude loop on the neighbouring code: it must lock
            ok = bank.locked_phase(runs, preset_code, walk["other_code"], F_REF,
                                   bank.PROFILES["bench"], t_step=loop_step)
            other = dict(amp_code=walk["other_code"], locked=bool(ok["locked"]),
                         phase_deg=float(ok["phase_deg"]))
            if not ok["locked"]:
                raise BenchError(f"amplitude code {walk['other_code']}, which the loop holds with "
                                 f"the other decision at code(s) {walk['ambiguous_codes']}, does "
                                 f"not lock at the preset code {preset_code} on the lean deck")
            log(f"lock: amplitude code {walk['other_code']} (the other decision) locks too at "
                f"the preset code {preset_code} on the lean deck")
    finally:
        runs.close()
    return dict(amp_code=int(amp), amp_walk=walk, amp_other=other, code=int(code),
                bracket=int(bracket), preset_code=int(preset_code),
                free_running_hz={int(k): float(v) for k, v in freqs.items()},
                free_running_ghz={str(k): v / 1e9 for k, v in sorted(freqs.items())},
                gated_pull=pull,
                lean_locked_phase_deg=float(lk["phase_deg"]), lean_locked=bool(lk["locked"]),
                lean_runs=runs.count, lean_ns=runs.sim_ns, lean_step_s=runs.t_step,
                loop_step_s=loop_step, step_offset_hz=float(step_offset))


def check_preset(f_free: float, preset: int, code: int, freqs: dict,
                 step_offset: float = 0.0, bracket: int | None = None) -> dict:
    """The preset code's free-running frequency in the closed loop's own deck (before the clock
    starts) against the lean deck's codes: it must lie one bank step from the band-search
    code's frequency, on the side the preset names (-1: the next faster code, +1: the next
    slower one), within half a step of f(code) - preset * step + step_offset, where step =
    f(c) - f(c + 1) of the search's bracket c (bracket; code itself when None) and
    step_offset the lean deck's own difference at the preset code between the closed loop's
    step and its own (lean_measure); and on that side of the clock (-1 above it, +1 below),
    judged on the lean deck's frequency at its own step, f_free - step_offset. freqs: code ->
    Hz from the lean deck, holding the band-search code and the bracket's two codes. Raises
    BenchError otherwise."""
    b = code if bracket is None else bracket
    if preset not in (-1, 1):
        raise BenchError(f"preset {preset}: the check knows one step either side only")
    if code not in freqs or b not in freqs or b + 1 not in freqs:
        raise BenchError(f"the lean deck did not measure codes {sorted({code, b, b + 1})}: the "
                         "preset can't be checked")
    step = freqs[b] - freqs[b + 1]
    if not step > 0:
        raise BenchError(f"codes {b} and {b + 1} give a step of {step / 1e6:.1f} MHz")
    if not math.isfinite(step_offset) or abs(step_offset) > 0.5 * step:
        raise BenchError(f"a step offset of {step_offset / 1e6:+.2f} MHz between the two decks' "
                         f"steps is not under half a bank step ({step / 2e6:.1f} MHz)")
    want = freqs[code] - preset * step + step_offset
    rec = dict(f_free_ghz=f_free / 1e9, expected_ghz=want / 1e9, step_mhz=step / 1e6,
               step_offset_mhz=step_offset / 1e6, off_steps=(f_free - want) / step)
    if abs(f_free - want) > 0.5 * step:
        raise BenchError(f"the preset code runs free at {f_free / 1e9:.4f} GHz, "
                         f"{rec['off_steps']:+.2f} steps from the {want / 1e9:.4f} GHz of one step "
                         f"{'above' if preset < 0 else 'below'} the band-search code {code}")
    if (f_free - step_offset - F_REF) * preset >= 0:
        raise BenchError(f"the preset code runs free at {f_free / 1e9:.4f} GHz "
                         f"({(f_free - step_offset) / 1e9:.4f} GHz at the lean deck's step), on "
                         f"the wrong side of the {F_REF / 1e9:.1f} GHz clock for preset {preset:+d}")
    return rec


# ---------------------------------------------------------------------------------------------
# step 2: the closed loop

def clock_lines(phase_deg: float) -> str:
    """The incoming clock, each side the specification's trapezoid to its 5th harmonic
    (bank.clock_sines: 250 mV peak a side about 0.8 V, 24.5 ps 20-80 % edges, no corners),
    running from time 0 with its phase there phase_deg: its rising zero crossings (of the
    differential source) fall at (n - phase_deg / 360) / F_REF."""
    lines = []
    for side in ("p", "n"):
        sines = bank.clock_sines(F_REF, side, 1.0, phase_deg)
        nodes = ["0"] + [f"src_{side}_{k}" for k in range(1, len(sines))] + [f"src_{side}"]
        for (suffix, args), a, b in zip(sines, nodes[:-1], nodes[1:]):
            lines.append(f"vref_{side}{suffix} {b} {a} sin({args})")
    return "\n".join(lines)


def logic_lines(vvp: Path, vdd: float, inverted: set[str]) -> str:
    """d_cosim lines of the logic; each code net driven by a kit cell on the logic's rail vddl
    (analog/iresclk_top.spice) from its logic output, an inverter for the nets in `inverted`
    (whose bits lock_preset inverts), else a buffer. The reset: a pulse low just after time 0 (the logic needs an
    event), held low until the bench alters vrel to vdd (the release), through 1 kohm."""
    outs = [(port, f"{net}_l") for port, net in loop.CODE_OUTPUTS] + loop.FLAG_OUTPUTS
    text = cosim.instance("ctl", vvp, loop.LOGIC_INPUTS, outs, vdd)
    text += "\n".join(f"xdrv_{net} {net} {net}_l vddl vss "
                      f"{'sg13g2_inv_1' if net in inverted else 'sg13g2_buf_1'}"
                      for _, net in loop.CODE_OUTPUTS)
    text += "\n* bench inputs of the logic: reset through 1 kohm, SPI idle (chip select high)\n"
    text += "vrst rst_a 0 pwl(0 {vdd} 10p {vdd} 20p 0)\nvrel rst_src rst_a dc 0\n"
    text += "rrst rst_src rst_n 1k\n"
    text += "xtie_csn spi_csn vddd vss sg13g2_tiehi\nxtie_sclk spi_sclk vddd vss sg13g2_tielo\n"
    text += "xtie_mosi spi_mosi vddd vss sg13g2_tielo\n"
    return text


def op_values(preset_code: int, amp_code: int) -> dict:
    """The code nets' values in the logic's WAIT_INJ state with the preset (bias on, the
    preset bank code, the amplitude and injection codes, injection and monitor off): the
    values that lock_preset (PRESET_AT_OP = 1) holds from the operating point on; qinj the mode
    that signoff asks for ($SIGNOFF_QINJ)."""
    vals = {"bias_en": 1, "inj_en": 0, "qmon_swap": 0, "qmon_en": 0, "qinj": int(spice.qinj())}
    vals.update(code_bits(preset_code, 5, "b"))
    vals.update(code_bits(amp_code, 6, "a"))
    vals.update(code_bits(RESET_INJ, 6, "g"))
    vals.update(code_bits(0, 6, "m"))
    return vals


def free_period(t, v_osc) -> float:
    """The free-running oscillator's period from its last ten periods in the waveform."""
    tc = measure.crossings(t, v_osc, 0.0, rising=True)
    tc = tc[tc <= t[-1]]
    if tc.size < 12:
        raise measure.MeasureError(f"{tc.size} oscillator crossings before {t[-1] * 1e9:.2f} ns")
    per = float(np.mean(np.diff(tc[-11:])))
    if not 0.8 / F_REF < per < 1.25 / F_REF:
        raise measure.MeasureError(f"oscillator period {per * 1e12:.1f} ps: not running near 7 GHz")
    return per


def wrap180(x: float) -> float:
    return (x + 180.0) % 360.0 - 180.0


def predicted_error(t, v_osc, t_en: float, clock_phase: float, phi_lock: float) -> dict:
    """The starting error that enable at t_en would give: the oscillator's rising crossings,
    extrapolated from its last ten periods to the last one before t_en, t_x, lag the clock
    (running from time 0 with phase clock_phase) by (360 F_REF t_x + clock_phase) mod 360
    degrees; less the locked phase phi_lock, wrapped to -180 .. 180."""
    per = free_period(t, v_osc)
    tc = measure.crossings(t, v_osc, 0.0, rising=True)
    tc = tc[tc <= t[-1]]
    t_x = tc[-1] + math.floor((t_en - tc[-1]) / per) * per
    lag = (360.0 * F_REF * t_x + clock_phase) % 360.0
    return dict(t_x=float(t_x), lag_deg=float(lag), error_deg=float(wrap180(lag - phi_lock)),
                period_s=per)


def in_aim(err: float) -> bool:
    return AIM[0] <= abs(err) <= AIM[1]


def reaimed_phase(t_x: float, phi_lock: float, target: float = TARGET_ERROR) -> float:
    """The clock's phase at time 0 that puts the oscillator's crossing t_x target degrees
    from its locked phase phi_lock (the oscillator runs the same up to there whatever the
    clock's phase, but for the gated pair's pull)."""
    return (phi_lock + target - 360.0 * F_REF * t_x) % 360.0


class Reaim(RuntimeError):
    """No clk_ctl edge within WAIT_EDGES of the first gives a predicted starting error inside
    AIM: the run is made again from time 0 with the clock's phase set (clock_phase)."""

    def __init__(self, msg: str, clock_phase: float, record: dict):
        super().__init__(msg)
        self.clock_phase = clock_phase
        self.record = record


class EnableOffCount(RuntimeError):
    """The clk_ctl edge after the reset's release did not come 64 oscillator periods after
    the edge it was released on: the aim is off, the run must be made again."""


def start_edge(t, clk, v_osc, vdd: float, min_periods: int = MIN_RUN_PERIODS) -> float | None:
    """The first clk_ctl rising edge with at least min_periods oscillator periods (rising
    crossings) before it; None while there is none yet. The reset is released after it, and
    injection enable is aimed one clk_ctl period (64 oscillator periods) later."""
    edges = measure.crossings(t, clk, vdd / 2, rising=True)
    tc = measure.crossings(t, v_osc, 0.0, rising=True)
    for e in edges[edges > 0.05e-9]:
        if np.count_nonzero(tc < e) >= min_periods + 1:
            return float(e)
    return None


def enable_on_count(t, clk, vdd: float, t_release: float, t_en_aim: float, per: float,
                    tol: float = 0.01) -> float:
    """The first clk_ctl rising edge after t_release, the one that enables injection; raises
    EnableOffCount when it is more than tol of a clk_ctl period (64 per) from t_en_aim, or
    has not come within that of it, and MeasureError when the waveform does not reach there."""
    if t[-1] < t_en_aim + tol * 64 * per:
        raise measure.MeasureError(f"the look at {t[-1] * 1e9:.3f} ns is before the expected "
                                   f"enable at {t_en_aim * 1e9:.3f} ns")
    edges = measure.crossings(t, clk, vdd / 2, rising=True)
    edges = edges[edges > t_release]
    if edges.size == 0 or abs(edges[0] - t_en_aim) > tol * 64 * per:
        got = "none" if edges.size == 0 else f"{edges[0] * 1e9:.3f} ns"
        raise EnableOffCount(f"the clk_ctl edge after the release came at {got}, not at "
                             f"{t_en_aim * 1e9:.3f} ns (64 oscillator periods after the edge "
                             f"it was released on)")
    return float(edges[0])


def regular_edge(t, clk, v_osc, vdd: float, tol: float = 0.01) -> float | None:
    """The first clk_ctl rising edge that follows the one before it by 64 oscillator periods
    (within tol): from there on the chain divides regularly, and the next edge comes 64
    periods later. The chain's first edges after the operating point need not be regular (at
    slow the first came 2.6 ns off the period that followed). None while there is no such
    pair of edges yet."""
    edges = measure.crossings(t, clk, vdd / 2, rising=True)
    edges = edges[edges > 0.05e-9]
    tc = measure.crossings(t, v_osc, 0.0, rising=True)
    for e0, e1 in zip(edges[:-1], edges[1:]):
        inside = tc[(tc > e0) & (tc <= e1)]
        if inside.size < 32:
            continue
        per = float(np.mean(np.diff(inside)))
        if abs((e1 - e0) / (64 * per) - 1) <= tol:
            return float(e1)
    return None


def flag_record(t, flag, t_start: float, period: float, threshold: float) -> dict:
    """The lock flag after t_start: up (it rose), t_rise (its first rise), cycles_to_flag
    (ceil of (t_rise - t_start) / period: the cycle in which it rose), fell (it fell again
    after that rise), held (cycles from the rise to the end, while it has not fallen). Raises
    MeasureError when the flag is already high at t_start (a flag that never rose after
    enable says nothing of the lock) or the waveform is garbled."""
    t = np.asarray(t, dtype=float)
    f = np.asarray(flag, dtype=float)
    if t.size < 2 or t.size != f.size:
        raise measure.MeasureError("flag waveform: too short or of another length than its time")
    if not t[0] <= t_start <= t[-1]:
        raise measure.MeasureError(f"start {t_start:.3e} s is outside the waveform")
    if np.interp(t_start, t, f) > threshold:
        raise measure.MeasureError("the lock flag is already high at injection enable")
    rises = measure.crossings(t, f, threshold, rising=True)
    rises = rises[rises > t_start]
    if rises.size == 0:
        return dict(up=False, t_rise=None, cycles_to_flag=None, fell=False, held=0.0)
    t_rise = float(rises[0])
    falls = measure.crossings(t, f, threshold, rising=False)
    fell = bool(np.any(falls > t_rise))
    return dict(up=True, t_rise=t_rise,
                cycles_to_flag=max(0, int(np.ceil((t_rise - t_start) / period - 1e-9))),
                fell=fell, held=0.0 if fell else float((t[-1] - t_rise) / period))


def run_state(w: dict, vdd: float) -> dict:
    """Where a run stands: its enable, whole cycles since, settled (with HOLD to spare), the
    flag (up now, held FLAG_HOLD cycles, fell after rising)."""
    t = w["time"]
    try:
        t_en = measure.rise_time_of(t, w["v(inj_en)"], vdd / 2)
    except measure.MeasureError:
        return dict(t_en=None, cycles=0, settled=False, settle_cycle=None, flag_up=False,
                    flag_rose=False, flag_held=False, flag_fell=False)
    n = int(math.floor((t[-1] - t_en) / T_CMP + 1e-9))
    settled, settle_cycle = False, None
    if n >= HOLD + 1:
        try:
            phase = measure.phase_per_cycle(t, w["v(i_p)"] - w["v(i_n)"], ref_rises(w), t_en, T_CMP, n)
            settle_cycle = measure.cycles_to_settle(phase, TOL_DEG, HOLD, FINAL)
            settled = True
        except measure.MeasureError:
            settled = False
    fl = flag_record(t, w["v(lock)"], t_en, T_CMP, vdd / 2)
    return dict(t_en=t_en, cycles=n, settled=settled, settle_cycle=settle_cycle,
                flag_up=bool(w["v(lock)"][-1] > vdd / 2), flag_rose=fl["up"],
                flag_held=fl["up"] and not fl["fell"] and fl["held"] >= FLAG_HOLD,
                flag_fell=fl["fell"])


def past_limit(state: dict) -> str | None:
    """Why the run can no longer meet the lock rows (None while it still can): the flag has
    not risen in LIMIT whole cycles after enable (a rise now comes in cycle LIMIT + 1 or
    later), or LIMIT + HOLD cycles have run and the phase has not settled by cycle LIMIT."""
    if state["cycles"] >= LIMIT and not state["flag_rose"]:
        return f"the lock flag had not risen {state['cycles']} cycles after enable (the rows' bound {LIMIT})"
    if state["cycles"] >= LIMIT + HOLD and not (state["settled"] and state["settle_cycle"] <= LIMIT):
        got = (f"settled from cycle {state['settle_cycle']}" if state["settled"]
               else "not settled")
        return (f"the phase was {got} {state['cycles']} cycles after enable (the rows' bound "
                f"{LIMIT}, with {HOLD} cycles held)")
    return None


def should_stop(state: dict) -> bool:
    """Stop at N_BOUND cycles, once the phase has settled (HOLD to spare) with the flag held
    FLAG_HOLD cycles, at once when the flag has fallen after rising (a false lock), or once
    the run can no longer meet the lock rows (past_limit): such a run has failed, and prints
    no figure."""
    return (state["cycles"] >= N_BOUND or state["flag_fell"]
            or (state["settled"] and state["flag_held"]) or past_limit(state) is not None)


def ref_rises(w: dict) -> np.ndarray:
    return measure.crossings(w["time"], w["v(ref_p)"] - w["v(ref_n)"], 0.0, rising=True)


def closed_loop(workdir: Path, tag: str, preset_code: int, amp_code: int, vdd: float,
                phi_lock: float, clock_phase: float = 0.0,
                behavioural: frozenset = frozenset(), check=None,
                release: str = "first", h_step: float = 1.0 / F_REF / STEPS_PER_PERIOD
                ) -> tuple[dict, dict]:
    """One closed-loop run in a pipe-mode session (step 2 of the module text); returns its
    waveforms and a record of its stops. The incoming clock runs from time 0 with its phase
    there clock_phase. release: the reset is released after the chain's first clk_ctl edge on
    a running oscillator ("first", start_edge) or after its first regular edge ("regular",
    regular_edge), or after one of the WAIT_EDGES edges that follow, the first whose
    predicted starting error lies inside AIM; raises Reaim when none does, EnableOffCount
    when an edge comes off the chain's count (a waited-for edge, or the enabling one).
    behavioural: blocks taken from benches/behavioural/ in the closed loop (the bring-up of
    benches/bringup.py; the lean deck stays transistors). check(f_free): called with the
    preset code's free-running frequency in this deck, at the release (check_preset; it
    raises to end the run there)."""
    if release not in ("first", "regular"):
        raise BenchError(f"release {release!r}: 'first' or 'regular'")
    run_dir = Path(workdir) / tag
    vvp = cosim.build(run_dir, "lock_preset", [spice.ROOT / s for s in RTL],
                      params=dict(PRESET_BANK=preset_code, PRESET_AMP=amp_code,
                                  PRESET_INJ=RESET_INJ, PRESET_QINJ=int(spice.qinj()),
                                  INJ_WAIT=INJ_WAIT, PRESET_AT_OP=1,
                                  SYNC_AT_RELEASE=1))
    inverted = {net for net, bit in op_values(preset_code, amp_code).items() if bit}
    t_max = T_FIRST_MAX + (N_BOUND + 4 + 2 * (WAIT_EDGES + 1)) * T_CMP
    dt_load, load_rows = loop.read_logic_current()
    last = None
    for solver in loop.SOLVERS:
        deck = loop.deck(run_dir, vvp=vvp, cosim_lines=logic_lines(vvp, vdd, inverted),
                         t_stop=t_max, clock=clock_lines(clock_phase),
                         extra=KICK + "\n" + loop.logic_load_lines(load_rows), saves=SAVES,
                         solver=solver, analysis=False, behavioural=set(behavioural))
        sess = bank.Session(run_dir, deck, "loop", timeout_s=4 * 3600)
        try:
            sess.cmd("save " + " ".join(SAVES))
            sess.cmd(f"stop when time > {T_FIRST_STEP:.6e}")
            sess.cmd(f"tran {h_step:.4e} {t_max:.6e} 0 {h_step:.4e}")
            break
        except spice.SimulationError as exc:
            sess.close()
            msg = str(exc).lower()
            if "op failed" not in msg and "initial timepoint" not in msg:
                raise
            last = exc
    else:
        raise spice.SimulationError(f"no operating point with any of {loop.SOLVERS}: {last}")
    rec = dict(solver=solver, stops=[], clock_phase_deg=float(clock_phase), h_step_s=h_step,
               predictions=[])
    wave = run_dir / "wave.txt"

    def look() -> dict:
        if wave.exists():
            wave.unlink()
        sess.cmd(f"wrdata {wave.name} " + " ".join(SAVES))
        w = measure.read_wrdata(wave, SAVES)
        rec["stops"].append(float(w["time"][-1]))
        return w

    def go_to(t_next: float) -> None:
        sess.cmd(f"delete all\nstop when time > {t_next:.6e}\nresume")

    try:
        # the clk_ctl edge the reset is released on (the reset held, the clock running)
        edge_of = start_edge if release == "first" else regular_edge
        while True:
            w = look()
            t = w["time"]
            t_edge = edge_of(t, w["v(clk_ctl)"], w["v(i_p)"] - w["v(i_n)"], vdd)
            if t_edge is not None:
                break
            if t[-1] >= T_FIRST_MAX:
                raise BenchError(f"no {'' if release == 'first' else 'regular '}clk_ctl edge in "
                                 f"{T_FIRST_MAX * 1e9:.0f} ns: the chain did not start")
            go_to(t[-1] + T_FIRST_STEP)
        v_osc = w["v(i_p)"] - w["v(i_n)"]
        per = free_period(t, v_osc)
        rec.update(release=release, t_first_edge_ns=t_edge * 1e9, f_free_preset_hz=1.0 / per)
        if check is not None:
            rec["preset_check"] = check(rec["f_free_preset_hz"])
        # the edges that may release the reset: the first and the WAIT_EDGES after it
        ahead = [predicted_error(t, v_osc, t_edge + (k + 1) * 64 * per, clock_phase, phi_lock)
                 for k in range(WAIT_EDGES + 1)]
        rec["predictions"] = [dict(edge=k, error_deg=p["error_deg"]) for k, p in enumerate(ahead)]
        if not any(in_aim(p["error_deg"]) for p in ahead):
            new = reaimed_phase(ahead[0]["t_x"], phi_lock)
            raise Reaim(f"predicted starting errors {[round(float(p['error_deg']), 1) for p in ahead]} "
                        f"deg on the first {WAIT_EDGES + 1} clk_ctl edges, none inside {AIM}: "
                        f"made again with the clock's phase at time 0 at {new:.1f} deg", new, rec)
        waited = 0
        while True:
            pred = predicted_error(t, v_osc, t_edge + 64 * per, clock_phase, phi_lock)
            if in_aim(pred["error_deg"]) or waited == WAIT_EDGES:
                break
            # wait for the next edge: it must come on the chain's count
            t_next, w = enable_on_count_after(go_to, look, vdd, t_edge, per)
            t, v_osc = w["time"], w["v(i_p)"] - w["v(i_n)"]
            t_edge, waited = t_next, waited + 1
            per = free_period(t, v_osc)
        if not in_aim(pred["error_deg"]):
            new = reaimed_phase(pred["t_x"], phi_lock)
            raise Reaim(f"predicted starting error {pred['error_deg']:.1f} deg at the clk_ctl "
                        f"edge the release waited for, outside {AIM}: made again with the "
                        f"clock's phase at time 0 at {new:.1f} deg", new, rec)
        t_en_aim = t_edge + 64 * per
        # release: the reset goes high now, injection enables on the next clk_ctl edge, and
        # the logic's load model starts on that edge
        sess.cmd(f"alter vrel dc = {vdd:g}")
        for k in range(0, len(load_rows), 50):
            sess.cmd("\n".join(loop.logic_load_alters(t_en_aim, vdd, dt_load, load_rows)[k:k + 50]))
        t_rel = float(t[-1])
        rec.update(t_release_edge_ns=t_edge * 1e9, edges_waited=waited, t_release_ns=t_rel * 1e9,
                   t_enable_aimed_ns=t_en_aim * 1e9, t_logic_load_ns=t_en_aim * 1e9,
                   logic_load_mean_a=float(np.mean(load_rows)),
                   predicted_error_deg=pred["error_deg"], predicted_lag_deg=pred["lag_deg"])
        log(f"lock: {tag}: {release} clk_ctl edge {rec['t_first_edge_ns']:.3f} ns, released after "
            f"the edge at {t_edge * 1e9:.3f} ns ({waited} waited), at {t_rel * 1e9:.3f} ns; clock "
            f"phase at 0 {clock_phase:.1f} deg; predicted starting error {pred['error_deg']:.1f} "
            f"deg; enable expected at {t_en_aim * 1e9:.3f} ns")
        # the enabling edge must come on the chain's count, whatever the release rule
        go_to(t_en_aim + 0.25 * T_CMP)
        w = look()
        rec["t_enable_edge_ns"] = 1e9 * enable_on_count(w["time"], w["v(clk_ctl)"], vdd, t_rel,
                                                        t_en_aim, per)
        t_next = t_en_aim + (HOLD + 1) * T_CMP + 0.05 * T_CMP
        while True:
            go_to(t_next)
            w = look()
            st = run_state(w, vdd)
            log(f"lock: {tag}: {w['time'][-1] * 1e9:.2f} ns, {st['cycles']} cycles after enable, "
                f"settled {st['settled']}, flag {'up' if st['flag_up'] else 'low'}")
            if st["t_en"] is None:
                if w["time"][-1] > t_en_aim + 2 * T_CMP:
                    raise BenchError(f"injection did not enable by {w['time'][-1] * 1e9:.1f} ns "
                                     f"(expected at {t_en_aim * 1e9:.2f} ns)")
                t_next = w["time"][-1] + CHUNK * T_CMP
                continue
            if should_stop(st):
                why = past_limit(st)
                if why:
                    log(f"lock: {tag}: stopped: {why}: the run has failed")
                break
            t_next = st["t_en"] + (min(st["cycles"] + CHUNK, N_BOUND) + 0.05) * T_CMP
    finally:
        sess.close()
    rec["t_end_ns"] = float(w["time"][-1]) * 1e9
    return w, rec


def enable_on_count_after(go_to, look, vdd: float, t_edge: float, per: float) -> tuple[float, dict]:
    """Runs on past the clk_ctl edge that should follow t_edge 64 oscillator periods later;
    returns that edge and the waveforms (EnableOffCount when it comes off the count)."""
    t_aim = t_edge + 64 * per
    go_to(t_aim + 0.05 * T_CMP)
    w = look()
    return enable_on_count(w["time"], w["v(clk_ctl)"], vdd, t_edge + 0.5 * 64 * per, t_aim,
                           per), w


# ---------------------------------------------------------------------------------------------
# measurements (known-answer tests in tests/test_lock_bench.py)

def phase_at(t, v_osc, t_ref, t_at: float) -> float:
    """Oscillator phase (degrees, 0..360, positive = lags) against the incoming clock, from
    the last three oscillator rising crossings before t_at."""
    t_osc = measure.crossings(t, v_osc, 0.0, rising=True)
    t_osc = t_osc[(t_osc < t_at) & (t_osc > t_ref[0])][-3:]
    if t_osc.size < 3:
        raise measure.MeasureError(f"fewer than three oscillator crossings before {t_at*1e9:.2f} ns")
    k = np.searchsorted(t_ref, t_osc, side="right") - 1
    return math.degrees(np.angle(np.mean(np.exp(2j * np.pi * (t_osc - t_ref[k]) / (t_ref[k + 1] - t_ref[k]))))) % 360.0


def window(t, v, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The samples in [t0, t1], with both ends interpolated in."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size or np.any(np.diff(t) < 0):
        raise measure.MeasureError("waveform: too short, of another length or not in time order")
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise measure.MeasureError(f"window [{t0:.4e}, {t1:.4e}] s is not inside the waveform")
    t1 = min(t1, t[-1])
    sel = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[sel], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[sel], [np.interp(t1, t, v)]))
    return tw, vw


def spur_dbc(t, v, t0: float, t1: float, f_c: float = F_REF, f_m: float = F_CMP) -> dict:
    """The larger sideband at f_c -+ f_m against the carrier at f_c, in dBc, over [t0, t1],
    which must hold a whole number (at least TAIL_MIN) of periods of f_m: then the carrier
    and both sidebands fall on bins of the window, and the Hann window takes no carrier into
    the sidebands (measure.sidebands, the windowed Fourier integral of the samples as they
    are)."""
    s = measure.sidebands(t, v, t0, t1, f_c, f_m, min_periods=TAIL_MIN)
    return dict(spur_dbc=s["worst_dbc"], lower_dbc=s["lower_dbc"], upper_dbc=s["upper_dbc"],
                carrier_v=s["carrier_v"], cycles=s["periods"])


def supply_power(w: dict, vdd: float, t0: float, t1: float) -> float:
    """Mean power (W) that the supply sources deliver over [t0, t1]: vdd times the current
    out of each source's + terminal (ngspice's i(v) is the current into it), summed."""
    if (t1 - t0) * F_CMP < POWER_MIN - 1e-6:
        raise measure.MeasureError(f"power window of {(t1 - t0) * F_CMP:.2f} cycles: under {POWER_MIN}")
    total = 0.0
    for s in loop.SUPPLY_SOURCES:
        key = f"i({s})"
        if key not in w:
            raise measure.MeasureError(f"no supply current {key}")
        tw, iw = window(w["time"], w[key], t0, t1)
        total += -vdd * np.trapezoid(iw, tw) / (t1 - t0)
    if not total > 0:
        raise measure.MeasureError(f"supply power {total * 1e3:.3f} mW: the supplies deliver nothing")
    return float(total)


def load_power(w: dict, t0: float, t1: float) -> float:
    """Mean power (W) that the logic's load model took over [t0, t1]: the run's own current
    through its meter, i(vlgm) (benches/loop.py, LOAD_METER), times the voltage between the
    logic's rail vddl and vss."""
    key = f"i({loop.LOAD_METER})"
    for k in (key, "v(vddl)", "v(vss)"):
        if k not in w:
            raise measure.MeasureError(f"no {k}: the load model's power can't be taken out")
    tw, pw = window(w["time"], (w["v(vddl)"] - w["v(vss)"]) * w[key], t0, t1)
    return float(np.trapezoid(pw, tw) / (t1 - t0))


def analyse(w: dict, vdd: float) -> dict:
    """The run's figures and its verdicts. settled_ok: the phase settled with HOLD cycles to
    spare (every cycle from cycles_to_lock on a locked one: coherent, 32 oscillator periods,
    within TOL_DEG); flag_ok: the flag rose after enable, did not fall, and was held at least
    FLAG_HOLD cycles; false_lock: it rose before the phase had settled (before cycles_to_lock)
    or fell again. good: settled, the flag held, no false lock; only a good run has figures
    (cycles_to_lock, cycles_to_flag and the tail's spur, power and quadrature); the others
    are None. total_mw leaves out the power that the logic's load model took, read from the
    run's own current through its meter (load_power; it is the logic's, row logic_power)."""
    t = w["time"]
    t_en = measure.rise_time_of(t, w["v(inj_en)"], vdd / 2)
    n = int(math.floor((t[-1] - t_en) / T_CMP + 1e-9))
    if n < 1:
        raise measure.MeasureError(f"injection enabled at {t_en * 1e9:.2f} ns leaves no whole cycle")
    v_osc = w["v(i_p)"] - w["v(i_n)"]
    t_ref = ref_rises(w)
    phase = measure.phase_per_cycle(t, v_osc, t_ref, t_en, T_CMP, n)
    settled = float(np.mean(phase[-FINAL:]))
    start_error = (phase_at(t, v_osc, t_ref, t_en) - settled + 180.0) % 360.0 - 180.0
    try:
        c_lock = measure.cycles_to_settle(phase, TOL_DEG, HOLD, FINAL)
        settled_ok = True
    except measure.MeasureError:
        c_lock, settled_ok = None, False
    fl = flag_record(t, w["v(lock)"], t_en, T_CMP, vdd / 2)
    false_lock = fl["up"] and (fl["fell"] or (settled_ok and fl["t_rise"] < t_en + c_lock * T_CMP))
    flag_ok = fl["up"] and not fl["fell"] and fl["held"] >= FLAG_HOLD
    good = settled_ok and flag_ok and not false_lock
    ph = osc_ph_record(w, vdd, t_en, fl["t_rise"] if fl["up"] else None)
    if good and ph["holds"] is False:
        good = False
    code = sum(int(w[f"v(b{i})"][-1] > vdd / 2) << i for i in range(5))
    a = dict(t_en=t_en, cycles=n, phase=phase, settled=settled, start_error=start_error, osc_ph=ph,
             monitor=monitor_record(w, vdd),
             settled_ok=settled_ok, settle_cycle=c_lock, flag=fl, flag_ok=flag_ok,
             false_lock=false_lock, good=good,
             cycles_to_lock=c_lock if good else None,
             cycles_to_flag=fl["cycles_to_flag"] if good else None,
             incoherent_cycles=[int(k) for k in np.nonzero(~phase.ok)[0]],
             bank_code_end=code, tail=None)
    if good:
        t0, t1 = t_en + c_lock * T_CMP, t_en + n * T_CMP
        sp = spur_dbc(t, w[FAR_TAPS["i_p"]], t0, t1)
        spd = spur_dbc(t, w[FAR_TAPS["i_p"]] - w[FAR_TAPS["i_n"]], t0, t1)
        q = measure.neighbour_phase_errors(t, {k: w[v] for k, v in FAR_TAPS.items()}, t0, t1)
        p_all = supply_power(w, vdd, t0, t1)
        p_load = load_power(w, t0, t1)
        # the +-109.375 MHz sidebands (clk_ctl, the logic's clock): a diagnostic, over the
        # longest even number of the tail's cycles, ending at its end
        n_half = 2 * ((n - c_lock) // 2)
        hb = measure.sidebands(t, w[FAR_TAPS["i_p"]], t1 - n_half * T_CMP, t1, F_REF, F_CMP / 2)
        a["tail"] = dict(t0_ns=t0 * 1e9, t1_ns=t1 * 1e9, cycles=n - c_lock,
                         half_rate_dbc=hb["worst_dbc"], half_rate_lower_dbc=hb["lower_dbc"],
                         half_rate_upper_dbc=hb["upper_dbc"], half_rate_cycles=n_half,
                         **chain_offset(w, vdd, t0, t1),
                         spur_dbc=sp["spur_dbc"], spur_lower_dbc=sp["lower_dbc"],
                         spur_upper_dbc=sp["upper_dbc"], spur_differential_dbc=spd["spur_dbc"],
                         total_mw=(p_all - p_load) * 1e3, supplies_mw=p_all * 1e3,
                         logic_load_mw=p_load * 1e3,
                         quadrature_errors_deg=[float(x) for x in q],
                         quadrature_error_deg=float(np.max(np.abs(q))))
    return a


def chain_offset(w: dict, vdd: float, t0: float, t1: float) -> dict:
    """The locked fb-to-ref edge offset over [t0, t1] (measure.edge_offset: ref's rising
    edge to fb's, at vdd/2), in ps, with its spread; a diagnostic: when it can't be measured
    the reason is recorded instead (fb_after_ref_error) and no offset."""
    try:
        e = measure.edge_offset(w["time"], w["v(xana.ref)"], w["v(xana.fb)"], vdd / 2, t0, t1,
                                T_CMP)
    except (KeyError, measure.MeasureError) as exc:
        return dict(fb_after_ref_ps=None, fb_after_ref_error=str(exc))
    return dict(fb_after_ref_ps=e["offset_s"] * 1e12, fb_after_ref_spread_ps=e["spread_s"] * 1e12,
                fb_after_ref_edges=e["edges"])


def monitor_record(w: dict, vdd: float) -> dict:
    """The monitor's enable and its gated comparator clock over the whole run: their rising
    and falling crossings of vdd/2 and their levels at the end (the logic's qmon_ctrl starts
    a reading only when the SPI asks for one)."""
    out = {}
    for key, name in (("v(qmon_en)", "qmon_en"), ("v(xana.qmon_clk)", "qmon_clk")):
        if key not in w:
            out[name] = None             # a run made before the net was saved
            continue
        v = w[key]
        out[name] = dict(rises=int(measure.crossings(w["time"], v, vdd / 2, True).size),
                         falls=int(measure.crossings(w["time"], v, vdd / 2, False).size),
                         high_at_end=bool(v[-1] > vdd / 2))
    return out


def osc_ph_record(w: dict, vdd: float, t_en: float, t_flag: float | None) -> dict:
    """The phase sampler's code (osc_ph) as the logic's input register took it, one a clk_ctl
    cycle from injection enable: codes, and over those from the flag's rise on (the locked
    loop) the Gray walk of measure.code_travel, which must hold (one value, or a dither
    between two neighbours)."""
    codes = measure.sampled_codes(w["time"], w["v(clk_ctl)"], w["v(osc_ph0)"], w["v(osc_ph1)"],
                                  vdd / 2, t_from=t_en)
    if not codes:
        raise measure.MeasureError("no clk_ctl edge after enable to read osc_ph on")
    rec = dict(codes=[c for _, c in codes], times_ns=[t * 1e9 for t, _ in codes])
    locked = [c for t, c in codes if t_flag is not None and t > t_flag]
    if locked:
        tr = measure.code_travel(locked)
        rec.update(locked_codes=len(locked), locked_span=tr["span"], locked_jumps=tr["jumps"],
                   holds=tr["holds"])
    else:
        rec.update(locked_codes=0, locked_span=None, locked_jumps=None, holds=None)
    return rec


def verdict(a: dict) -> str | None:
    """Why a run has no figures (None for a good run)."""
    if a["good"]:
        return None
    if a["false_lock"]:
        fl = a["flag"]
        if fl["fell"]:
            return (f"false lock: the lock flag rose in cycle {fl['cycles_to_flag']} and fell "
                    "again")
        return (f"false lock: the lock flag rose in cycle {fl['cycles_to_flag']}, before the "
                f"phase had settled (cycle {a['settle_cycle']})")
    if not a["settled_ok"]:
        fl = a["flag"]
        up = (f"; the lock flag rose in cycle {fl['cycles_to_flag']} on a phase that had not "
              "settled" if fl["up"] else "")
        return (f"the phase did not settle with {HOLD} cycles to spare in {a['cycles']} cycles "
                f"(stopped past the rows' bound of {LIMIT}, or at N_BOUND {N_BOUND}; cycles not "
                f"locked ones: {a['incoherent_cycles']}){up}")
    fl = a["flag"]
    if not fl["up"]:
        return (f"the lock flag did not rise in {a['cycles']} cycles (stopped past the rows' "
                f"bound of {LIMIT}, or at N_BOUND {N_BOUND})")
    if a["flag_ok"] and a["osc_ph"]["holds"] is False:
        return (f"the phase sampler's code moved after the flag rose (span "
                f"{a['osc_ph']['locked_span']} states, {a['osc_ph']['locked_jumps']} jumps of 2): "
                "a locked loop's code holds")
    return (f"the lock flag rose in cycle {fl['cycles_to_flag']} and was held {fl['held']:.1f} "
            f"cycles, under {FLAG_HOLD}, when the run ended at {a['cycles']} cycles")


def on_count(run, release: str, tag: str):
    """run(release) for a closed-loop run; when the release on the chain's first edge finds
    an edge off the count (EnableOffCount), the run is made once more, released after a
    regular edge. Returns run's result and the release rule it took; an edge off the count
    under the regular rule is an error (BenchError)."""
    try:
        return run(release), release
    except EnableOffCount as exc:
        if release != "first":
            raise BenchError(str(exc)) from exc
        log(f"lock: {tag}: {exc}; made again, released after a regular edge")
    try:
        return run("regular"), "regular"
    except EnableOffCount as exc:
        raise BenchError(str(exc)) from exc


def aimed_run(run, tag: str, clock_phase: float, phi_lock: float, release: str):
    """run(tag, clock_phase, phi_lock, release) -> (w, rec), made again from time 0 with the
    clock's phase set when it raises Reaim, at most MAX_REAIMS times (then BenchError).
    Returns (w, rec, release, attempts): attempts records every try that was made again."""
    attempts = []
    for k in range(MAX_REAIMS + 1):
        name = tag if k == 0 else f"{tag}_reaim{k}"
        try:
            (w, rec), release = on_count(lambda rel: run(name, clock_phase, phi_lock, rel),
                                         release, name)
            rec["tag"] = name
            return w, rec, release, attempts
        except Reaim as exc:
            log(f"lock: {name}: {exc}")
            attempts.append(dict(tag=name, reason=str(exc), **exc.record))
            clock_phase = exc.clock_phase
    raise BenchError(f"{tag}: no start inside {AIM} after {MAX_REAIMS} runs made again with the "
                     "clock's phase set")


def retarget(clock_phase: float, phi_lock: float, predicted: float, got: float) -> tuple[float, float]:
    """The clock's phase at time 0 and the locked phase for a second run whose first started
    at `got` degrees (against its own settled phase) where `predicted` was aimed at: the
    locked phase corrected by the miss (the settled phase lay predicted - got degrees past
    phi_lock), and the clock's phase moved by the miss from TARGET_ERROR with got's sign, so
    that the same release edge predicts that target."""
    target = math.copysign(TARGET_ERROR, got if got != 0 else 1.0)
    return (clock_phase + target - got) % 360.0, (phi_lock + predicted - got) % 360.0


# ---------------------------------------------------------------------------------------------

def plot(w: dict, a: dict, path: Path, title: str, vdd: float) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w["time"]
    cyc = (t - a["t_en"]) / T_CMP
    code = sum((w[f"v(b{i})"] > vdd / 2).astype(int) << i for i in range(5))
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    k = np.arange(a["cycles"]) + 0.5
    ax[0].plot(k, a["phase"] - a["settled"], "o-", ms=3, label="per comparison cycle")
    ax[0].plot([0.0], [a["start_error"]], "s", color="C3", ms=5, label="at enable")
    ax[0].axhspan(-TOL_DEG, TOL_DEG, color="g", alpha=0.15, label="within 5 deg")
    if a["settle_cycle"] is not None:
        ax[0].axvline(a["settle_cycle"], color="k", ls="--", lw=0.8)
    ax[0].set_ylabel("I-tank phase\nvs settled (deg)")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[1].plot(cyc, code, drawstyle="steps-post")
    ax[1].set_ylim(code.min() - 2.5, code.max() + 2.5)
    ax[1].set_ylabel("bank code")
    ax[2].plot(cyc, w["v(lock)"], label="lock")
    ax[2].plot(cyc, w["v(inj_en)"], "--", label="inj_en")
    ax[2].set_ylabel("V")
    ax[2].set_xlabel("comparison cycles from injection enable (1 cycle = 4.571 ns)")
    ax[2].legend(loc="center right", fontsize=8)
    ax[2].set_xlim(-3, a["cycles"] + 1)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


def plot_title(corner: str, preset: int, preset_code: int, code: int, source: str,
               run: str) -> str:
    """The lock plot's title: what was simulated (spice.netlist_source's words) and the run."""
    return (f"iresclk closed loop, {source}, corner {corner}, preset {preset:+d} "
            f"(code {preset_code}, band search {code})\n{run}")


def replot(folder: Path, png: str | None, run_name: str | None = None) -> int:
    """The lock plot of a finished run (its summary and its last closed-loop waveforms); the
    title names the run as run_name (for example "sign-off run of 2eda9bd") and its folder."""
    if png is None:
        log("lock: --replot needs --plot")
        return 2
    try:
        s = json.loads((folder / "lock_summary.json").read_text())
        tag = s["runs"][-1]["tag"]
        try:
            w = measure.read_wrdata(folder / tag / "wave.txt", SAVES)
        except measure.MeasureError:
            w = measure.read_wrdata(folder / tag / "wave.txt", SAVES_BASE)
        vdd = spice.CORNERS[s["corner"]]["vdd"]
        a = analyse(w, vdd)
    except (OSError, KeyError, IndexError, ValueError, measure.MeasureError) as exc:
        log(f"lock: can't replot {folder}: {exc}")
        return 1
    if a["cycles_to_lock"] != s["cycles_to_lock"] or a["cycles_to_flag"] != s["cycles_to_flag"]:
        log(f"lock: {folder}: the waveforms do not give the summary's figures")
        return 1
    run = f"benches/lock.py, {run_name + ', ' if run_name else ''}run folder {folder.name}"
    plot(w, a, Path(png), plot_title(s["corner"], s["preset"], s["preset_code"],
                                     s["band_search_code"],
                                     spice.run_source(folder, s.get("source")), run), vdd)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--preset", default=None, help="codes off the band-search code (-1 or +1)")
    ap.add_argument("--workdir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--plot", default=None, help="write the lock plot (PNG) here")
    ap.add_argument("--code", type=int, default=None, help="skip the search: the band-search code")
    ap.add_argument("--amp", type=int, default=None, help="skip the amplitude search: its code")
    ap.add_argument("--behavioural", default="",
                    help="comma list of blocks taken as stand-ins in the closed loop (bring-up)")
    ap.add_argument("--replot", default=None,
                    help="no simulation: plot the last closed-loop run of this run folder (--plot)")
    ap.add_argument("--run-name", default=None,
                    help="the run named in the plot's title (e.g. \"sign-off run of 2eda9bd\")")
    ap.add_argument("--steps-per-period", type=int, default=None,
                    help=f"time steps a clock period in the closed loop (default $SIGNOFF_STEPS, "
                         f"else {STEPS_PER_PERIOD}; a convergence run takes twice that) and in "
                         f"the lean deck's closed-loop-step runs; the lean deck's frequencies "
                         f"take the larger of it and {LEAN_STEPS_PER_PERIOD}")
    args = ap.parse_args(argv)
    if args.steps_per_period is None:
        text = os.environ.get("SIGNOFF_STEPS", "").strip()
        try:
            args.steps_per_period = int(float(text)) if text else STEPS_PER_PERIOD
        except ValueError:
            log(f"lock: SIGNOFF_STEPS = {text!r} is not a number of steps")
            return 2
        if text and float(text) != args.steps_per_period:
            log(f"lock: SIGNOFF_STEPS = {text!r} is not a whole number of steps")
            return 2
    if args.replot is not None:
        return replot(Path(args.replot), args.plot, args.run_name)
    try:
        qinj = spice.qinj()
    except spice.SimulationError as error:
        log(f"lock: {error}")
        return 2
    log(f"lock: {'the quadrature-injection mode (qinj = 1)' if qinj else 'the base mode'}")
    preset = args.preset if args.preset is not None else os.environ.get("SIGNOFF_PRESET")
    if preset is None:
        log("lock: no preset given (--preset or $SIGNOFF_PRESET)")
        return 2
    try:
        preset = int(float(preset))
    except ValueError:
        log(f"lock: preset {preset!r} is not a whole number")
        return 2
    if args.code is not None and not 0 <= args.code <= 31:
        log(f"lock: code {args.code} is outside the bank's 0..31")
        return 2
    if args.amp is not None and not 0 <= args.amp <= 63:
        log(f"lock: amplitude code {args.amp} is outside 0..63")
        return 2
    if not 20 <= args.steps_per_period <= 400:
        log(f"lock: {args.steps_per_period} steps a clock period is outside 20..400")
        return 2
    h_step = 1.0 / F_REF / args.steps_per_period
    lean_step = 1.0 / F_REF / max(LEAN_STEPS_PER_PERIOD, args.steps_per_period)
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or "build/lock").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    c = spice.corner()
    vdd = c["vdd"]
    behavioural = frozenset(b for b in args.behavioural.split(",") if b)
    t_wall = time.monotonic()
    try:
        lean = lean_measure(workdir, vdd, preset, args.code, args.amp, t_step=lean_step,
                            loop_step=h_step)
        log(f"lock: corner {c['name']}: band-search code {lean['code']}, preset code "
            f"{lean['preset_code']}, amplitude code {lean['amp_code']}; lean-deck locked phase "
            f"{lean['lean_locked_phase_deg']:.1f} deg")

        def preset_ok(f_free: float) -> dict:
            return check_preset(f_free, preset, lean["code"], lean["free_running_hz"],
                                lean["step_offset_hz"], lean["bracket"])

        made = []

        def one(name, clock_phase, phi_lock, rel):
            if len(made) >= MAX_RUNS:
                raise BenchError(f"{name}: the bench makes at most {MAX_RUNS} closed-loop runs "
                                 f"({', '.join(made)} made)")
            made.append(name)
            return closed_loop(workdir, name, lean["preset_code"], lean["amp_code"], vdd,
                               phi_lock, clock_phase=clock_phase, behavioural=behavioural,
                               check=preset_ok, release=rel, h_step=h_step)

        runs, verdicts = [], []
        phi, clock_phase, release = lean["lean_locked_phase_deg"], 0.0, "first"
        for tag in ("loop_a", "loop_b"):
            w, rec, release, tries = aimed_run(one, tag, clock_phase, phi, release)
            a = analyse(w, vdd)
            runs.extend(dict(t, made_again=True) for t in tries)
            runs.append(dict(rec, aimed_locked_phase_deg=phi, start_error_deg=a["start_error"],
                             good=a["good"], false_lock=a["false_lock"], verdict=verdict(a),
                             cycles_run=a["cycles"]))
            verdicts.append((rec["tag"], a))
            log(f"lock: {rec['tag']}: starting error {a['start_error']:.1f} deg (predicted "
                f"{rec['predicted_error_deg']:.1f}), {a['cycles']} cycles, settled "
                f"{a['settled_ok']}, {'good' if a['good'] else verdict(a)}")
            if not a["settled_ok"] or abs(a["start_error"]) >= 90.0 or a["false_lock"]:
                break
            # the oscillator runs the same up to enable in both runs: the second is aimed past
            # the first one's miss (the lean deck's locked phase against the settled one)
            clock_phase, phi = retarget(rec["clock_phase_deg"], phi, rec["predicted_error_deg"],
                                        a["start_error"])
        if a["settled_ok"] and abs(a["start_error"]) < 90.0 and not a["false_lock"]:
            raise BenchError(f"starting phase error {a['start_error']:.1f} deg is under 90 in both runs")
    except (spice.SimulationError, measure.MeasureError, cosim.CosimError, BenchError,
            bank.BenchError, loop.LoadModelError) as exc:
        log(f"lock: FAILED: {exc}")
        return 1
    # a flag that fell, or rose before the phase had settled, in any run fails the bench
    false = [f"{tag}: {verdict(x)}" for tag, x in verdicts if x["false_lock"]]
    fl = a["flag"]
    summary = dict(corner=c["name"], preset=preset, steps_per_period=args.steps_per_period,
                   gated_pull=lean["gated_pull"], amp_other=lean["amp_other"],
                   false_locks=false,
                   band_search_code=lean["code"], bracket_code=lean["bracket"],
                   preset_code=lean["preset_code"],
                   amp_code=lean["amp_code"], amp_walk=lean["amp_walk"],
                   free_running_ghz=lean["free_running_ghz"],
                   preset_check=runs[-1].get("preset_check"),
                   lean_locked_phase_deg=lean["lean_locked_phase_deg"], runs=runs,
                   start_error_deg=a["start_error"], t_enable_ns=a["t_en"] * 1e9,
                   cycles_run=a["cycles"], settled_phase_deg=a["settled"],
                   cycles_to_lock=a["cycles_to_lock"], settled=a["settled_ok"],
                   settle_cycle=a["settle_cycle"], incoherent_cycles=a["incoherent_cycles"],
                   cycles_to_flag=a["cycles_to_flag"], flag_up=fl["up"], flag_held=fl["held"],
                   flag_fell=fl["fell"], flag_cycle=fl["cycles_to_flag"],
                   false_lock=a["false_lock"], good=a["good"] and not false,
                   verdict=verdict(a) or ("; ".join(false) if false else None),
                   osc_ph=a["osc_ph"], monitor=a["monitor"],
                   bank_code_end=a["bank_code_end"], tail=a["tail"],
                   package=dict(r_bond_ohm=loop.R_BOND, l_bond_nh=loop.L_BOND * 1e9),
                   logic_load=dict(file=loop.LOGIC_CURRENT.relative_to(spice.ROOT).as_posix(),
                                   t0_ns=runs[-1]["t_logic_load_ns"], scale=vdd / loop.LOGIC_VDD,
                                   mean_ma=runs[-1]["logic_load_mean_a"] * 1e3 * vdd / loop.LOGIC_VDD),
                   core_minutes=cost.core_seconds() / 60, wall_minutes=(time.monotonic() - t_wall) / 60,
                   behavioural=sorted(behavioural),
                   source=spice.netlist_source(spice.netlist_path(workdir)) if not behavioural else
                   "schematic with behavioural stand-ins in the closed loop")
    (workdir / "lock_summary.json").write_text(json.dumps(summary, indent=1))
    log(json.dumps(summary))
    if args.plot:
        plot(w, a, Path(args.plot), plot_title(
            c["name"], preset, lean["preset_code"], lean["code"], summary["source"],
            f"benches/lock.py{', ' + args.run_name if args.run_name else ''}, run folder "
            f"{workdir.name}"), vdd)
    ph = a["osc_ph"]
    print(f"# osc_ph, the phase sampler's code as the logic took it, one a clk_ctl cycle from "
          f"injection enable: {' '.join(format(c, '02b') for c in ph['codes'])}; from the flag "
          f"on {ph['locked_codes']} codes, span {ph['locked_span']} states, "
          f"{ph['locked_jumps']} jumps of 2")
    for code, pl in sorted(lean["gated_pull"].items(), key=lambda kv: int(kv[0])):
        print(f"# gated_pull code {code}: {pull_text(pl)}")
    pc = summary["preset_check"]
    if pc is not None:
        print(f"# preset_check: code {lean['preset_code']} runs free at {pc['f_free_ghz']:.5f} GHz "
              f"in the closed loop's deck, {pc['off_steps']:+.3f} steps from the "
              f"{pc['expected_ghz']:.5f} GHz expected; step_offset {pc['step_offset_mhz']:+.3f} MHz, "
              f"the lean deck's preset code at the closed loop's step (1/{args.steps_per_period} "
              f"of a clock period) against its own (1/{round(1.0 / (F_REF * lean_step))})")
    if false:
        log(f"lock: FAILED: a false lock in {'; '.join(false)}: no figure")
        return 1
    if not a["good"]:
        log(f"lock: FAILED: {verdict(a)}: no figure")
        return 1
    print(f"cycles_to_lock = {a['cycles_to_lock']}")
    print(f"cycles_to_flag = {a['cycles_to_flag']}")
    log(f"lock: locked tail of {a['tail']['cycles']} cycles: quadrature error "
        f"{a['tail']['quadrature_error_deg']:.2f} deg at the far lane taps (diagnostic); the "
        f"supplies deliver {a['tail']['supplies_mw']:.3f} mW, of which the logic's load model "
        f"takes {a['tail']['logic_load_mw']:.3f} mW (left out of total_mw)")
    print(f"spur_dbc = {a['tail']['spur_dbc']:.2f}")
    print(f"total_mw = {a['tail']['total_mw']:.3f}")
    tail = a["tail"]
    print(f"# sidebands_109_dbc = {tail['half_rate_dbc']:.2f}: the larger sideband at 109.375 MHz "
          f"offset (clk_ctl, the logic's clock) of the spur's tap, over the locked tail's last "
          f"{tail['half_rate_cycles']} cycles (lower {tail['half_rate_lower_dbc']:.2f}, upper "
          f"{tail['half_rate_upper_dbc']:.2f} dBc); a diagnostic, not a row")
    if tail["fb_after_ref_ps"] is not None:
        print(f"# fb_after_ref_ps = {tail['fb_after_ref_ps']:.1f}: the locked fb-to-ref edge "
              f"offset, ref's rising edge to fb's (the bbpfd inputs), mean over the locked "
              f"tail's {tail['fb_after_ref_edges']} ref edges (spread "
              f"{tail['fb_after_ref_spread_ps']:.1f} ps); a diagnostic, not a row")
    else:
        print(f"# fb-to-ref edge offset: not measured ({tail['fb_after_ref_error']})")
    mon = a["monitor"]
    if mon["qmon_en"] is not None and mon["qmon_clk"] is not None:
        log(f"lock: qmon_en rose {mon['qmon_en']['rises']} and fell {mon['qmon_en']['falls']} "
            f"times in the run, the monitor comparator's clock rose {mon['qmon_clk']['rises']} "
            "times")
    return 0


if __name__ == "__main__":
    sys.exit(main())
