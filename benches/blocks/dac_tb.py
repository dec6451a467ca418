"""Block bench of the two DACs, inj_dac and qmon_dac, against their first versions (schematic).

The first versions (54 MOS inj_dac, 85-instance qmon_dac) are read from git at OLD_REV and
renamed inj_dac_old / qmon_dac_old, so each deck holds the first and the present version
side by side under the same corner, bias and load. Without git (or with --no-old) only the
present versions run.

At each corner (tt, slow, fast; or the one corner that signoff gives):
  inj   DC: each DAC mirrored from its own bias stand-in (a diode-connected nunit,
        sg13_lv_nmos w=2u l=0.26u, fed with 50 uA: the project's bias convention), tail held
        at 0.6 V (the weights), 0.3 V and 0.2 V (where the injection pair holds it at high
        codes); codes 0, 1, 2, 4, 8, 16, 32, 63 and 63 with en low. LSB and worst INL of each.
        Transient (tail at 0.3 V): en rises at 1 ns at code 63 (10 ps edge through 100 ohm),
        the code steps 63 -> 31 at 41 ns and 31 -> 32 at 61 ns; the time each DAC's current
        needs to stay within 1 % of its final value after each edge (the value 20 ns later;
        a 20 ps running mean, since trap rings from step to step on the source's current).
  qmon  DC: each DAC joined to its own copy of the monitor's summing node (qmon_avg,
        qmon_mixer with all four switches on, the two cml_buf with their inputs at vdd,
        sa_cmp), swept over all 64 codes: the DAC's part of the comparator's differential
        input (relative to code 32), its LSB and INL, the common mode; the DAC alone with its
        outputs held at 0.45 V: output resistance a side in differential and in common mode,
        and the supply current at codes 0, 32, 63.

Figures are printed as `name = number` (inj_<ver>_<code>_t<mV>_ua, qmon_<ver>_...; ver is
old or new). Every figure comes from the schematics. Scratch output goes to $SIGNOFF_DIR
under signoff, else /tmp/work/dacs/.

Usage: python3 benches/blocks/dac_tb.py [--corner tt slow fast] [--part inj qmon] [--no-old]
"""
from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
from bias_tb import dac_linearity, read_wrdata  # noqa: E402
import qmon_tb  # noqa: E402

OLD_REV = "4f82583"            # the commit that holds the first versions of both DACs
UNIT = "sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"
CODES = [0, 1, 2, 4, 8, 16, 32, 63]
TAILS_MV = [600, 300, 200]
SETTLE_TOL = 0.01
VOUT_HOLD = 0.45               # V, the summing node's common mode (qmon_tb, tt)


# ---------------------------------------------------------------- measurement functions
def worst_rel_dev_pct(reference, values) -> float:
    """Signed relative deviation (percent) of values from reference with the largest
    magnitude; pairs whose reference is below 1e-3 of the largest reference are skipped."""
    r = np.asarray(reference, dtype=float)
    v = np.asarray(values, dtype=float)
    if r.ndim != 1 or r.shape != v.shape or r.size == 0:
        raise ValueError("one value per reference value")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite input")
    big = np.abs(r) > 1e-3 * np.max(np.abs(r))
    if not big.any():
        raise ValueError("reference is all zero")
    d = (v[big] - r[big]) / r[big] * 100.0
    return float(d[int(np.argmax(np.abs(d)))])


def settle_after(t, y, t_edge: float, t_end: float, tol_rel: float) -> float:
    """Time from t_edge until y stays within tol_rel x |final| of its final value, final =
    y at t_end (the record is cut at t_end). Raises if y is not settled over at least the
    last tenth of the window (a signal that only touches its final value at t_end)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise ValueError("time and signal must be 1-D and of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must increase and samples be finite")
    if not (t[0] <= t_edge < t_end <= t[-1]) or tol_rel <= 0:
        raise ValueError("edge, end or tolerance outside the record")
    sel = (t >= t_edge) & (t <= t_end)
    ts, ys = t[sel], y[sel]
    final = float(np.interp(t_end, t, y))
    if final == 0:
        raise ValueError("final value is zero: use an absolute band")
    bad = np.abs(ys - final) > tol_rel * abs(final)
    if not bad.any():
        return 0.0
    last = int(np.nonzero(bad)[0][-1])
    settle = float(ts[min(last + 1, ts.size - 1)] - t_edge)
    if settle > 0.9 * (t_end - t_edge):
        raise ValueError("signal has not settled before the end of the window")
    return settle


def side_resistances(i_p0, i_n0, i_p_dm, i_n_dm, i_p_cm, i_n_cm, dv: float):
    """Output resistance a side of a two-port held by voltage sources, from the currents
    INTO out_p and out_n at rest (0), with +dv/2 on out_p and -dv/2 on out_n (dm), and
    with +dv on both (cm). Returns (differential half-circuit ohm, common-mode ohm a side)."""
    vals = [i_p0, i_n0, i_p_dm, i_n_dm, i_p_cm, i_n_cm, dv]
    if not all(np.isfinite(x) for x in vals) or dv == 0:
        raise ValueError("finite currents and a non-zero step needed")
    di_dm = 0.5 * ((i_p_dm - i_p0) - (i_n_dm - i_n0))
    di_cm = 0.5 * ((i_p_cm - i_p0) + (i_n_cm - i_n0))
    if di_dm == 0 or di_cm == 0:
        raise ValueError("no current change: open port")
    return float(0.5 * dv / di_dm), float(dv / di_cm)


# ---------------------------------------------------------------- netlists
def old_version(block: str) -> str | None:
    """The first version of block from git at OLD_REV, renamed <block>_old; None without git."""
    try:
        text = subprocess.run(["git", "-C", str(ROOT), "show", f"{OLD_REV}:analog/{block}.spice"],
                              capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return None
    return (text.replace(f".subckt {block} ", f".subckt {block}_old ")
                .replace(f".ends {block}", f".ends {block}_old"))


def _header(c: dict) -> str:
    env = os.environ.get("SIGNOFF_HEADER")
    return f".include {env}\n" if env else spice.header(c)


def _netlist(wd: Path, blocks, extra: str) -> str:
    env = os.environ.get("SIGNOFF_NETLIST")
    text = Path(env).read_text() if env else "".join(
        (ROOT / "analog" / f"{b}.spice").read_text() + "\n" for b in blocks)
    path = wd / "dac_cells.spice"
    path.write_text(text + "\n" + extra + "\n")
    return f".include {path}\n"


def _bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} does not fit in 6 bits")
    return [(code >> k) & 1 for k in range(6)]


# ---------------------------------------------------------------- inj_dac
def run_inj(c: dict, wd: Path, vers: list[str]) -> dict[str, float]:
    vdd = c["vdd"]
    extra = old_version("inj_dac") if "old" in vers else ""
    net = _netlist(wd, ["inj_dac"], extra or "")
    lines = [_header(c), net, "Vdd vdd 0 {vdd}", "Vbs vbs 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"Vg{b} g{b} 0 0" for b in range(6)]
    for v in vers:
        sub = "inj_dac_old" if v == "old" else "inj_dac"
        lines += [f"I{v} vbs b{v} 50u", f"XR{v} b{v} b{v} 0 0 {UNIT}", f"Vt{v} t{v} 0 0.6",
                  f"X{v} g0 g1 g2 g3 g4 g5 en b{v} t{v} vdd 0 {sub}"]
    ctl, names = [], []
    for tmv in TAILS_MV:
        ctl += [f"alter vt{v} dc = {tmv / 1000}" for v in vers]
        for code in CODES + ["off"]:
            bits = _bits(63 if code == "off" else code)
            ctl += [f"alter vg{b} dc = {vdd * bits[b]}" for b in range(6)]
            if code == "off":
                ctl.append("alter ven dc = 0")
            ctl.append("op")
            for v in vers:
                n = f"inj_{v}_{code}_t{tmv}_ua"
                ctl += [f"let {n} = -i(vt{v})*1e6", f"print {n}"]
                names.append(n)
            if code == "off":
                ctl.append(f"alter ven dc = {vdd}")
    deck = "* dac_tb inj\n" + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    f = spice.figures(spice.run(deck, wd, "dac_inj"))
    missing = [n for n in names if n not in f]
    if missing:
        raise spice.SimulationError(f"dac_inj: ngspice printed no {missing[:4]}")
    res = {n: f[n] for n in names}
    for v in vers:
        for tmv in TAILS_MV:
            lsb, inl = dac_linearity(CODES, [res[f"inj_{v}_{k}_t{tmv}_ua"] for k in CODES])
            res[f"inj_{v}_lsb_t{tmv}_ua"] = lsb
            res[f"inj_{v}_inl_t{tmv}_lsb"] = inl
    if "old" in vers:
        for tmv in TAILS_MV:
            res[f"inj_new_vs_old_t{tmv}_pct"] = worst_rel_dev_pct(
                [res[f"inj_old_{k}_t{tmv}_ua"] for k in CODES],
                [res[f"inj_new_{k}_t{tmv}_ua"] for k in CODES])
    res.update(run_inj_tran(c, wd, vers, net))
    return res


def run_inj_tran(c: dict, wd: Path, vers: list[str], net: str) -> dict[str, float]:
    vdd = c["vdd"]
    edges = [(1e-9, "en"), (41e-9, "c31"), (61e-9, "c32")]
    t_stop = 81e-9
    lines = [_header(c), net, "Vdd vdd 0 {vdd}", "Vbs vbs 0 {vdd}",
             f"Ven en0 0 pwl(0 0 1n 0 1.01n {vdd})", "Ren en0 en 100"]
    b63, b31, b32 = _bits(63), _bits(31), _bits(32)
    for b in range(6):
        pts = [(0, b63[b]), (41e-9, b63[b]), (41.01e-9, b31[b]), (61e-9, b31[b]), (61.01e-9, b32[b])]
        lines += [f"Vg{b} g{b}0 0 pwl(" + " ".join(f"{t:g} {vdd * x:g}" for t, x in pts) + ")",
                  f"Rg{b} g{b}0 g{b} 100"]
    for v in vers:
        sub = "inj_dac_old" if v == "old" else "inj_dac"
        lines += [f"I{v} vbs b{v} 50u", f"XR{v} b{v} b{v} 0 0 {UNIT}", f"Vt{v} t{v} 0 0.3",
                  f"X{v} g0 g1 g2 g3 g4 g5 en b{v} t{v} vdd 0 {sub}"]
    lines += [".options method=trap", f".tran 5p {t_stop:g} 0 5p"]
    ctl = ["run", "set wr_singlescale", "set wr_vecnames",
           "wrdata inj_tran.txt " + " ".join(f"i(vt{v})" for v in vers)]
    deck = "* dac_tb inj tran\n" + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    (wd / "inj_tran.txt").unlink(missing_ok=True)
    spice.run(deck, wd, "dac_inj_tran")
    d = read_wrdata(wd / "inj_tran.txt", [f"i(vt{v})" for v in vers])
    res = {}
    # trap rings from step to step on the holding source's current: judge a 20 ps mean
    tu = np.arange(0.0, t_stop, 5e-12)
    for v in vers:
        y = np.convolve(np.interp(tu, d["time"], -d[f"i(vt{v})"]), np.ones(4) / 4, mode="same")
        for k, (te, tag) in enumerate(edges):
            t_end = edges[k + 1][0] if k + 1 < len(edges) else t_stop
            res[f"inj_{v}_settle_{tag}_ns"] = settle_after(tu, y, te, t_end - 0.05e-9,
                                                           SETTLE_TOL) * 1e9
    return res


# ---------------------------------------------------------------- qmon_dac
def run_qmon(c: dict, wd: Path, vers: list[str]) -> dict[str, float]:
    vdd = c["vdd"]
    buf = "cml_buf" if (ROOT / "analog" / "cml_buf.spice").is_file() else "qmon_tb_cml"
    cmp_ = "sa_cmp" if (ROOT / "analog" / "sa_cmp.spice").is_file() else "qmon_tb_cmp"
    extra = (old_version("qmon_dac") if "old" in vers else "") or ""
    if buf == "qmon_tb_cml":
        extra += qmon_tb.STANDIN_CML
    if cmp_ == "qmon_tb_cmp":
        extra += qmon_tb.STANDIN_CMP
    blocks = ["qmon_mixer", "qmon_avg", "qmon_dac"] + [b for b in (buf, cmp_) if not b.startswith("qmon_tb")]
    net = _netlist(wd, blocks, extra)
    lines = [_header(c), net, "Vdd vdd 0 {vdd}", "Vbias vbsup 0 {vdd}", "Iref vbsup nb 50u",
             f"XMref nb nb 0 0 {UNIT}", "Vsw sw 0 0", "Vclk clk 0 0"]
    lines += [f"Vb{k} b{k} 0 0" for k in range(6)]
    for v in vers:
        sub = "qmon_dac_old" if v == "old" else "qmon_dac"
        mb = spice.monitor_buffer_params() if buf == "cml_buf" else ""
        lines += [f"Xbi{v} vdd vdd bip{v} bin{v} nb vdd 0 {buf}{mb}",
                  f"Xbq{v} vdd vdd bqp{v} bqn{v} nb vdd 0 {buf}{mb}",
                  f"Xmix{v} bip{v} bin{v} bqp{v} bqn{v} sw mop{v} mon{v} vdd 0 qmon_mixer",
                  f"Xavg{v} mop{v} mon{v} sp{v} sn{v} 0 qmon_avg",
                  f"Xcmp{v} clk sp{v} sn{v} cop{v} con{v} vdd 0 {cmp_}",
                  f"X{v} b0 b1 b2 b3 b4 b5 sp{v} sn{v} vdd 0 {sub}",
                  # the DAC alone, outputs held, own supply (output resistance, current)
                  f"Vs{v} vs{v} 0 {{vdd}}",
                  f"Vop{v} op{v} 0 {VOUT_HOLD}", f"Von{v} on{v} 0 {VOUT_HOLD}",
                  f"Xa{v} b0 b1 b2 b3 b4 b5 op{v} on{v} vs{v} 0 {sub}"]
    ctl = ["let code = 0", "while code < 64"]
    for k in range(6):
        ctl += [f"  let bit = floor(code / {2 ** k}) - 2 * floor(code / {2 ** (k + 1)})",
                f"  alter vb{k} dc = $&bit * {vdd}"]
    ctl += ["  op", "  echo \"$&code " + " ".join(f"$&v(sp{v}) $&v(sn{v})" for v in vers) +
            "\" >> qmon_sweep.txt", "  let code = code + 1", "end"]
    names = []
    for code in (0, 32, 63):
        bits = _bits(code)
        ctl += [f"alter vb{k} dc = {vdd * bits[k]}" for k in range(6)]
        steps = [("r", 0, 0), ("d", 0.005, -0.005), ("m", 0.01, 0.01)]
        for tag, dp, dn in steps:
            ctl += [f"alter vop{v} dc = {VOUT_HOLD + dp}" for v in vers]
            ctl += [f"alter von{v} dc = {VOUT_HOLD + dn}" for v in vers]
            ctl.append("op")
            for v in vers:
                # current into the DAC's out_p/out_n from the holding sources
                for side in ("p", "n"):
                    n = f"q_{v}_{code}_{tag}_i{side}"
                    ctl += [f"let {n} = -i(vo{side}{v})", f"print {n}"]
                    names.append(n)
                if tag == "r":
                    n = f"q_{v}_{code}_idd"
                    ctl += [f"let {n} = -i(vs{v})", f"print {n}"]
                    names.append(n)
    deck = "* dac_tb qmon\n" + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    (wd / "qmon_sweep.txt").unlink(missing_ok=True)
    f = spice.figures(spice.run(deck, wd, "dac_qmon"))
    missing = [n for n in names if n not in f]
    if missing:
        raise spice.SimulationError(f"dac_qmon: ngspice printed no {missing[:4]}")
    rows = [ln.split() for ln in (wd / "qmon_sweep.txt").read_text().splitlines() if ln.strip()]
    data = np.array([[float(x) for x in r] for r in rows])
    if data.shape != (64, 1 + 2 * len(vers)) or not np.array_equal(data[:, 0], np.arange(64)):
        raise spice.SimulationError(f"dac_qmon: sweep file has shape {data.shape}")
    res = {}
    parts = {}
    for j, v in enumerate(vers):
        sp, sn = data[:, 1 + 2 * j], data[:, 2 + 2 * j]
        diff = sp - sn
        part = diff - diff[32]
        parts[v] = part
        lsb, inl = qmon_tb.dac_lsb_and_inl(part)
        res[f"qmon_{v}_lsb_mv"] = abs(lsb) * 1e3
        res[f"qmon_{v}_inl_lsb"] = inl
        res[f"qmon_{v}_range_mv"] = (part[0] - part[63]) * 1e3
        for code in CODES:
            res[f"qmon_{v}_{code}_mv"] = part[code] * 1e3
        cm = 0.5 * (sp + sn)
        res[f"qmon_{v}_cm_c32_v"] = float(cm[32])
        res[f"qmon_{v}_cm_span_mv"] = float(np.ptp(cm)) * 1e3
        for code in (0, 32, 63):
            g = lambda tag, s: f[f"q_{v}_{code}_{tag}_i{s}"]  # noqa: E731
            rdm, rcm = side_resistances(g("r", "p"), g("r", "n"), g("d", "p"), g("d", "n"),
                                        g("m", "p"), g("m", "n"), 0.01)
            res[f"qmon_{v}_rdm_c{code}_kohm"] = rdm / 1e3
            res[f"qmon_{v}_rcm_c{code}_kohm"] = rcm / 1e3
            res[f"qmon_{v}_idd_c{code}_ua"] = f[f"q_{v}_{code}_idd"] * 1e6
    if "old" in vers:
        res["qmon_new_minus_old_max_lsb"] = float(
            np.max(np.abs(parts["new"] - parts["old"])) / (res["qmon_old_lsb_mv"] * 1e-3))
    return res


# ---------------------------------------------------------------- main
def table(figs: dict[str, float], vers: list[str]) -> list[str]:
    """Human-readable old/new table (comment lines)."""
    out = []
    if any(k.startswith("inj_") for k in figs):
        for tmv in TAILS_MV:
            out.append(f"# inj_dac, tail {tmv} mV, uA: code " + " ".join(f"{k:>8}" for k in CODES + ["en-low"]))
            for v in vers:
                out.append(f"#   {v:3s}                       " + " ".join(
                    f"{figs[f'inj_{v}_{k}_t{tmv}_ua']:8.2f}" for k in CODES + ["off"]))
    if any(k.startswith("qmon_") for k in figs):
        out.append("# qmon_dac, DAC part of V(out_p)-V(out_n), mV: code " + " ".join(f"{k:>7}" for k in CODES))
        for v in vers:
            out.append(f"#   {v:3s}                                    " + " ".join(
                f"{figs[f'qmon_{v}_{k}_mv']:7.3f}" for k in CODES))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=["tt", "slow", "fast"], choices=sorted(spice.CORNERS))
    ap.add_argument("--part", nargs="+", default=["inj", "qmon"], choices=["inj", "qmon"])
    ap.add_argument("--no-old", action="store_true", help="run the present versions only")
    args = ap.parse_args(argv)
    vers = ["new"] if (args.no_old or old_version("inj_dac") is None) else ["old", "new"]
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    base = Path(os.environ.get("SIGNOFF_DIR") or "/tmp/work/dacs")
    for cn in ([None] if signoff else args.corner):
        c = spice.corner() if cn is None else dict(spice.CORNERS[cn], name=cn)
        wd = base / c["name"]
        wd.mkdir(parents=True, exist_ok=True)
        print(f"# corner {c['name']} (schematic, benches/blocks/dac_tb.py; versions {' '.join(vers)})")
        figs: dict[str, float] = {}
        if "inj" in args.part:
            figs.update(run_inj(c, wd, vers))
        if "qmon" in args.part:
            figs.update(run_qmon(c, wd, vers))
        for ln in table(figs, vers):
            print(ln)
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
