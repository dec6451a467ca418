"""The oscillator deck shared by the oscillator benches: qosc with both real tanks, its tail
DAC and its bias, and optionally the injection path and the tanks' other loads.

`oscillator_lines(...)` writes the netlist lines (no models, no analysis); the osc bench
(benches/osc.py: start-ups, coupling ratio) and the quadrature bench (benches/quadrature.py)
build their decks on it, and `python3 benches/blocks/qosc_tb.py` runs one start-up for design.

The deck holds, all from the leaf blocks of $SIGNOFF_NETLIST (else analog/*.spice):
- bias_cgm, enabled, its outputs to the blocks that take them (its ports are read from the
  netlist, so that a bias block with more outputs still fits);
- tail_dac at an amplitude code, qosc;
- each tank: coil (centre tap at the coil supply vct), cap_bank at the bank code, one
  clk_wire on each side (its four lane taps carry the lanes' loads inside clk_wire);
- with loads: the tanks' other loads as in analog/iresclk_top.spice: a peak_det on each tank,
  the oscillator chain's input cml_buf on I driving the chain's cml_div2 and its dummy on Q
  (outputs left to their own wiring, as the top level's Q dummy is), the monitor's two
  cml_buf (their outputs left open: both alike);
- with injection: the incoming clock (50 ohm each side, 25 ps 20-80 % edges, 250 mV peak each
  side about 0.8 V) on ref_ppf and on the I tank's ppf_buf; the two ppf_buf drive the inj_pair
  of each tank, each pair with its inj_dac at the injection code: the I pair on inj_en from
  the pins' clock (base mode) or the split's I phase (quadrature-injection mode), the Q pair
  on inj_en from the split's Q phase in the mode and gated in the base mode (injection_lines).
A block that the netlist lacks is an error: the deck never falls back to a stand-in.

Supplies are split so that a bench reads each block's own current: `vct` feeds the coils'
centre taps (all of qosc's current), `vdac` feeds tail_dac, `vdd` the rest.  Code lines are
CMOS levels from vdd or vss through 1 kohm (a logic output's drive).

Usage (design runs): python3 benches/blocks/qosc_tb.py [--corner tt|slow|fast] [--code 40]
       [--bank 16] [--tstop 20e-9] [--loads] [--injection]
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import spice  # noqa: E402
from measure import (MeasureError, frequency, phase_lead_deg, read_wrdata,  # noqa: E402
                     settled_amplitude, time_to_amplitude)

RUN_DIR = Path(os.environ.get("SIGNOFF_DIR") or os.environ.get("QOSC_RUN_DIR") or "/tmp/work/qosc")
RESET_AMP_CODE = 28          # the amp_code that the logic resets to (starts at every corner)
RESET_INJ_CODE = spice.INJ_CODE   # the inj_code that the logic resets to (the code in use)
BANK_MID = 16
# The amplitude code that the amplitude loop settles to at each corner (the walk of
# rtl/dlf_amp.sv against the peak detector's trip at bank code 16, as benches/bank.py emulates
# it on the IP's lean deck, with the drawn bank extracted and the coil re-centred for it:
# docs/results/bank.md); the osc and quadrature benches run at it.
AMP_IN_USE = {"tt": 30, "slow": 57, "fast": 15}
F_NOM = 7.0e9
STEPS_PER_CYCLE = 50
TAIL_DEVICES = {             # qosc's tail devices: cross-coupled (core) and coupling
    "core": ["xmti", "xmtq"],
    "cpl": ["xmtci", "xmtcq"],
}
BLOCKS = ("bias_cgm", "tail_dac", "qosc", "coil", "cap_bank", "clk_wire")
LOAD_BLOCKS = ("peak_det", "cml_buf", "cml_div2")
INJ_BLOCKS = ("inj_pair", "inj_dac", "ref_ppf", "ppf_buf")
UNIT = "sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


class DeckError(RuntimeError):
    """A block the deck needs is missing from the netlist, or its ports do not fit."""


def bits(code: int, n: int) -> list[int]:
    if not 0 <= code < 2 ** n:
        raise ValueError(f"code {code} does not fit in {n} bits")
    return [(code >> i) & 1 for i in range(n)]


def subckt_ports(netlist_text: str) -> dict[str, list[str]]:
    """Port lists of every .subckt in a netlist (names lower case), continuation lines too."""
    ports = {}
    lines = netlist_text.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"^\s*\.subckt\s+(\S+)\s*(.*)$", ln, re.I)
        if not m:
            continue
        words = m.group(2).split()
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            words += lines[j].lstrip()[1:].split()
            j += 1
        ports[m.group(1).lower()] = [w.lower() for w in words if "=" not in w]
    return ports


def require(ports: dict, names) -> None:
    missing = [n for n in names if n not in ports]
    if missing:
        raise DeckError(f"the netlist has no {', '.join(missing)}: the bench needs the real blocks")


BIAS_NETS = {"en": "vdd", "ib_osc": "ib_osc", "ib_inj": "ib_inj", "ib_cml": "ib_cml",
             "ib_cmlo": "ib_cml", "ib_cmlr": "ib_cmlr", "ib_pk": "ib_pk", "ib_mon": "ib_mon",
             "vref_pk": "vref_pk", "vdd": "vdd", "vss": "0"}


def bias_line(ports: dict) -> str:
    """bias_cgm's instance, its ports mapped by name (the oscillator chain's CML bias goes to
    the chain's input buffer and its Q dummy)."""
    p = ports["bias_cgm"]
    unknown = [x for x in p if x not in BIAS_NETS]
    if unknown:
        raise DeckError(f"bias_cgm has ports this bench does not know: {unknown}")
    return "Xbias " + " ".join(BIAS_NETS[x] for x in p) + " bias_cgm"


def code_lines(prefix: str, values: list, vdd: str = "vdd") -> list[str]:
    """One line per bit: through 1 kohm from vdd (1) or vss (0), or from a source line given
    as a string (a PWL, for a bit that changes in the run)."""
    out = []
    for i, v in enumerate(values):
        if isinstance(v, str):
            out += [f"V{prefix}{i}src {prefix}{i}_s 0 {v}", f"R{prefix}{i} {prefix}{i} {prefix}{i}_s 1k"]
        else:
            out.append(f"R{prefix}{i} {prefix}{i} {vdd if v else '0'} 1k")
    return out


def tank_lines(bank_bits: list) -> list[str]:
    out = code_lines("b", bank_bits)
    for t in ("i", "q"):
        p, n = f"{t}_p", f"{t}_n"
        out += [
            f"Xcoil_{t} {p} {n} ct 0 coil",
            f"Xbank_{t} {p} {n} b0 b1 b2 b3 b4 vdd 0 cap_bank",
            f"Xwire_{t}p {p} {t}p_l1 {t}p_l2 {t}p_l3 {t}p_l4 0 clk_wire",
            f"Xwire_{t}n {n} {t}n_l1 {t}n_l2 {t}n_l3 {t}n_l4 0 clk_wire",
        ]
    return out


LOAD_LINES = [
    "* the tanks' other loads (analog/iresclk_top.spice): peak detectors, the chain's input",
    "* buffer on I (driving the chain's cml_div2, its next stage, whose own output is left to",
    "* its wiring) and its dummy on Q (its outputs open here: the top level loads them with a",
    "* cml_div2, which benches/quadrature.py adds as Q_DUMMY_LOAD; inj_tb leaves them open),",
    "* the monitor's buffers (each driving its own mixer input in the top; here left open alike)",
    "Xpki i_p i_n pk ib_pk vdd 0 peak_det",
    "Xpkq q_p q_n pkq ib_pk vdd 0 peak_det",
    "Xochb i_p i_n ch_p ch_n ib_cml vdd 0 cml_buf",
    "Xochd ch_p ch_n chd_p chd_n cht_mp cht_mn cht_sp cht_sn ib_cml vdd 0 cml_div2",
    "Xqdum q_p q_n qd_p qd_n ib_cml vdd 0 cml_buf",
    "Xmbi i_p i_n mi_p mi_n ib_mon vdd 0 cml_buf" + spice.monitor_buffer_params(),
    "Xmbq q_p q_n mq_p mq_n ib_mon vdd 0 cml_buf" + spice.monitor_buffer_params(),
]


def injection_lines(inj_code: int, inj_en: str, clock: str, qinj: bool = False) -> list[str]:
    """The injection path as analog/iresclk_top.spice has it; inj_en is a source value or
    expression for the en line, clock the two source lines' values (see clock_sources).
    Each pair is driven by its own ppf_buf: the I buffer from the pins' clock in the base mode
    and from the split's I phase (ref_ppf) in the quadrature-injection mode (qinj); the Q
    buffer from the split's Q phase in the mode, off in the base mode.  The Q pair (its out_p
    on q_n, so that its Q phase, 90 degrees ahead of I at the pairs, makes Q lag I at the
    tanks) has its own inj_dac at the same code, enabled with inj_en in the mode and held off
    (en at vss, the gated state) in the base mode.  Each buffer's tail switch follows the
    top's: the I buffer's en is inj_en, the Q buffer's qen, so that a gated pair's buffer is
    off.  The top level's kit and2 (qen = inj_en AND qinj) and inverter (qinjb) are CMOS lines
    here."""
    q = 1 if qinj else 0
    return ["* injection: split, buffers, the pair on I and its DAC, the pair on Q and its DAC",
            f"Vinjen inj_en 0 {inj_en}",
            f"Vqen qen 0 {inj_en if qinj else 0}",
            f"Vqinj qinj 0 {{{q}*vdd}}",
            f"Vqinjb qinjb 0 {{{1 - q}*vdd}}",
            clock,
            *code_lines("g", bits(inj_code, 6)),
            "Xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n 0 ref_ppf",
            "Xpbi ppi_p ppi_n ref_p ref_n inji_p inji_n qinjb qinj inj_en ib_cml vdd 0 ppf_buf",
            "Xpbq ppq_p ppq_n 0 0 injq_p injq_n qinjb vdd qen ib_cml vdd 0 ppf_buf",
            "Xinj inji_p inji_n i_p i_n inj_tail inj_en vdd 0 inj_pair",
            "Xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd 0 inj_dac",
            "Xinjq injq_p injq_n q_n q_p injq_tail qen vdd 0 inj_pair",
            "Xidacq g0 g1 g2 g3 g4 g5 qen ib_inj injq_tail vdd 0 inj_dac"]


def clock_sources(per: str | None = "{1/finj}", delay: str = "0", swing: str = "0.25") -> str:
    """The incoming clock: trapezoid 0.8 V +- swing each side, 20-80 % in 25 ps (0-100 % in
    41.7 ps), behind 50 ohm each side; per, delay and swing are numbers or expressions
    (parameters).  It sits at its 0.8 V common mode until `delay` and then starts with a
    half edge (a pulse source in series with a step that cancels the pulse's first level),
    so that the AC-coupled gates see no step of their mean.  per=None: both sides held at
    0.8 V (no clock)."""
    if per is None:
        return "\n".join(f"Vref_{s} src_{s} 0 0.8\nRsrc_{s} src_{s} ref_{s} 50" for s in ("p", "n"))
    tr = 25e-12 / 0.6
    un = lambda x: x.strip("{}")  # noqa: E731
    out = []
    for side, sgn in (("p", 1), ("n", -1)):
        v1 = f"{{{'-' if sgn > 0 else ''}({un(swing)})}}"
        v2 = f"{{{'' if sgn > 0 else '-'}({un(swing)})}}"
        pw = f"{{({un(per)})/2-{tr:.4e}}}"
        lead = f"{{0.8{'+' if sgn > 0 else '-'}({un(swing)})}}"
        out += [f"Vref_{side} src_{side} mid_{side} pulse({v1} {v2} {delay} {tr:.4e} {tr:.4e} {pw} {per})",
                (f"Vrefm_{side} mid_{side} 0 pwl(0 {lead} {tr:.4e} 0.8)" if un(delay) == "0" else
                 f"Vrefm_{side} mid_{side} 0 pwl(0 {lead} {{{un(delay)}}} {lead} {{{un(delay)}+{tr:.4e}}} 0.8)"),
                f"Rsrc_{side} src_{side} ref_{side} 50"]
    return "\n".join(out)


def oscillator_lines(netlist_text: str, *, amp_code: int = RESET_AMP_CODE, bank_bits=None,
                     loads: bool = False, injection: dict | None = None) -> list[str]:
    """The oscillator's netlist lines (see the module text).  injection: dict(code=, en=,
    clock=) or None for no injection path."""
    ports = subckt_ports(netlist_text)
    require(ports, BLOCKS + (LOAD_BLOCKS if loads else ()) + (INJ_BLOCKS if injection else ()))
    if bank_bits is None:
        bank_bits = bits(BANK_MID, 5)
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vct ct 0 {vdd}",
        "Vdac vdac 0 {vdd}",
        bias_line(ports),
        *code_lines("a", bits(amp_code, 6)),
        "Xtdac a0 a1 a2 a3 a4 a5 ib_osc icore icpl vdac 0 tail_dac",
        "Xosc i_p i_n q_p q_n icore icpl vdd 0 qosc",
        *tank_lines(list(bank_bits)),
    ]
    if loads:
        lines += LOAD_LINES
    if injection:
        lines += injection_lines(injection["code"], injection["en"], injection["clock"],
                                 qinj=bool(injection.get("qinj", False)))
    return lines


def kick_lines(kick, kick_v: float, t0: float = 0.2e-9) -> list[str]:
    """Start-up kicks: steps (or sine bursts) through 50 ohm and 5 fF onto each tank node.
    kick = (I polarity, Q polarity, Q delay in periods after I[, burst cycles])."""
    ki, kq, dq = kick[:3]
    burst = kick[3] if len(kick) > 3 else 0
    period = 1.0 / F_NOM
    t_i = t0 + max(0.0, -dq) * period
    t_q = t0 + max(0.0, dq) * period
    lines = []
    for t, k, tk in (("i", ki, t_i), ("q", kq, t_q)):
        for side, sgn in (("p", 1), ("n", -1)):
            amp = kick_v * k * sgn
            if burst > 0:
                n = int(burst * 20)
                pts = ["0 0"] + [f"{tk + j * period / 20:.6e} "
                                 f"{amp * np.sin(2 * np.pi * j / 20):.6f}" for j in range(n + 1)]
                pwl = " ".join(pts)
            else:
                pwl = f"0 0 {tk:.6e} 0 {tk + 20e-12:.6e} {amp}"
            lines += [f"Vk_{t}{side} k_{t}{side} 0 PWL({pwl})",
                      f"Rk_{t}{side} k_{t}{side} kk_{t}{side} 50",
                      f"Ck_{t}{side} kk_{t}{side} {t}_{side} 5f"]
    return lines


TAIL_PROBES = [f"@n.xosc.{d}.nsg13_lv_nmos[ids]" for g in TAIL_DEVICES.values() for d in g]


def startup_deck(c: dict, header: Path, netlist: Path, wavefile: str, *, code: int = RESET_AMP_CODE,
                 bank: int = BANK_MID, kick=(1, 0, 0.0), tstop: float = 20e-9, kick_v: float = 0.5,
                 loads: bool = True, injection: bool = True) -> str:
    """One start-up from a kick, injection gated (the incoming clock off), with the tail
    currents saved for the coupling ratio."""
    step = 1.0 / F_NOM / STEPS_PER_CYCLE
    inj = None
    if injection:
        inj = dict(code=RESET_INJ_CODE, en="0", clock=clock_sources(per=None))
    lines = [f"* oscillator start-up: corner {c['name']}, amp_code {code}, bank {bank}, kick {kick}",
             f".include {header}", f".include {netlist}"]
    lines += oscillator_lines(Path(netlist).read_text(), amp_code=code, bank_bits=bits(bank, 5),
                              loads=loads, injection=inj)
    lines += kick_lines(kick, kick_v)
    lines += [
        ".options method=trap",
        f".tran {step:.6e} {tstop:.6e} 0 {step:.6e}",
        ".control",
        "save v(i_p) v(i_n) v(q_p) v(q_n) i(vct) i(vdac) " + " ".join(TAIL_PROBES),
        "run",
        "let vi = v(i_p) - v(i_n)",
        "let vq = v(q_p) - v(q_n)",
        "let icc = -i(vct)",
        "let idac = -i(vdac)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wavefile} vi vq icc idac " + " ".join(TAIL_PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(c: dict, workdir: Path, code: int = RESET_AMP_CODE, bank: int = BANK_MID,
             kick=(1, 0, 0.0), tstop: float = 20e-9, name: str = "qosc",
             netlist: Path | None = None, window_cycles: int = 20, kick_v: float = 0.5,
             loads: bool = True, injection: bool = True, header: Path | None = None) -> dict:
    """Run one start-up and measure it over the last window_cycles cycles.  header: a model
    header of the caller's (a mismatch sample's), else $SIGNOFF_HEADER or the corner's own."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = spice.header_path(workdir) if os.environ.get("SIGNOFF_HEADER") else _header(c, workdir)
    if netlist is None:
        netlist = spice.netlist_path(workdir)
    wave = f"{name}.dat"
    (workdir / wave).unlink(missing_ok=True)
    deck = startup_deck(c, header, netlist, wave, code=code, bank=bank, kick=kick, tstop=tstop,
                        kick_v=kick_v, loads=loads, injection=injection)
    spice.run(deck, workdir, name=name)
    w = read_wrdata(workdir / wave, ["vi", "vq", "icc", "idac"] + TAIL_PROBES)
    t = w["time"]
    res = {"t": t, "vi": w["vi"], "vq": w["vq"]}
    t_win = tstop - window_cycles / F_NOM
    sel = t >= t_win

    def mean(x):
        return float(np.trapezoid(x[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    i_core = sum(mean(w[f"@n.xosc.{d}.nsg13_lv_nmos[ids]"]) for d in TAIL_DEVICES["core"])
    i_cpl = sum(mean(w[f"@n.xosc.{d}.nsg13_lv_nmos[ids]"]) for d in TAIL_DEVICES["cpl"])
    res.update(i_qosc=mean(w["icc"]), i_dac=mean(w["idac"]), i_core=i_core, i_cpl=i_cpl,
               coupling_ratio=i_cpl / i_core if i_core > 0 else float("nan"))
    try:
        res["freq"] = frequency(t, w["vi"], t_from=t_win)
        res["amp_i"] = settled_amplitude(t, w["vi"], window_cycles // 2)
        res["amp_q"] = settled_amplitude(t, w["vq"], window_cycles // 2)
        res["phase"] = phase_lead_deg(t, w["vi"], w["vq"], t_from=t_win)
        res["t90"] = time_to_amplitude(t, w["vi"], 0.9 * res["amp_i"])
    except MeasureError as exc:
        res.update(freq=float("nan"), amp_i=float("nan"), amp_q=float("nan"),
                   phase=float("nan"), t90=float("nan"), error=str(exc))
    return res


def design_setup(corner: str, folder: str):
    """A design bench's corner, run folder ($SIGNOFF_DIR, else /tmp/work/<folder>/<corner>),
    model header and leaf netlist: (corner dict, folder, header path, netlist path)."""
    c = dict(spice.CORNERS[corner], name=corner)
    wd = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/work/{folder}") / corner
    wd.mkdir(parents=True, exist_ok=True)
    return c, wd, _header(c, wd), spice.netlist_path(wd)


def _header(c: dict, workdir: Path) -> Path:
    path = Path(workdir) / f"header_{c['name']}.spice"
    path.write_text(spice.header(c))
    return path


def report(res: dict) -> None:
    print(f"freq_ghz = {res['freq'] / 1e9:.4f}")
    print(f"amp_i_diff = {res['amp_i']:.4f}")
    print(f"amp_q_diff = {res['amp_q']:.4f}")
    print(f"iq_phase_deg = {res['phase']:.2f}")
    print(f"i_qosc_ma = {res['i_qosc'] * 1e3:.4f}")
    print(f"i_dac_ma = {res['i_dac'] * 1e3:.4f}")
    print(f"i_core_ma = {res['i_core'] * 1e3:.4f}")
    print(f"i_cpl_ma = {res['i_cpl'] * 1e3:.4f}")
    print(f"coupling_ratio = {res['coupling_ratio']:.4f}")
    print(f"t90_ns = {res['t90'] * 1e9:.3f}")
    if "error" in res:
        print(f"# measurement failed: {res['error']}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, choices=sorted(spice.CORNERS))
    ap.add_argument("--code", type=int, default=RESET_AMP_CODE)
    ap.add_argument("--bank", type=int, default=BANK_MID)
    ap.add_argument("--tstop", type=float, default=20e-9)
    ap.add_argument("--bare", action="store_true", help="no injection path and no other loads")
    ap.add_argument("--kick", default="1,0,0",
                    help="I polarity, Q polarity, Q delay in periods[, burst cycles]")
    ap.add_argument("--kick-v", type=float, default=0.5, help="kick step or burst amplitude, V")
    args = ap.parse_args(argv)
    c = dict(spice.CORNERS[args.corner], name=args.corner) if args.corner else spice.corner()
    kv = [float(x) for x in args.kick.split(",")]
    if len(kv) not in (3, 4):
        ap.error("--kick takes three or four numbers")
    kick = (int(kv[0]), int(kv[1]), kv[2]) + ((kv[3],) if len(kv) == 4 else ())
    workdir = RUN_DIR / f"tb_{c['name']}"
    workdir.mkdir(parents=True, exist_ok=True)
    res = simulate(c, workdir, code=args.code, bank=args.bank, kick=kick, tstop=args.tstop,
                   kick_v=args.kick_v, loads=not args.bare, injection=not args.bare,
                   name=f"qosc_c{args.code}_b{args.bank}")
    print(f"# corner {c['name']}, amp_code {args.code}, bank {args.bank}, "
          f"{'bare' if args.bare else 'with the injection path (gated) and the tank loads'}; "
          f"{spice.netlist_source(spice.netlist_path(workdir))}")
    report(res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
