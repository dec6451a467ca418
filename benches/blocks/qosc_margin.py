"""Start-up margin of the oscillator core (design bench, schematic): the core's small-signal
negative conductance at its balanced operating point against the loaded tank's loss.

At one corner (or each of tt, slow, fast), for the reset amplitude code (28) and the code in
use (qosc_tb.AMP_IN_USE: 30 / 57 / 15 at tt / slow / fast), and the bank codes BANKS (the
reset code 16, the quadrature bench's code in use, the lowest and the highest):

  op    .op of the whole oscillator deck as the IP has it (qosc_tb.oscillator_lines: qosc,
        both tanks with coil, cap_bank and two clk_wire, the tanks' other loads (peak
        detectors, the chain's buffer and divider on I, the dummy buffer on Q, the monitor's
        buffers), the injection path gated (pair on I, dummy on Q, the clock at its common
        mode), tail_dac and bias_cgm) at the amplitude code and bank code 16: the tank
        nodes' voltages, and each cross-coupled device's gm, gds and drain current.
  core  AC, 5.8 to 7.9 GHz: qosc alone with tail_dac and bias_cgm at the amplitude code, its
        four tank ports held by sources at the op's voltages, which carry the AC drive:
        (own) a differential 1 V on the I ports, the Q ports at AC ground: the I tank's own
        pair, its coupling devices' and delay network's loading, no help from Q; (mode) the
        same on I with the Q ports driven 1 V differential lagging I by 90 degrees (the
        wanted mode, I leading Q): what the core gives each tank in the mode that starts.
        Y_core = (i_p - i_n) / (2 v_d), the currents into the core's ports.
  tank  AC, the same band: the deck of `op` without qosc, 1 A of differential AC current into
        each tank: Y_tank = 0.5 / (v(p) - v(n)).

Figures (start_margin): the frequency where Im(Y_tank + Y_core) = 0, there Rp_diff =
1 / Re(Y_tank), the core's negative conductance G_core = -Re(Y_core), the margin
G_core / Re(Y_tank) (oscillation starts above 1), and the small-signal growth rate of the
envelope, -Re(Y_tot) / (d Im(Y_tot) / d omega) (for a parallel RLC that is -G/(2C)); also the
review's figure gm Rp_diff / 2 from one device's op gm.  The tank's loads sit at vdd for DC
here (no qosc current through the coil; a few mV off the op's tank voltage).

With --no-loads the tanks' other loads are left out of `op` and `tank`, as the osc bench's
deck (and the start-up sweep's, benches/startup.py) leaves them: its growth rate is then the
one that the sweep's transients measure.

Usage: python3 benches/blocks/qosc_margin.py [--corner tt slow fast] [--no-loads] [--out FILE.md]
Exits non-zero when a simulation fails or a figure cannot be formed.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent.parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "blocks"))

import qosc_tb  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

F_LO, F_HI, N_F = 5.8e9, 7.9e9, 211      # 10 MHz a point; slow's bank code 31 sits near 6.2 GHz
CODE_IN_USE = {"tt": 13, "slow": 5, "fast": 23}     # benches/quadrature.py's bank codes in use
BANKS = (16, "in use", 0, 31)
DEVICES = ("xmi1", "xmi2", "xmq1", "xmq2")
PARAMS = ("gm", "gds", "ids")


def start_margin(f, y_tank, y_core) -> dict:
    """Start-up figures of a tank and a core from their differential admittances on one
    frequency grid (complex arrays, siemens).  The zero of Im(Y_tank + Y_core) (the start-up
    frequency; linear interpolation between the grid points around it, exactly one zero
    required), and there: rp_ohm = 1/Re(Y_tank), g_core = -Re(Y_core), margin =
    g_core/Re(Y_tank), growth = -Re(Y_tot)/(d Im(Y_tot)/d omega) (1/s).  MeasureError on an
    unequal grid, a non-increasing grid, no zero or more than one, or a lossless tank."""
    f = np.asarray(f, dtype=float)
    yt = np.asarray(y_tank, dtype=complex)
    yc = np.asarray(y_core, dtype=complex)
    if not (f.shape == yt.shape == yc.shape) or f.ndim != 1 or f.size < 3:
        raise MeasureError("frequency and admittance arrays differ in shape or hold under 3 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(yt)) and np.all(np.isfinite(yc))):
        raise MeasureError("NaN or infinite admittance")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequency grid does not increase")
    b = (yt + yc).imag
    k = np.nonzero(np.sign(b[:-1]) != np.sign(b[1:]))[0]
    if k.size != 1:
        raise MeasureError(f"Im(Y_tank + Y_core) has {k.size} zeros in "
                           f"{f[0] / 1e9:.3f} to {f[-1] / 1e9:.3f} GHz, not one")
    i = int(k[0])
    x = b[i] / (b[i] - b[i + 1])
    f0 = f[i] + x * (f[i + 1] - f[i])

    def at(y):
        return y[i] + x * (y[i + 1] - y[i])

    gt = float(at(yt).real)
    gc = float(-at(yc).real)
    if not gt > 0:
        raise MeasureError(f"the tank's conductance {gt:.4g} S is not positive")
    db_dw = (b[i + 1] - b[i]) / (2 * np.pi * (f[i + 1] - f[i]))
    if not db_dw > 0:
        raise MeasureError("Im(Y_tot) falls with frequency at its zero: not a parallel resonance")
    return {"f0": float(f0), "rp_ohm": 1.0 / gt, "g_tank": gt, "g_core": gc,
            "margin": gc / gt, "growth": float((gc - gt) / db_dw)}


def _head(c, header, netlist, what):
    return [f"* qosc_margin {what}: corner {c['name']}", f".include {header}", f".include {netlist}"]


def op_deck(c, header, netlist, code: int, loads: bool = True) -> str:
    text = Path(netlist).read_text()
    lines = _head(c, header, netlist, f"op, amp_code {code}")
    lines += qosc_tb.oscillator_lines(text, amp_code=code, bank_bits=qosc_tb.bits(qosc_tb.BANK_MID, 5),
                                      loads=loads, injection=dict(code=qosc_tb.RESET_INJ_CODE, en="0",
                                                                 clock=qosc_tb.clock_sources(per=None)))
    lines += [".control", "op"]
    for n in ("i_p", "i_n", "q_p", "q_n"):
        lines += [f"let v_{n} = v({n})", f"echo op_v_{n} = $&v_{n}"]
    for d in DEVICES:
        for p in PARAMS:
            lines += [f"let {d}_{p} = @n.xosc.{d}.nsg13_lv_nmos[{p}]", f"echo op_{d}_{p} = $&{d}_{p}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(c, header, netlist, code: int, vport: dict, q_phase: float | None, wave: str) -> str:
    """qosc with tail_dac and bias_cgm, ports held at vport; AC 1 V differential on I, on Q
    lagging by 90 degrees when q_phase is -90 (None: Q at AC ground)."""
    ports = qosc_tb.subckt_ports(Path(netlist).read_text())
    qosc_tb.require(ports, ("bias_cgm", "tail_dac", "qosc"))
    lines = _head(c, header, netlist, f"core, amp_code {code}, Q phase {q_phase}")
    lines += ["Vdd vdd 0 {vdd}", "Vdac vdac 0 {vdd}", qosc_tb.bias_line(ports),
              *qosc_tb.code_lines("a", qosc_tb.bits(code, 6)),
              "Xtdac a0 a1 a2 a3 a4 a5 ib_osc icore icpl vdac 0 tail_dac",
              "Xosc i_p i_n q_p q_n icore icpl vdd 0 qosc"]
    for t, ph in (("i", 0.0), ("q", q_phase)):
        for side, extra in (("p", 0.0), ("n", 180.0)):
            ac = "" if ph is None else f" ac 0.5 {ph + extra:.1f}"
            lines.append(f"V{t}{side} {t}_{side} 0 dc {vport[f'{t}_{side}']:.6f}{ac}")
    lines += [".control", f"ac lin {N_F} {F_LO:.4e} {F_HI:.4e}",
              "let yi = (i(vin) - i(vip)) / (2 * (v(i_p) - v(i_n)))",
              "let yq = (i(vqn) - i(vqp)) / (2 * (v(q_p) - v(q_n)))" if q_phase is not None
              else "let yq = yi",
              "let yir = real(yi)", "let yii = imag(yi)", "let yqr = real(yq)", "let yqi = imag(yq)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {wave} yir yii yqr yqi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_deck(c, header, netlist, bank: int, wave: str, loads: bool = True) -> str:
    text = Path(netlist).read_text()
    lines = _head(c, header, netlist, f"tank, bank {bank}")
    osc = qosc_tb.oscillator_lines(text, amp_code=qosc_tb.RESET_AMP_CODE,
                                   bank_bits=qosc_tb.bits(bank, 5), loads=loads,
                                   injection=dict(code=qosc_tb.RESET_INJ_CODE, en="0",
                                                  clock=qosc_tb.clock_sources(per=None)))
    dropped = [ln for ln in osc if ln.startswith("Xosc ")]
    if len(dropped) != 1:
        raise qosc_tb.DeckError("the oscillator deck has no single qosc instance to leave out")
    lines += [ln for ln in osc if not ln.startswith("Xosc ")]
    for t in ("i", "q"):
        lines += [f"Iac_{t}p 0 {t}_p dc 0 ac 0.5", f"Iac_{t}n 0 {t}_n dc 0 ac 0.5 180"]
    lines += [".control", f"ac lin {N_F} {F_LO:.4e} {F_HI:.4e}",
              "let yi = 0.5 / (v(i_p) - v(i_n))", "let yq = 0.5 / (v(q_p) - v(q_n))",
              "let yir = real(yi)", "let yii = imag(yi)", "let yqr = real(yq)", "let yqi = imag(yq)",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {wave} yir yii yqr yqi", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_y(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    w = read_wrdata(path, ["yir", "yii", "yqr", "yqi"])
    f = w["time"]
    if f.size != N_F:
        raise MeasureError(f"{path}: {f.size} frequencies, not {N_F}")
    return f, w["yir"] + 1j * w["yii"], w["yqr"] + 1j * w["yqi"]


def run_corner(name: str, workroot: Path, loads: bool = True, codes=None, banks=BANKS,
               netlist: Path | None = None) -> dict:
    """codes: amplitude codes (default the reset code and the code in use); netlist: a leaf
    netlist of the caller's (a design variant), else analog/ as spice.netlist_path makes it."""
    c = dict(spice.CORNERS[name], name=name)
    wd = Path(workroot).resolve() / name
    wd.mkdir(parents=True, exist_ok=True)
    header = qosc_tb._header(c, wd)
    if netlist is None:
        netlist = spice.netlist_path(wd)
    elif not Path(netlist).is_file():
        raise spice.SimulationError(f"no netlist {netlist}")
    if codes is None:
        codes = {qosc_tb.RESET_AMP_CODE, qosc_tb.AMP_IN_USE[name]}
    for code in codes:
        qosc_tb.bits(code, 6)
    res = {"corner": name if loads else f"{name}, no loads", "source": spice.netlist_source(netlist), "codes": {}, "banks": {}}
    for code in sorted(set(codes)):
        figs = spice.figures(spice.run(op_deck(c, header, netlist, code, loads), wd, name=f"op_{code}"))
        try:
            vport = {n: figs[f"op_v_{n}"] for n in ("i_p", "i_n", "q_p", "q_n")}
            dev = {d: {p: figs[f"op_{d}_{p}"] for p in PARAMS} for d in DEVICES}
        except KeyError as exc:
            raise spice.SimulationError(f"op at amp_code {code}: {exc} was not printed") from None
        y = {}
        for tag, qph in (("own", None), ("mode", -90.0)):
            wave = f"core_{code}_{tag}.txt"
            (wd / wave).unlink(missing_ok=True)
            spice.run(core_deck(c, header, netlist, code, vport, qph, wave), wd, name=f"core_{code}_{tag}")
            f, yi, yq = read_y(wd / wave)
            y[tag] = (f, yi, yq)
        res["codes"][code] = {"vport": vport, "dev": dev, "y": y}
    for b in banks:
        bank = CODE_IN_USE[name] if b == "in use" else int(b)
        qosc_tb.bits(bank, 5)
        if bank in res["banks"]:
            continue
        wave = f"tank_{bank}.txt"
        (wd / wave).unlink(missing_ok=True)
        spice.run(tank_deck(c, header, netlist, bank, wave, loads), wd, name=f"tank_{bank}")
        res["banks"][bank] = read_y(wd / wave)
    res["margins"] = []
    for code, cd in res["codes"].items():
        gm = float(np.mean([cd["dev"][d]["gm"] for d in ("xmi1", "xmi2")]))
        for bank, (ft, yti, ytq) in res["banks"].items():
            for tag in ("own", "mode"):
                fc, yci, ycq = cd["y"][tag]
                if not np.allclose(fc, ft):
                    raise MeasureError("the core's and the tank's frequency grids differ")
                for tank, yt, yc in (("I", yti, yci), ("Q", ytq, ycq)):
                    if tag == "own" and tank == "Q":
                        continue          # the own-pair drive is on I only
                    m = start_margin(ft, yt, yc)
                    m.update(code=code, bank=bank, tag=tag, tank=tank, gm=gm,
                             review=gm * m["rp_ohm"] / 2)
                    res["margins"].append(m)
    return res


def table(results: list[dict]) -> list[str]:
    out = ["| corner | amp code | bank code | tank | core drive | f0 (GHz) | Rp_diff (ohm) | "
           "gm, one device (mS) | gm Rp/2 | G_core (mS) | 1/Rp (mS) | margin G_core Rp | growth (1/ns) |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        for m in r["margins"]:
            out.append(f"| {r['corner']} | {m['code']} | {m['bank']} | {m['tank']} | {m['tag']} | "
                       f"{m['f0'] / 1e9:.4f} | {m['rp_ohm']:.1f} | {m['gm'] * 1e3:.2f} | "
                       f"{m['review']:.2f} | {m['g_core'] * 1e3:.3f} | {m['g_tank'] * 1e3:.3f} | "
                       f"**{m['margin']:.2f}** | {m['growth'] / 1e9:.3f} |")
    return out


def op_table(results: list[dict]) -> list[str]:
    out = ["| corner | amp code | v(i_p) (V) | core device gm / gds / ids (mS, mS, mA) |",
           "|---|---|---|---|"]
    for r in results:
        for code, cd in r["codes"].items():
            d = cd["dev"]["xmi1"]
            out.append(f"| {r['corner']} | {code} | {cd['vport']['i_p']:.4f} | "
                       f"{d['gm'] * 1e3:.3f} / {d['gds'] * 1e3:.3f} / {d['ids'] * 1e3:.3f} |")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--workdir", default=str(ROOT / "build" / "qosc_margin"))
    ap.add_argument("--out", default=None, help="write the tables to this markdown file")
    ap.add_argument("--codes", default=None, help="amplitude codes, comma-separated "
                    "(default: the reset code and the corner's code in use)")
    ap.add_argument("--banks", default=None, help="bank codes, comma-separated (default 16, the "
                    "code in use, 0, 31)")
    ap.add_argument("--netlist", default=None, help="a leaf netlist in place of analog/ (a variant)")
    ap.add_argument("--no-loads", action="store_true",
                    help="leave the tanks' other loads out, as the osc bench's deck does")
    args = ap.parse_args(argv)
    results = []
    try:
        codes = None if args.codes is None else [int(x) for x in args.codes.split(",")]
        banks = BANKS if args.banks is None else [int(x) for x in args.banks.split(",")]
    except ValueError:
        ap.error("--codes and --banks take comma-separated integers")
    try:
        for name in args.corner:
            results.append(run_corner(name, Path(args.workdir), loads=not args.no_loads,
                                      codes=codes, banks=banks, netlist=args.netlist))
            print(f"# corner {name}: {results[-1]['source']}", flush=True)
    except (spice.SimulationError, MeasureError, qosc_tb.DeckError, ValueError) as exc:
        print(f"qosc_margin: {exc}", file=sys.stderr)
        return 1
    lines = op_table(results) + [""] + table(results)
    print("\n".join(lines))
    for r in results:
        worst = min(m["margin"] for m in r["margins"] if m["tag"] == "own")
        worst_mode = min(m["margin"] for m in r["margins"] if m["tag"] == "mode")
        tag = r["corner"].replace(", no loads", "_noloads")
        print(f"margin_own_{tag} = {worst:.3f}")
        print(f"margin_mode_{tag} = {worst_mode:.3f}")
    if args.out:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip() or "unknown"
        Path(args.out).write_text(
            f"`python3 benches/blocks/qosc_margin.py {' '.join(sys.argv[1:] if argv is None else argv)}`"
            f", commit {rev}\n\n"
            + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
