"""The supply network alone: how the logic's current rides on the IP's rails (a design aid).

    python3 benches/supply_network.py             # the network, ideal R, L and C at tt
    python3 benches/supply_network.py --devices   # and the kit's devices of vddl's decoupling

No transistor and no lock run: the package of benches/loop.py (each supply pin's bond wire,
R_BOND and L_BOND, ground on two in parallel) and the on-die decoupling of
analog/iresclk_top.spice as ideal R and C at their tt values, driven by the logic's current
(benches/loop.py, read_logic_current: flow/logic_current_tt.csv, one clk_ctl cycle) from vddl
to vss, harmonic by harmonic (nodal analysis at each harmonic of 109.375 MHz, up to the
99th); no other block's current. For each way of feeding vddl (DESIGNS) it prints the peak
amplitude (mV) of vddl - vss, vddd - vss and vdd - vss at 109.375, 218.75 and 437.5 MHz, the
ground bond's current (mA) there, and vddl's periodic waveform's peak to peak and lowest
point below its mean (mV). With --devices it also runs ngspice at each corner on the kit's
devices: one thin-oxide NMOS unit's capacitance (w=10u l=2u, gate to the rest, AC), the
gate leakage of vddl's 4688 units at the corner's supply (.op) and the resistance of the
damping rsil (w=80u l=10u, .op).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import spice  # noqa: E402

NODES = ("vdd", "vddd", "vddl", "vss")
# on-die decoupling of vdd and vddd (analog/iresclk_top.spice, tt): (C direct, C behind R, R)
DECAP_VDD = (40e-12, 120e-12, 3.3)
DECAP_VDDD = (40e-12, 60e-12, 5.4)
# ways of feeding the logic's rail: "strap" vddl from vddd through R with C on vddl (before
# 6d442d1); "pin" vddl on its own bond with C direct and C2 behind R2
DESIGNS = {
    "strap 2 ohm, 400 pF (before 6d442d1)": dict(kind="strap", r=2.0, c=400e-12),
    "own pin, 400 pF": dict(kind="pin", c=400e-12, c2=0.0, r2=0.0),
    "own pin, 800 pF + 400 pF behind 1.0 ohm (6d442d1)": dict(kind="pin", c=800e-12,
                                                              c2=400e-12, r2=1.0),
}
HARMONICS = (1, 2, 4)              # 109.375, 218.75, 437.5 MHz
N_HARM = 99


def admittance(f: float, design: dict) -> np.ndarray:
    """The nodal admittance matrix (NODES order) of the network at f; the package's far side
    is the reference node (its ideal sources are shorts at f > 0)."""
    w = 2j * np.pi * f
    y = np.zeros((4, 4), complex)

    def branch(a: int, b: int | None, yy: complex) -> None:
        y[a, a] += yy
        if b is not None:
            y[b, b] += yy
            y[a, b] -= yy
            y[b, a] -= yy

    def rc(c: float, r: float) -> complex:
        return 1.0 / (r + 1.0 / (w * c))

    bond = 1.0 / (loop.R_BOND + w * loop.L_BOND)
    branch(0, None, bond)
    branch(1, None, bond)
    branch(3, None, 1.0 / (loop.R_BOND / 2 + w * loop.L_BOND / 2))
    for node, (cd, c2, r2) in ((0, DECAP_VDD), (1, DECAP_VDDD)):
        branch(node, 3, w * cd)
        branch(node, 3, rc(c2, r2))
    if design["kind"] == "strap":
        branch(1, 2, 1.0 / design["r"])
        branch(2, 3, w * design["c"])
    elif design["kind"] == "pin":
        branch(2, None, bond)
        branch(2, 3, w * design["c"])
        if design["c2"] > 0:
            branch(2, 3, rc(design["c2"], design["r2"]))
    else:
        raise ValueError(f"design kind {design['kind']!r}")
    return y


def response(design: dict, rows: list[float], dt: float) -> dict:
    """The network's answer to the logic's current (rows, one clk_ctl period at step dt): for
    each harmonic k, the phasors (V) of every node against the far side and the ground
    bond's current (A); and vddl - vss as a periodic waveform on the rows' times."""
    rows = np.asarray(rows, dtype=float)
    n = rows.size
    period = n * dt
    ik = np.fft.rfft(rows) / n * 2               # peak amplitude phasors
    out = {}
    tt = np.arange(n) * dt
    wave = np.zeros(n)
    for k in range(1, min(N_HARM, ik.size - 1) + 1):
        f = k / period
        j = np.zeros(4, complex)
        j[2], j[3] = -ik[k], ik[k]                # the current leaves vddl, enters vss
        v = np.linalg.solve(admittance(f, design), j)
        i_gnd = v[3] / (loop.R_BOND / 2 + 2j * np.pi * f * loop.L_BOND / 2)
        out[k] = dict(v=v, i_ground=i_gnd, f=f)
        wave += np.real((v[2] - v[3]) * np.exp(2j * np.pi * k * tt / period))
    return dict(harmonics=out, vddl_wave=wave)


def summary(res: dict) -> dict:
    """mV and mA figures of a response at HARMONICS, and the rail's peak to peak and low."""
    h = res["harmonics"]
    rows = {}
    for k in HARMONICS:
        v = h[k]["v"]
        rows[k] = dict(vddl_mv=abs(v[2] - v[3]) * 1e3, vddd_mv=abs(v[1] - v[3]) * 1e3,
                       vdd_mv=abs(v[0] - v[3]) * 1e3, ground_ma=abs(h[k]["i_ground"]) * 1e3)
    w = res["vddl_wave"]
    return dict(lines=rows, pp_mv=float(w.max() - w.min()) * 1e3, low_mv=float(-w.min()) * 1e3)


def devices(workdir: Path) -> dict:
    """At each corner: one NMOS unit's capacitance (F), the 4688 units' gate leakage (A) at
    the corner's supply, and the damping rsil's resistance (ohm), from ngspice on the kit."""
    out = {}
    for name in spice.CORNERS:
        c = dict(spice.CORNERS[name], name=name)
        d = Path(workdir) / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "header.spice").write_text(spice.header(c))
        deck = "\n".join([
            "* vddl decoupling devices (benches/supply_network.py)",
            ".include header.spice",
            f"vu gu 0 dc {c['vdd']} ac 1",
            "xu 0 gu 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1",
            f"vl gl 0 dc {c['vdd']}",
            "xl 0 gl 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=4688",
            "vr rr 0 dc 0.1",
            "xr rr 0 0 rsil w=80u l=10u b=0",
            ".control",
            "op",
            "print -i(vl)",
            "print -i(vr)",
            "ac lin 1 218.75e6 218.75e6",
            "print imag(-i(vu))/(2*3.14159265358979*frequency)",
            ".endc",
            ".end", ""])
        text = spice.run(deck, d, "devices")
        vals = _prints(text)
        if len(vals) != 3:
            raise spice.SimulationError(f"{d}: {len(vals)} printed values, not 3")
        out[name] = dict(unit_c=vals[-1], leak_a=vals[0], rsil_ohm=0.1 / vals[1])
    return out


def _prints(text: str) -> list[float]:
    """The values of the deck's own print lines (`-i(vl) = x`, `-i(vr) = x`, `imag(...) =
    x,y`), in order; ngspice's other `=` lines (TEMP, TNOM) are not among them."""
    vals = []
    for ln in text.splitlines():
        m = re.match(r"^\s*(-i\(v[lr]\)|imag\(\S+\))\s*=\s*([^,\s]+)", ln)
        if m:
            vals.append(float(m.group(2)))
    return vals


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--devices", action="store_true", help="also the kit's devices at each corner")
    ap.add_argument("--workdir", default="build/supply_network", help="ngspice's folder (--devices)")
    args = ap.parse_args(argv)
    dt, rows = loop.read_logic_current()
    print(f"# the logic's current: {loop.LOGIC_CURRENT.relative_to(spice.ROOT)}, tt, ideal R, L, C")
    for name, design in DESIGNS.items():
        s = summary(response(design, rows, dt))
        print(f"# {name}: vddl {s['pp_mv']:.1f} mV peak to peak, lowest {s['low_mv']:.1f} mV "
              "below its mean")
        for k, ln in s["lines"].items():
            print(f"#   {k * 109.375:7.3f} MHz: vddl {ln['vddl_mv']:6.2f} mV, vddd {ln['vddd_mv']:6.2f} "
                  f"mV, vdd {ln['vdd_mv']:6.2f} mV, ground bond {ln['ground_ma']:6.2f} mA")
    if args.devices:
        for name, d in devices(Path(args.workdir).resolve()).items():
            print(f"# {name}: NMOS unit {d['unit_c'] * 1e15:.1f} fF, 4688 units' gate leakage "
                  f"{d['leak_a'] * 1e3:.3f} mA, rsil w=80u l=10u {d['rsil_ohm']:.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
