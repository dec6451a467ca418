"""The drawn bank's extracted netlist with its parallel devices merged: what the IP's benches simulate.

Usage: python3 layout/pex_merge.py [IN] [OUT]
  IN   the netlist `signoff extract signoff/cap_bank.toml cap_bank` writes
       (default build/extracted/cap_bank.spice: flat, one instance a drawn device or finger)
  OUT  default build/layout/cap_bank_pex.spice (signoff/iresclk.toml names it as the cell's
       `extracted` netlist); never committed.

Why: the drawn bank has 31 unit cells, each switch drawn as three fingers, so Magic's
extraction gives some 165 MOS instances a bank where the schematic has 33 (one instance a
kind of device of a bit, with m). Every one is a model evaluation at every time point of
every transient that holds the two banks; the lock deck would grow by about 260 devices,
some 40 %. With capacitance-only extraction every instance's terminals are whole nets, so
instances on the same nets with the same parameters are exactly parallel: one instance with
m = their number carries the same currents and charges. This script does only that:
  - a MOS instance and its mirror (drain and source exchanged, with ad/as and pd/ps
    exchanged) are the same device, since the kit's sg13_lv models are symmetric in drain
    and source: each is written with its drain on the lower-sorting net of the two;
  - instances with the same model, nets and parameters become one, m = the sum of their m;
  - an instance whose terminals are all on one net (a shorted dummy: a dummy MIM unit with
    both plates on vss, a dummy MOS with every terminal on vss) carries no current and is
    left out;
  - every other line (the extracted capacitors, the subckt lines) is kept as it is.
Nothing is rounded: parameters are compared as written. Exits 1 with a message on a missing
or garbled input (no .subckt, an instance line it cannot read), and writes nothing then.
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_IN = ROOT / "build" / "extracted" / "cap_bank.spice"
DEFAULT_OUT = ROOT / "build" / "layout" / "cap_bank_pex.spice"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(RuntimeError):
    """The input netlist is missing or cannot be read."""


def join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_instance(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """An X line: name, nets, subcircuit, parameters (k=v, lower-case keys)."""
    toks = line.split()
    params = {}
    rest = []
    for t in toks[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise NetlistError(f"cannot read parameter {t!r} in: {line}")
            params[k.lower()] = v
        else:
            if params:
                raise NetlistError(f"a net after the parameters in: {line}")
            rest.append(t)
    if len(rest) < 2:
        raise NetlistError(f"an instance with no nets or no subcircuit: {line}")
    return toks[0], rest[:-1], rest[-1], params


def multiplier(params: dict[str, str], line: str) -> int:
    m = params.pop("m", "1")
    try:
        val = float(m)
    except ValueError:
        raise NetlistError(f"m={m!r} is not a number in: {line}") from None
    if val != int(val) or val < 1:
        raise NetlistError(f"m={m!r} is not a whole number of at least 1 in: {line}")
    return int(val)


def canonical(nets: list[str], model: str, params: dict[str, str]) -> tuple[list[str], dict[str, str]]:
    if model in MOS:
        if len(nets) != 4:
            raise NetlistError(f"{model} with {len(nets)} nets, not d g s b")
        d, g, s, b = nets
        if s < d:
            return [s, g, d, b], {SWAP.get(k, k): v for k, v in params.items()}
    return nets, params


def merge(text: str) -> tuple[str, dict]:
    lines = join_continuations(text)
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise NetlistError("no .subckt line: not an extracted cell")
    groups: dict[tuple, int] = {}
    order: list[tuple] = []
    body_other: list[str] = []
    head: list[str] = []
    tail: list[str] = []
    stats = dict(instances_in=0, shorted_dropped=0)
    seen_subckt = False
    for ln in lines:
        low = ln.strip().lower()
        if low.startswith(".subckt"):
            if seen_subckt:
                raise NetlistError("more than one .subckt: not one flat cell")
            seen_subckt = True
            head.append(ln)
            continue
        if low.startswith(".ends"):
            tail.append(ln)
            continue
        if not seen_subckt:
            head.append(ln)
            continue
        if low.startswith("x"):
            name, nets, model, params = parse_instance(ln)
            m = multiplier(params, ln)
            stats["instances_in"] += 1
            if len(set(nets)) == 1:
                stats["shorted_dropped"] += m
                continue
            nets, params = canonical(nets, model, params)
            key = (model, tuple(nets), tuple(sorted(params.items())))
            if key not in groups:
                groups[key] = 0
                order.append(key)
            groups[key] += m
        else:
            body_other.append(ln)
    if not tail:
        raise NetlistError("no .ends line")
    out = head[:1] + ["* generated by layout/pex_merge.py from signoff's extraction of the drawn "
                      "bank: parallel instances merged (m), shorted dummies left out; not committed"]
    out += head[1:]
    for i, key in enumerate(order):
        model, nets, params = key
        ptxt = " ".join(f"{k}={v}" for k, v in params)
        mtxt = f" m={groups[key]}" if groups[key] != 1 else ""
        out.append(f"XM{i} {' '.join(nets)} {model} {ptxt}{mtxt}".rstrip())
    out += body_other + tail
    stats["instances_out"] = len(order)
    return "\n".join(out) + "\n", stats


def main(argv: list[str]) -> int:
    src = Path(argv[1]) if len(argv) > 1 else DEFAULT_IN
    dst = Path(argv[2]) if len(argv) > 2 else DEFAULT_OUT
    try:
        if not src.is_file():
            raise NetlistError(f"{src}: no such file (run `signoff extract signoff/cap_bank.toml "
                               "cap_bank` first)")
        text, stats = merge(src.read_text())
    except NetlistError as exc:
        print(f"pex_merge: {exc}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text)
    print(f"pex_merge: {src} -> {dst}: {stats['instances_in']} instances in, "
          f"{stats['instances_out']} out, {stats['shorted_dropped']} shorted dummies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
