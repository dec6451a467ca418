"""signoff/pending against signoff/met: no row, goal or fault that a CI run has met may stand
on the pending list (a row once met fails CI when it is missed).

Usage: python3 benches/pending_keys.py [PENDING [MET]]   (default signoff/pending, signoff/met)

Both files hold one key a line (pending: `KEY  reason`; met: `KEY`), with `#` comments and
blank lines. Keys are signoff's NAME:CHECK:ITEM, where `*` in a key stands for any text; a
pending key stands on the met list when either key, read as a pattern, matches the other (so a
pending `iresclk:spec:*` covers every met row of iresclk, and a met `cap_bank:*` every pending
key of cap_bank). Prints each such pair and exits 1 when there is one; a missing or garbled
file exits 2.
"""
from __future__ import annotations

import sys
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class KeyFileError(ValueError):
    """A key file that is missing or can't be read as one key a line."""


def read_keys(path: Path, with_reason: bool) -> list[str]:
    """The keys of a pending (with_reason) or met file, in order."""
    path = Path(path)
    if not path.is_file():
        raise KeyFileError(f"{path}: no such file")
    keys = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition("  ")
        key = key.strip()
        if " " in key or not key:
            raise KeyFileError(f"{path}:{n}: not a key: {line!r}")
        if with_reason and len(reason.split()) < 3:
            raise KeyFileError(f"{path}:{n}: key {key!r} has no reason of three words or more")
        if not with_reason and reason.strip():
            raise KeyFileError(f"{path}:{n}: a met line holds one key alone: {line!r}")
        keys.append(key)
    return keys


def matches(a: str, b: str) -> bool:
    """Key a stands for key b or b for a (`*` in either is any text)."""
    return fnmatchcase(a, b) or fnmatchcase(b, a)


def standing(pending: list[str], met: list[str]) -> list[tuple[str, str]]:
    """Every (pending key, met key) pair that match."""
    return [(p, m) for p in pending for m in met if matches(p, m)]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    pend = Path(argv[0]) if argv else ROOT / "signoff" / "pending"
    met = Path(argv[1]) if len(argv) > 1 else ROOT / "signoff" / "met"
    try:
        pairs = standing(read_keys(pend, True), read_keys(met, False))
    except KeyFileError as error:
        print(f"pending_keys: {error}", file=sys.stderr)
        return 2
    for p, m in pairs:
        print(f"pending_keys: {p} on {pend} was met ({m} on {met})")
    if not pairs:
        print(f"pending_keys: no key of {met} stands on {pend}")
    return 1 if pairs else 0


if __name__ == "__main__":
    sys.exit(main())
