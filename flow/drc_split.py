"""The kit's extra-rule DRC deck (sg13g2_maximal.drc) cut into parts that run side by side
(flow/run.py's DRC): each part is a run-time copy of the deck, written into the run folder,
with the deck's whole set-up, a share of its rules and only the layer derivations that those
rules need.

Why (time alone; the parts run the deck's own rules, every one once, see below): the deck is
one KLayout script of some 570 layer derivations and 272 rules, on one thread (KLayout's
threads do not shorten its deep mode), and it can start only once the final GDS exists. The
kit's runner has no way to share it out: run_drc.py --mp=N runs each rule table, the
antenna, the density and this deck each in a process of its own, so this deck stays one
process. On the filled layout of the routed logic (docs/results/flow.md) it took 361 s in
one process, and the kit's whole parallel run (run_drc.py --mp=4 --antenna) 397 s, this
deck 391 s of it; in 4 parts side by side 91 to 106 s each (381 core-s against 357). The
bench on 8 threads gives the DRC 7: the rule tables' run (122 s) beside the 4 parts and the
antenna and density decks, about 4 minutes less on its critical path than the deck whole.

How the deck is read: its set-up (switches, report, helper classes) runs to the line
`$start_time = Time.now`; after it, every statement at the left margin is one of
  - a derivation, `NAME = expression` on one line;
  - a rule, `-> ... do` to `end.().output("RULE", ...)`, or a group of rules under a switch
    (`if $fillerRules` ... `end`), kept whole;
  - anything else (comments, the closing log lines), kept in every part.
A part keeps its rules, every derivation that they name (by identifier, string literals left
out), every derivation that those name in turn, in the deck's order. Rules go to the parts
by their estimated cost (COST, from a profile of the deck on this design's layout; the rest
by their number of lines), greedily, the dearest first. A deck that does not read this way
(no set-up line, a statement that does not close, a rule named twice, no rule) is an error:
the DRC then fails, and never runs a part short.

The parts' reports together hold the same items as the deck's one report: each rule is
evaluated once, in one part, from the same derivations (docs/results/flow.md compares the
counts of each rule on a layout with planted errors). Each split is checked (check_parts):
every `.output("NAME"` of the kit's deck, read by that alone and not by the deck's form, is
in exactly one part, or the DRC fails; and each part's report must hold each of its rules
(flow/run.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SETUP_END = "$start_time = Time.now"
ASSIGN = re.compile(r"^([A-Za-z_]\w*) = \S")
IDENT = re.compile(r"[A-Za-z_]\w*")
STRING = re.compile(r'"(?:[^"\\]|\\.)*"|\'(?:[^\'\\]|\\.)*\'')
OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"')
INTERPOLATION = re.compile(r"#\{([^}]*)\}")
# The cost of each statement that takes half a second or more (seconds, deep mode, one
# thread: each statement of the deck timed on this design's filled layout, a run of
# sg13g2_maximal.drc by hand with a time stamp after every statement; 350 s in all, of which
# the latch-up rules LU.a and LU.d1 and the derivations size_Cont and Abut_PWell_Tie_NAct,
# each growing its shapes inside a layer in steps of 0.1 or 0.21 um, take 207 s), for the
# parts' balance only; any other derivation counts DERIVE_COST, any other rule RULE_COST.
COST = {
    "size_Cont": 43.6, "Abut_PWell_Tie_NAct": 28.7, "ThickGateOx_Act_out_ThickGateOx_TGO_b_sep_tmp2": 3.2,
    "Cont_SQ": 2.0, "ntap": 2.0, "Cont_not_outside_NAct": 1.8, "Abut_NWell_Tie": 1.4,
    "Abut_NWell_Tie_Cont": 1.4, "Cont_not_M1": 1.3, "hard_n_tie": 1.3, "Abut_PWell_Tie": 1.3,
    "ContBar": 1.1, "Cont_not_Act_GP": 1.1, "Act_NWell": 1.0, "Cont_Act": 0.9, "nSD_drv": 0.9,
    "Cont_not_outside_PAct": 0.8, "Abut_PWell_Tie_Edge": 0.8, "Activ_Act_a": 0.6,
    "Act_out_ThickGateOx": 0.7, "NAct_NWell": 0.7, "Cont_PAct": 0.7, "ntaparea": 0.7,
    "Cont_NAct": 0.6, "schottky_nbl1_nw": 0.6, "n_tie": 0.6, "Activ_Act_d": 0.5,
    "Abut_NWell_Tie_PAct": 0.5,
    "LU.a": 86.6, "LU.d1": 48.3, "LU.c": 14.9, "LU.c1": 9.6, "pSD.d": 7.2, "pSD.e": 6.0,
    "M1.c1": 5.4, "LU.d": 3.6, "NW.f": 3.1, "Cnt.b1": 2.7, "M1.c": 2.6, "Gat.c": 2.3,
    "pSD.f": 1.9, "pSD.d1": 1.6, "Slt.c.M1": 1.6, "CntB.a": 1.4, "pSD.g": 1.2, "Gat.a4": 1.1,
    "M1.d": 1.1, "Gat.a3": 0.9, "pSD.b": 0.9, "NW.c": 0.8, "Act.e": 0.8, "V1.c1": 0.8,
    "Act.c": 0.7, "pSD.c": 0.7, "nSDB.c": 0.7, "NW.e": 0.6, "pSD.j": 0.6, "Cnt.f": 0.6,
    "V1.b1": 0.6, "V2.b1": 0.6, "Slt.c.M2": 0.6, "M2.c1": 0.5, "V2.c1": 0.5,
}
DERIVE_COST = 0.04
RULE_COST = 0.06


class SplitFailed(RuntimeError):
    pass


@dataclass
class Chunk:
    kind: str                     # "derive", "rule" or "other"
    text: str
    name: str | None = None       # a derivation's name
    rules: list = field(default_factory=list)   # a rule chunk's rule names
    uses: set = field(default_factory=set)


def identifiers(text: str) -> set:
    """The identifiers of a piece of Ruby: its code and what its strings interpolate
    (#{...}), string literals and comments left out."""
    interpolated = " ".join(INTERPOLATION.findall(text))
    code = "\n".join(STRING.sub('""', ln).split("#", 1)[0] for ln in text.splitlines())
    return set(IDENT.findall(code + "\n" + interpolated))


def rule_chunk(lines: list[str], at: int, cond: str | None = None) -> Chunk:
    """One rule (a lambda and its output), under a switch's condition if given."""
    text = "".join(lines)
    rules = OUTPUT.findall(text)
    if len(rules) != 1:
        raise SplitFailed(f"the rule at line {at + 1} after the set-up has {len(rules)} outputs")
    if cond is not None:
        text = f"{cond}{text}end\n"
    return Chunk("rule", text, rules=rules, uses=identifiers(text))


def switched(lines: list[str], at: int) -> list[Chunk]:
    """A switch (`if COND` to `end` at the margin) that holds only rules, one indented
    lambda after another: each rule its own chunk under the same condition. A switch that
    holds anything else stays one chunk (a rule chunk if it has outputs)."""
    cond, inner = lines[0], lines[1:-1]
    rules, k = [], 0
    while k < len(inner):
        if not inner[k].strip():
            k += 1
            continue
        if not inner[k].lstrip().startswith("-> "):
            break
        j = k + 1
        while j < len(inner) and not inner[j].lstrip().startswith("end.()"):
            j += 1
        if j == len(inner):
            break
        rules.append(rule_chunk(inner[k:j + 1], at + 1 + k, cond))
        k = j + 1
    else:
        if rules:
            return rules
    text = "".join(lines)
    names = OUTPUT.findall(text)
    return [Chunk("rule" if names else "other", text, rules=names, uses=identifiers(text))]


def chunks(body: str) -> list[Chunk]:
    """The statements after the set-up, as chunks (see the module's text)."""
    lines = body.splitlines(keepends=True)
    out: list[Chunk] = []
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("-> ") or re.match(r"^if \S", ln):
            closer = (lambda s: s.startswith("end.()")) if ln.startswith("-> ") \
                else (lambda s: s.rstrip() == "end")
            j = i + 1
            while j < len(lines) and not closer(lines[j]):
                # a statement at the margin before the closing line: this one never closed
                if lines[j].startswith("-> ") or re.match(r"^if \S", lines[j]) or ASSIGN.match(lines[j]):
                    j = len(lines)
                    break
                j += 1
            if j == len(lines):
                raise SplitFailed(f"the statement at line {i + 1} after the set-up does not close")
            if ln.startswith("-> "):
                out.append(rule_chunk(lines[i:j + 1], i))
            else:
                out.extend(switched(lines[i:j + 1], i))
            i = j + 1
            continue
        m = ASSIGN.match(ln)
        if m:
            if ln.count("(") != ln.count(")") or ln.rstrip().endswith((",", "\\", "(", ".")):
                raise SplitFailed(f"the derivation at line {i + 1} after the set-up spans lines")
            out.append(Chunk("derive", ln, name=m.group(1),
                             uses=identifiers(ln.split("=", 1)[1])))
        else:
            out.append(Chunk("other", ln, uses=identifiers(ln)))
        i += 1
    return out


def read_deck(text: str) -> tuple[str, list[Chunk]]:
    """The deck's set-up (up to and with SETUP_END) and its chunks."""
    k = text.find("\n" + SETUP_END + "\n")
    if k < 0:
        raise SplitFailed(f"the deck has no line {SETUP_END!r}")
    k += len(SETUP_END) + 2
    setup, parts = text[:k], chunks(text[k:])
    names = [r for c in parts for r in c.rules]
    if not names:
        raise SplitFailed("the deck has no rule")
    twice = sorted({r for r in names if names.count(r) > 1})
    if twice:
        raise SplitFailed(f"the deck names rules twice: {', '.join(twice)}")
    return setup, parts


def cost(c: Chunk) -> float:
    if c.kind == "derive":
        return COST.get(c.name, DERIVE_COST)
    return sum(COST.get(r, RULE_COST) for r in c.rules) if c.kind == "rule" else 0.0


def split(text: str, n: int) -> list[str]:
    """The deck as n parts (n at most its number of rule chunks). Each rule goes, the dearest
    first (its own cost and that of the derivations it needs), to the part where the part's
    cost (its rules and the derivations they need) grows least beyond the part's present
    cost; every part keeps the statements that are neither rule nor derivation, and what
    they need."""
    setup, parts = read_deck(text)
    defined: dict = {}
    for k, c in enumerate(parts):
        if c.kind == "derive":
            defined.setdefault(c.name, []).append(k)

    closures: dict = {}

    def needs(names: set) -> frozenset:
        """The derivations that a set of names needs, every definition of each, transitively."""
        out, todo = set(), [k for nm in names for k in defined.get(nm, [])]
        while todo:
            k = todo.pop()
            if k in out:
                continue
            out.add(k)
            if k in closures:
                out |= closures[k]
                continue
            todo.extend(j for nm in parts[k].uses for j in defined.get(nm, []))
        return frozenset(out)

    for k, c in enumerate(parts):
        if c.kind == "derive":
            closures[k] = needs(c.uses)
    base = needs(set().union(*(c.uses for c in parts if c.kind == "other")))
    rules = [k for k, c in enumerate(parts) if c.kind == "rule"]
    n = max(1, min(n, len(rules)))
    need = {k: needs(parts[k].uses) for k in rules}
    whole = {k: cost(parts[k]) + sum(cost(parts[j]) for j in need[k]) for k in rules}
    have = [set(base) for _ in range(n)]
    load = [sum(cost(parts[j]) for j in base)] * n
    owner = {}
    for k in sorted(rules, key=lambda k: (-whole[k], k)):
        grow = [cost(parts[k]) + sum(cost(parts[j]) for j in need[k] - have[p]) for p in range(n)]
        p = min(range(n), key=lambda p: (load[p] + grow[p], p))
        owner[k] = p
        load[p] += grow[p]
        have[p] |= need[k]
    decks = []
    for p in range(n):
        keep = have[p] | {k for k in rules if owner[k] == p}
        keep |= {k for k, c in enumerate(parts) if c.kind == "other"}
        decks.append(setup + "".join(c.text for k, c in enumerate(parts) if k in keep))
    return decks


def estimate(text: str) -> float:
    """A deck's (or a part's) cost by COST, DERIVE_COST and RULE_COST (seconds)."""
    return sum(cost(c) for c in read_deck(text)[1])


def rules_of(text: str) -> list[str]:
    """The rule names that a deck (or a part) outputs."""
    return [r for c in read_deck(text)[1] for r in c.rules]


def outputs(text: str) -> list[str]:
    """Every rule name that a deck's text outputs, read by its `.output("NAME"` alone (not
    by the deck's form, as rules_of reads it)."""
    return OUTPUT.findall(text)


def check_parts(text: str, parts: list[str]) -> None:
    """The parts hide no rule of the deck and run none twice: every `.output("NAME"` of the
    deck is in exactly one part, and a part outputs nothing else."""
    want = outputs(text)
    got = [r for part in parts for r in outputs(part)]
    if sorted(got) != sorted(want):
        lost = sorted(set(want) - set(got))
        twice = sorted({r for r in got if got.count(r) > want.count(r)})
        raise SplitFailed(f"the parts do not output the deck's rules once each (missing: "
                          f"{', '.join(lost) or 'none'}; more than once: {', '.join(twice) or 'none'})")


def write_parts(deck: Path, out: Path, n: int) -> list[Path]:
    """The parts of the kit's deck written into folder out (sg13g2_maximal_K.drc), each rule
    of the deck in one part (check_parts)."""
    try:
        text = deck.read_text()
    except OSError as exc:
        raise SplitFailed(f"the kit's deck {deck} is unreadable ({exc})")
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    parts = split(text, n)
    check_parts(text, parts)
    for k, part in enumerate(parts):
        f = out / f"{deck.stem}_{k + 1}.drc"
        # after the deck's first line, its magic comment
        first, _, rest = part.partition("\n")
        f.write_text(f"{first}\n# generated by flow/drc_split.py from {deck}: part {k + 1} "
                     f"of {n}\n{rest}")
        paths.append(f)
    return paths
