"""A bench's own cost in core-seconds, printed as it exits.

Simulation cost is a design constraint of every bench (CI at most 240 core-minutes), and
signoff's run logs hold what a bench prints but no CPU times.  So each bench that imports
benches/spice.py prints, when its process ends, one comment line on standard output:

    # cost: 123.4 core-seconds (user+sys of this bench and of its finished child processes)

that is, resource.getrusage of the process itself plus that of every child it waited for
(ngspice runs, with the logic under d_cosim inside them, and their own children).  signoff
keeps it in the run's command.log; benches/ci_cost.py adds the lines up per bench for
docs/results/ci-cost.md.  The line starts with '#', so it is no `name = number` figure.
"""
from __future__ import annotations

import atexit
import resource
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
# the folders whose scripts are benches: benches/ and the logic's flow script in flow/
BENCH_DIRS = (BENCHES, BENCHES.parent / "flow")

PREFIX = "# cost:"
_registered = False


def core_seconds() -> float:
    """User plus system time of this process and of its waited-for children, seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def line() -> str:
    return (f"{PREFIX} {core_seconds():.1f} core-seconds "
            "(user+sys of this bench and of its finished child processes)")


def _is_bench() -> bool:
    """True when this process runs a script of benches/ or flow/ (not a test that imports
    one)."""
    try:
        script = Path(sys.argv[0]).resolve()
    except (OSError, IndexError):
        return False
    return any(d in script.parents for d in BENCH_DIRS)


def _report() -> None:
    if not _is_bench():
        return
    try:
        print(line(), flush=True)
    except (OSError, ValueError):
        pass            # standard output already closed: nothing to report to


def report_at_exit() -> None:
    """Print the cost line when the process exits (registered once)."""
    global _registered
    if not _registered:
        atexit.register(_report)
        _registered = True


def parse(text: str) -> float | None:
    """The last cost line's core-seconds in a command log, or None if it holds none."""
    found = None
    for ln in text.splitlines():
        if ln.startswith(PREFIX):
            parts = ln[len(PREFIX):].split()
            if not parts:
                raise ValueError(f"cost line without a figure: {ln!r}")
            found = float(parts[0])
    return found
