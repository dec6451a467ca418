"""The lock bench's preset margin from a bank bench run: the worst detuning of the presets +-1
from the code that band search ends on, as a share of the half injection lock range.

Band search (rtl/dlf_bank.sv; benches/lock.py band_search_code) votes on the bang-bang
detector for its bracket c, c + 1 (f(c) > F >= f(c + 1)), then ends on the one of the two
whose frequency lies nearer the clock, by the phase sampler's travel at each.  A vote within
about VOTE_HZ of the clock can go either way, so the bracket it measures can be one code off:
(c + 1, c + 2) when f(c + 1) lies within VOTE_HZ below the clock, (c - 1, c) when f(c) lies
within VOTE_HZ above it.  Of the pair it measures it ends on the nearer, and on either of them
when their distances differ by NEAR_HZ or less (the travel's resolution: 1.17 states a MHz over
its 64 samples, a state of quantisation in each count).  The lock bench then presets the bank
to the end code -1 or +1; the detuning is f(end +- 1) - F.

Two figures, each the worst over presets -1 and +1 and over the codes band search can end on:
  at_clock  the clock at F (F_REF);
  anywhere  the clock anywhere in the band that the bank must cover (BAND, 6.85 to 7.15 GHz;
            iresclk specification, Binding rows), swept in steps of SWEEP_HZ (a clock moved
            along the bank, as another die or temperature within the corner puts it).
The design wants each at most LIMIT (0.8) of the half lock range.

Usage: python3 benches/preset_margin.py RUN_FOLDER_OR_SUMMARY...  (bank_summary.json of the bank
bench); prints `name = number` a corner, exits non-zero on a garbled summary.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

F_REF = 7.0e9
VOTE_HZ = 14e6
NEAR_HZ = 2e6
BAND = (6.85e9, 7.15e9)
SWEEP_HZ = 0.25e6
LIMIT = 0.8


class MarginError(ValueError):
    pass


def _freqs(f_hz) -> list[float]:
    f = [float(x) for x in f_hz]
    if len(f) != 32 or not all(math.isfinite(x) and x > 0 for x in f):
        raise MarginError("needs 32 positive finite code frequencies")
    if any(b >= a for a, b in zip(f, f[1:])):
        raise MarginError("the code frequencies do not fall with the code")
    return f


def band_search_ends(f_hz, f_ref: float = F_REF, vote_hz: float = VOTE_HZ,
                     near_hz: float = NEAR_HZ) -> list[int]:
    """The codes band search can end on for the clock f_ref (votes within vote_hz either way,
    the nearer of the measured pair within near_hz either way)."""
    f = _freqs(f_hz)
    if not f[31] < f_ref < f[0]:
        raise MarginError(f"the clock {f_ref / 1e9:.4f} GHz lies outside the bank")
    c = max(k for k in range(31) if f[k] > f_ref)
    pairs = [(c, c + 1)]
    if c + 2 <= 31 and f_ref - vote_hz < f[c + 1]:
        pairs.append((c + 1, c + 2))
    if c >= 1 and f[c] < f_ref + vote_hz:
        pairs.append((c - 1, c))
    ends = set()
    for a, b in pairs:
        da, db = abs(f[a] - f_ref), abs(f[b] - f_ref)
        if abs(da - db) <= near_hz:
            ends |= {a, b}
        else:
            ends.add(a if da < db else b)
    return sorted(ends)


def _worst(f: list[float], f_ref: float, vote_hz: float, near_hz: float) -> tuple:
    """(detuning, end code, preset) of the worst preset for the clock f_ref."""
    w = []
    for e in band_search_ends(f, f_ref, vote_hz, near_hz):
        for p in (-1, 1):
            if not 0 <= e + p <= 31:
                raise MarginError(f"preset {p:+d} from code {e} is off the bank")
            w.append((abs(f[e + p] - f_ref), e, p))
    return max(w)


def preset_margin(f_hz, half_hz: float, f_ref: float = F_REF, vote_hz: float = VOTE_HZ,
                  near_hz: float = NEAR_HZ, band: tuple = BAND) -> dict:
    """Worst preset detuning (Hz) and its share of the half lock range half_hz, at the clock
    and with the clock anywhere in the band (see the module text)."""
    if not (math.isfinite(half_hz) and half_hz > 0):
        raise MarginError(f"half lock range {half_hz!r} is not a positive number")
    f = _freqs(f_hz)
    ends = band_search_ends(f, f_ref, vote_hz, near_hz)
    wa = _worst(f, f_ref, vote_hz, near_hz)
    n = int(round((band[1] - band[0]) / SWEEP_HZ))
    wy = max(_worst(f, band[0] + k * SWEEP_HZ, vote_hz, near_hz) + (band[0] + k * SWEEP_HZ,)
             for k in range(n + 1))
    return dict(ends=ends, at_clock_hz=wa[0], at_clock_code=wa[1], at_clock_preset=wa[2],
                at_clock_ratio=wa[0] / half_hz, anywhere_hz=wy[0], anywhere_code=wy[1],
                anywhere_preset=wy[2], anywhere_clock_hz=wy[3], anywhere_ratio=wy[0] / half_hz)


def main(argv=None) -> int:
    import bank
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.splitlines()[-3], file=sys.stderr)
        return 2
    try:
        for a in argv:
            path = Path(a) / "bank_summary.json" if Path(a).is_dir() else Path(a)
            s = bank.read_summary(path)
            half = min(h for _, h in s["lock"]) * 1e6
            m = preset_margin(s["f_ghz"] * 1e9, half)
            n = s["corner"]
            print(f"# corner {n}: band search can end on codes {m['ends']} (clock {F_REF / 1e9:.3f} GHz, "
                  f"votes within {VOTE_HZ / 1e6:.0f} MHz either way, the nearer code within "
                  f"{NEAR_HZ / 1e6:.0f} MHz); half lock range {half / 1e6:.2f} MHz")
            print(f"preset_detuning_at_clock_{n}_mhz = {m['at_clock_hz'] / 1e6:.2f}")
            print(f"preset_ratio_at_clock_{n} = {m['at_clock_ratio']:.4f}")
            print(f"# worst at the clock: code {m['at_clock_code']} preset {m['at_clock_preset']:+d}")
            print(f"preset_detuning_anywhere_{n}_mhz = {m['anywhere_hz'] / 1e6:.2f}")
            print(f"preset_ratio_anywhere_{n} = {m['anywhere_ratio']:.4f}")
            print(f"# worst in the band: code {m['anywhere_code']} preset {m['anywhere_preset']:+d}, "
                  f"the clock at {m['anywhere_clock_hz'] / 1e9:.5f} GHz")
    except (MarginError, bank.BenchError) as exc:
        print(f"preset_margin: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
