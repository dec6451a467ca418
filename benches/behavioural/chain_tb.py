"""Stand-in check: the oscillator chain's front end, cml_buf -> cml_div2 -> cml2cmos ->
3 x tspc_div2, driven by a tank-like 7 GHz sine (common mode 1.2 V, 0.5 V peak a side,
20 ohm each side), all transistor leaves (tr) or all stand-ins of this folder (beh), with
bias_cgm of the same kind.  Prints each stage's levels (after 8 ns) and the delay from each
stage's rising crossing to the next stage's, at the corner of $IRESCLK_CORNER (tt).
    python3 benches/behavioural/chain_tb.py tr|beh RUNDIR
Bench-only, like the stand-ins: signoff does not list it."""
import sys
from pathlib import Path

import numpy as np
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spice, loop
mode = sys.argv[1]            # tr or beh
names = {"cml_buf", "cml_div2", "cml2cmos", "tspc_div2", "bias_cgm"}
wd = Path(sys.argv[2]) / mode
wd.mkdir(parents=True, exist_ok=True)
hdr = spice.header_path(wd)
cells = wd / "cells.spice"
cells.write_text(loop.cells_text(wd, names if mode == "beh" else set()))
saves = ["v(i_p)", "v(i_n)", "v(b_p)", "v(b_n)", "v(d_p)", "v(d_n)", "v(c)", "v(t1)", "v(t2)"]
deck = f"""* chain unit bench
.include {hdr}
.include {cells}
vdd vdd 0 1.2
ven en 0 1.2
vp sp 0 sin(1.2 0.5 7e9)
vn sn 0 sin(1.2 -0.5 7e9)
rp sp i_p 20
rn sn i_n 20
xb en ib_osc ib_inj ib vpk ib_mon vref vdd 0 bias_cgm
Xbuf i_p i_n b_p b_n ib vdd 0 cml_buf
Xdiv b_p b_n d_p d_n tm_p tm_n ts_p ts_n ib vdd 0 cml_div2
Xc2c d_p d_n c vdd ib vdd 0 cml2cmos
Xt1 c  t1 t1b vdd 0 tspc_div2
Xt2 t1 t2 t2b vdd 0 tspc_div2
Xt3 t2 t3 t3b vdd 0 tspc_div2
.options method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 klu rshunt=1e9
.tran 2.857e-12 12e-9 0 2.857e-12
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {' '.join(saves)}
run
wrdata wave.txt {' '.join(saves)}
.endc
.end
"""
spice.run(deck, wd, name="chain")
import measure
w = measure.read_wrdata(wd / "wave.txt", saves)
t = w["time"]
sel = t > 8e-9
def lv(n):
    v = w[n][sel]; return v.min(), v.max()
for n in saves:
    lo, hi = lv(n)
    print(f"{mode} {n:8s} min {lo:.3f} max {hi:.3f}")
def xr(v, th, t0=8e-9):
    c = measure.crossings(t, v, th, rising=True); return c[c > t0]
vi = w["v(i_p)"] - w["v(i_n)"]
ti = xr(vi, 0.0)
tb = xr(w["v(b_p)"] - w["v(b_n)"], 0.0)
td = xr(w["v(d_p)"] - w["v(d_n)"], 0.0)
tc = xr(w["v(c)"], 0.6)
t1 = xr(w["v(t1)"], 0.6)
t2 = xr(w["v(t2)"], 0.6)
def dly(a, b):  # mean delay from edges a to the next edge of b
    k = np.searchsorted(a, b) - 1
    ok = k >= 0
    return np.mean(b[ok] - a[k[ok]])
for nm, x in (("b", tb), ("d", td), ("c", tc), ("t1", t1), ("t2", t2)):
    f = (len(x) - 1) / (x[-1] - x[0]) if len(x) > 2 else 0
    print(f"{mode} {nm:3s} rising {len(x):3d} in 4 ns, f {f/1e9:.3f} GHz")
print(f"{mode} delay i->b {dly(ti, tb)*1e12:.1f} ps, b->d {dly(tb, td)*1e12:.1f} ps, d->c {dly(td, tc)*1e12:.1f} ps, "
      f"c->t1 {dly(tc, t1)*1e12:.1f} ps, t1->t2 {dly(t1, t2)*1e12:.1f} ps")
