"""The lock bench's preset margin from a bank bench run: the worst detuning of the presets +-1
from the code that band search ends on, as a share of the half injection lock range.

Band search (rtl/dlf_bank.sv; benches/lock.py band_search_code) ends on the highest code c
whose free-running frequency is still above the clock ("early"), the next code not above it:
f(c) > F >= f(c + 1).  A vote within about VOTE_HZ of the clock can go either way, so it can
end on any code c with f(c) > F - VOTE_HZ and f(c + 1) < F + VOTE_HZ.  The lock bench then
presets the bank to c - 1 or c + 1; the detuning is f(c +- 1) - F.

Two figures, each the worst over presets -1 and +1 and over the codes band search can end on
at the clock F (F_REF):
  at_clock  the clock at F itself: |f(c +- 1) - F|;
  anywhere  the clock anywhere in the window that lets band search end on c,
            [f(c + 1) - VOTE_HZ, f(c) + VOTE_HZ]: preset -1 f(c - 1) - f(c + 1) + VOTE_HZ, preset +1
            f(c) - f(c + 1) + VOTE_HZ (a clock moved along the bank, as another die or
            temperature within the corner puts it).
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


def band_search_ends(f_hz, f_ref: float = F_REF, vote_hz: float = VOTE_HZ) -> list[int]:
    """The codes band search can end on for the clock f_ref (votes within vote_hz either way)."""
    f = _freqs(f_hz)
    ends = [c for c in range(31) if f[c] > f_ref - vote_hz and f[c + 1] < f_ref + vote_hz]
    if not ends:
        raise MarginError(f"the clock {f_ref / 1e9:.4f} GHz lies outside the bank")
    return ends


def preset_margin(f_hz, half_hz: float, f_ref: float = F_REF, vote_hz: float = VOTE_HZ) -> dict:
    """Worst preset detuning (Hz) and its share of the half lock range half_hz, at the clock
    and with the clock anywhere in band search's window (see the module text)."""
    if not (math.isfinite(half_hz) and half_hz > 0):
        raise MarginError(f"half lock range {half_hz!r} is not a positive number")
    f = _freqs(f_hz)
    ends = band_search_ends(f, f_ref, vote_hz)
    at, anyw = [], []
    for c in ends:
        for p in (-1, 1):
            if not 0 <= c + p <= 31:
                raise MarginError(f"preset {p:+d} from code {c} is off the bank")
            at.append((abs(f[c + p] - f_ref), c, p))
        anyw.append((f[c - 1] - f[c + 1] + vote_hz, c, -1))
        anyw.append((f[c] - f[c + 1] + vote_hz, c, 1))
    wa, wy = max(at), max(anyw)
    return dict(ends=ends, at_clock_hz=wa[0], at_clock_code=wa[1], at_clock_preset=wa[2],
                at_clock_ratio=wa[0] / half_hz, anywhere_hz=wy[0], anywhere_code=wy[1],
                anywhere_preset=wy[2], anywhere_ratio=wy[0] / half_hz)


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
                  f"votes within {VOTE_HZ / 1e6:.0f} MHz either way); half lock range {half / 1e6:.2f} MHz")
            print(f"preset_detuning_at_clock_{n}_mhz = {m['at_clock_hz'] / 1e6:.2f}")
            print(f"preset_ratio_at_clock_{n} = {m['at_clock_ratio']:.4f}")
            print(f"# worst at the clock: code {m['at_clock_code']} preset {m['at_clock_preset']:+d}")
            print(f"preset_detuning_anywhere_{n}_mhz = {m['anywhere_hz'] / 1e6:.2f}")
            print(f"preset_ratio_anywhere_{n} = {m['anywhere_ratio']:.4f}")
            print(f"# worst anywhere: code {m['anywhere_code']} preset {m['anywhere_preset']:+d}")
    except (MarginError, bank.BenchError) as exc:
        print(f"preset_margin: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
