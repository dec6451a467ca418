"""Design bench: the passive tank's frequency for each of the 32 bank codes, at one corner.

The tank is the one of benches/wire.py: coil, cap_bank at the code, one clk_wire on each side
and the oscillator's load estimated as 90 fF per side (Cw_osc_*, an estimate, not a circuit).
32 copies, one per code, are swept together in one AC run; each copy's differential impedance
(AC current source p to n, ct at AC ground) gives
  f0_NN  the zero of its phase (where a parallel negative conductance would oscillate), and
  fpk_NN the peak of |Z| (the passive impedance peak; with the loss in the coil's series R
         it lies above f0, by about 0.4 % here),
and the span, the largest step between neighbouring codes, and the count of codes below
6.85 GHz and above 7.15 GHz (by f0), at the corner of $SIGNOFF_CORNER / $IRESCLK_CORNER or tt.
These are passive-tank estimates from the schematic, not the transistor oscillator's
free-running frequencies (the specification's bank rows are measured on transistors).

Also prints the bank's differential Q at codes 0, 16 and 31 at 7.0 GHz.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice  # noqa: E402
import wire  # noqa: E402


def sweep(workdir: Path, f_lo=5.6e9, f_hi=8.6e9, npts=1501):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    d = wire.deck_head(workdir, "bank sweep, passive tank per code")
    for code in range(32):
        d += wire.tank(f"k{code}", code)
    for code in (0, 16, 31):
        x = f"q{code}"
        d += (f"Xbb{x} {x}p {x}n {x}d0 {x}d1 {x}d2 {x}d3 {x}d4 vddb 0 cap_bank\n"
              + wire.code_sources(x, code) +
              f"V{x}p {x}p 0 dc {{vdd}} ac 0.5\nV{x}n {x}n 0 dc {{vdd}} ac 0.5 180\n")
    lets = "".join(f"let z{c}=v(k{c}p)-v(k{c}n)\n" for c in range(32))
    vecs = " ".join(f"z{c}" for c in range(32))
    qlets = "".join(f"let yq{c}=(i(vq{c}n)-i(vq{c}p))/2\nprint imag(yq{c})/real(yq{c})\n"
                    for c in (0, 16, 31))
    d += (".control\n"
          f"ac lin {npts} {f_lo:.6g} {f_hi:.6g}\n" + lets +
          f"wrdata bank_z.txt {vecs}\n"
          "ac lin 1 7e9 7e9\n" + qlets +
          ".endc\n.end\n")
    out = spice.run(d, workdir, "bank_sweep")
    f, zs = wire.read_wrdata(workdir / "bank_z.txt", 32)
    f0 = np.array([wire.q_from_phase_slope(f, z)[0] for z in zs])
    q = np.array([wire.q_from_phase_slope(f, z)[1] for z in zs])
    fpk = np.array([wire.peak_frequency(f, z) for z in zs])
    qb = {c: wire._printed(out, f"imag(yq{c})/real(yq{c})") for c in (0, 16, 31)}
    return f0, fpk, q, qb


def main() -> int:
    c = spice.corner()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or f"/tmp/work/tank/bank_{c['name']}")
    f0, fpk, q, qb = sweep(workdir)
    for code in range(32):
        print(f"f0_{code:02d} = {f0[code]/1e9:.4f}")
    for code in range(32):
        print(f"fpk_{code:02d} = {fpk[code]/1e9:.4f}")
    fs = np.sort(f0)
    print(f"f0_max_ghz = {f0.max()/1e9:.4f}")
    print(f"f0_min_ghz = {f0.min()/1e9:.4f}")
    print(f"max_step_mhz = {np.max(np.diff(fs))/1e6:.2f}")
    print(f"min_step_mhz = {np.min(np.diff(fs))/1e6:.2f}")
    print(f"codes_below_band = {int(np.sum(f0 < 6.85e9))}")
    print(f"codes_above_band = {int(np.sum(f0 > 7.15e9))}")
    print(f"monotonic = {int(np.all(np.diff(f0) < 0))}")
    print(f"tank_q_min = {q.min():.3f}")
    print(f"tank_q_max = {q.max():.3f}")
    for code, v in qb.items():
        print(f"bank_q_code{code:02d} = {v:.3f}")
    print(f"# corner {c['name']}: passive tank estimate from the schematic (benches/blocks/bank_sweep.py)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
