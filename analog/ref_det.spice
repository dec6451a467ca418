* ref_det: presence detector of the incoming clock, for the reference chain's clock gate.
*
* Ports: in_p in_n ok ibias vdd vss
*   in_p/in_n  the incoming clock at the pins (7.0 GHz, 250 mV peak a side around 0.8 V, 50 ohm)
*   ok         CMOS, high while the incoming clock is there; it enables cml2cmos's output stage
*              in ref_chain (analog/ref_chain_top.spice), so that a stopped clock leaves the
*              chain's TSPC counter with a clock held at the rail
*   ibias      NMOS gate-bias voltage node (bias_cgm ib_cml; unit device w=2u l=0.26u = 50 uA)
*
* Why the chain needs it: with no input the chain does not stop by itself. Its cml_div2 runs
*   free (4.06 to 4.75 GHz, docs/results/div.md), and with the divider stopped, the AC-coupled,
*   self-biased input stages of cml2cmos rest at their threshold and the first tspc_div2 rings
*   with a mid-rail clock; either way ref_tick goes on changing level and the loss of the
*   reference is never flagged (docs/failures/ref-chain-runs-on-after-a-stop.md). Both chains
*   keep the same blocks in the same order: the oscillator chain's cml2cmos has the same gated
*   output stage with its enable tied to the supply.
*
* Topology: a class-C rectifier compared with its own replica at rest.
*   Bias: a unit nunit (Mu) from ibias, a PMOS mirror of 10:1 (Mpa, Mpb) and a diode of ten
*     units (Md): vb, the gate voltage of a unit at 0.5 uA, below its threshold (weak
*     inversion), decoupled by Cb. Built from the bias unit so that it follows process and
*     temperature as every unit in the IP does.
*   Rectifier: each input AC-coupled (Cc) into the gates of M1 / M2 (four units each), biased
*     to vb through Rg; their drains share the load Rs from vdd (node vs). At rest (no clock,
*     or a clock stopped at any levels: the coupling forgets them within a nanosecond) the
*     pair draws the replica's current, I0 = 8 units at vb; a clock drives one side then the
*     other far above threshold and the pair's mean current rises several times, clamped by Rs
*     (vs falls to 0.05 to 0.26 V).
*   Reference: M3, eight units at vb (the pair's I0), into two Rs in series (node vr): vr =
*     vdd - 2 Rs I0 and, at rest, vs = vdd - Rs I0, so the decision point is a pair current of
*     2 I0, whatever the corner moves I0 by; Cr holds vr.
*   Comparator: NMOS pair Mc1 (vr) / Mc2 (vs) on a unit tail (Mt), PMOS mirror load (Ml1
*     diode on Mc1's side); o is high when vs < vr (clock present), then two inverters.
*     Continuous-time: no clock of its own, so it decides as soon as vs crosses vr.
*
* Sizes and reasons (operating points from the .op of benches/blocks/ref_det_tb.py, inputs at
* 0.8 V, ibias from a diode-connected nunit fed with 50 uA; thresholds from its ramp; the
* timing after a stop from the refstop bench, docs/results/ref_stop.md; the cuts named as tried
* were scratch runs of the chain's front end while designing, 2026-12-22):
*   M1, M2, M3, Md: the unit nunit (w=2u l=0.26u), so that the replica sets the pair's current
*     by count: at 0.5 uA a unit (0.25 uA/um) the unit sits below the first row of
*     docs/tables/gmid_nmos_tt.csv (l=0.26 vov=0.05: 4.07 uA/um), in weak inversion, where a
*     gate swing of a few tens of mV doubles the current. A first cut at 10 uA a unit (vov
*     0.05 V, moderate inversion) rose only 2.2 to 2.9 times on the full clock, at the decision
*     point itself at the slow corner; 2.5 uA a unit gave 3.2 to 5 times with a current
*     comparator, whose node slewed in 2 to 4 ns; the resistor loads here decide in under
*     2 ns. vb 0.282 V (tt), I0 = (vdd - vs) / Rs = 9.3 uA (the drains at 0.97 V against
*     Md's 0.28 V: the units' drain-induced lowering of threshold, common to M1, M2 and M3).
*   Rs: rhigh w=0.5u l=7.5u, 24.6 kohm (tt; 24.4 / 21.6 kohm at slow / fast): Rs I0 = 0.23 V
*     at rest, the margin of the absent decision vs - vr = 0.173 / 0.164 / 0.173 V (tt / slow /
*     fast), with vs's time constant (some 15 fF) near 0.4 ns.
*   Cc: cap_cmim w=8u l=8u (about 98 fF) against some 19 fF of gate and wiring: 84 % of the
*     clock reaches the gates (6u x 6u, 55 fF, put the slow corner's threshold at 0.135 V
*     against 0.125 V). Rg: rhigh w=0.5u l=1u, 3.6 kohm (tt): the coupling forgets a clock
*     stopped at its last levels in some 0.4 ns (with 20 kohm ok fell 2.4 ns after such a stop;
*     5 kohm 1.8 ns), and the high-pass corner stays some 400 MHz, far below 7 GHz.
*   Input capacitance: 12.6 / 12.5 / 13.0 fF a side at 7 GHz (tt / slow / fast), on the pins
*     beside cml_buf's 6.7 fF.
*   Bias mirror: Mpa w=10u l=0.5u ng=5 (five fingers of 2 um), Mpb w=1u l=0.5u: 10:1, l=0.5u for
*     matching; Md ten units at 5 uA.
*   Comparator: pair and mirror w=2u l=0.26u at 25 uA a side (the unit tail's 50 uA):
*     12.5 uA/um, near row l=0.26 vov=0.125 (gm/ID 11.3, 11.0 uA/um); its offset (some 8 mV
*     for the kit's sigma(Vth) of 5.4 mV a unit) is small against the 0.16 V margin.
*     Inverters N 0.5u / P 1u and N 1u / P 2u (l=0.13u): ok drives the gated output stage's
*     two enable devices (12 um of gates).
* Measured (schematic, `python3 benches/blocks/ref_det_tb.py --samples 8 --corners slow` and
* `--corners tt,fast`): the clock amplitude at which ok rises, the specification's trapezoid
* from 50 ohm ramped from 0 over 30 ns: 0.101 / 0.125 / 0.087 V peak a side (tt / slow /
* fast), 41 / 50 / 35 % of the incoming clock's 250 mV; 0.117 to 0.132 V over 8 mismatch
* samples at slow. ok falls 1.40 to 1.89 ns after the clock stops, to the common mode or at
* its last levels (refstop bench, every corner). Current 0.117 / 0.111 / 0.126 mA at rest
* (tt / slow / fast), 0.14 / 0.13 / 0.16 mW.
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u (0.17p / 1.68u for the
* 0.5 um devices).
* Estimated wiring parasitics (Cw_*): 2 fF on the gates, vs and o, 3 fF on ok.
.subckt ref_det in_p in_n ok ibias vdd vss
* bias: vb, the gate voltage of a unit at 0.5 uA
XMu  pa ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpa pa pa vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
XMpb vb pa vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd  vb vb vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCb vb vss cap_cmim w=8u l=8u
* input coupling
XCc_p in_p g_p cap_cmim w=8u l=8u
XCc_n in_n g_n cap_cmim w=8u l=8u
XRg_p g_p vb vss rhigh w=0.5u l=1u b=0
XRg_n g_n vb vss rhigh w=0.5u l=1u b=0
* rectifier pair on Rs
XM1 vs g_p vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2 vs g_n vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRs vdd vs vss rhigh w=0.5u l=7.5u b=0
* reference: the pair's rest current into two Rs
XM3 vr vb vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRr1 vdd vrm vss rhigh w=0.5u l=7.5u b=0
XRr2 vrm vr vss rhigh w=0.5u l=7.5u b=0
XCr vr vss cap_cmim w=4u l=4u
* comparator: o high when vs < vr
XMt  ct ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc1 d1 vr ct vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc2 o  vs ct vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMl1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMl2 o  d1 vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output inverters
XMn1 okb o   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp1 okb o   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMn2 ok  okb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp2 ok  okb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wiring parasitics
Cw_gp g_p vss 2f
Cw_gn g_n vss 2f
Cw_vs vs vss 2f
Cw_o o vss 2f
Cw_ok ok vss 3f
.ends ref_det
