* qmon_mixer: passive (switching) NMOS mixer of the quadrature monitor, I times Q, with swap
*
* Ports: i_p i_n q_p q_n swap out_p out_n vdd vss
*   i_p/i_n, q_p/q_n: the I and Q clocks after their monitor buffers (cml_buf outputs: about
*     1.01 V common mode, about 0.34 V peak differential at 7 GHz under this load, tt).
*   swap: CMOS level from the logic (qmon_swap). out_p/out_n: to qmon_avg.
*
* Topology: two double-balanced switching quads, one for each swap state, on the same output.
*   Quad A (swap = 0): gates on I, switched nodes on Q crossed (rA_p from q_n, rA_n from q_p).
*   Quad B (swap = 1): gates on Q, switched nodes on I straight.
*   The LO side is AC-coupled (cap_cmim Cg) onto the gates, which rhigh resistors Rg tie to
*   vg = 0.9 x vdd; the RF side is AC-coupled (cap_cmim Cc) onto the switched nodes, which rppd
*   resistors Rr tie to vb = 0.55 x vdd. The gates sit 0.35 x vdd above the switched nodes
*   whatever the buffers' common mode, and the output common mode (vb less about 0.03 V of
*   rectification) lies inside sa_cmp's input range at every corner (docs/failures/
*   qmon_mixer-switches-off-at-half-vdd.md, qmon-summing-node-below-comparator-range.md).
*   Each quad: M1 oX_p-rX_p and M3 oX_n-rX_n on gX_p, M2 oX_p-rX_n and M4 oX_n-rX_p on gX_n:
*   oX_p - oX_n = sign(LO) x (rX_p - rX_n), whose average is about proportional to
*   cos(phase(RF) - phase(LO)), zero at exactly 90 degrees.
*   Both quads run all the time (their gates always biased, no DC current); the swap only
*   selects which quad's outputs reach out_p/out_n, through CMOS transmission gates (S*) on the
*   DC side, after the switching. No switch stands in the 7 GHz path: the first version routed
*   the buffers' outputs through PMOS pass switches (one quad for both states), and their delay
*   mismatch read as quadrature error, up to 1 degree in a mismatch sample (docs/failures/
*   qmon_mixer-pass-switch-delay-mismatch.md).
*   Each buffer output drives one gate coupling capacitor (of the quad where it is the LO) and
*   one switched-node coupling capacitor (of the other quad), so I and Q see the same load,
*   mirrored between the states.
*   Sign convention (e = quadrature error, Q lagging I by 90 + e degrees): swap = 0 gives
*   avg(out_p - out_n) = +G e + offset, swap = 1 gives -G e + offset (G > 0). What follows the
*   mixer (average, DAC, comparator) adds the same offset in both states; rtl/qmon_ctrl.sv
*   forms the difference of the two thresholds, where it cancels and the product adds. A
*   delay difference d between the gate and switched-node paths shifts both states' phases by
*   d in opposite senses of e: it enters the common offset (the thresholds' mean) and cancels
*   in the reading too.
*
* Designed gain (benches/monitor.py K_DESIGN): 1.32 DAC codes a degree in each search, the
* reading (the sum of the two searches) 2.64 a degree, one constant for every corner.
* Measured (schematic, nominal devices, `python3 benches/blocks/qmon_tb.py --corner C`, the
* monitor bench's timing, with the monitor's buffers at 4u x 15.2u loads and qmon_dac's Rsh at
* l=12u; docs/results/monitor.md), tt / slow / fast:
*   gain after the swap 1.316 / 1.322 / 1.373 codes a degree (1.314 / 1.356 / 1.324 before the
*   quads' resistors, the buffers' loads and the DAC's step changed); before it, swap 0:
*   +1.333 / +1.343 / +1.381, swap 1: -1.299 / -1.300 / -1.366; offset after the swap
*   -0.096 / -0.063 / +0.002 degree; before it (with qmon_dac's centring), swap 0: +1.80 /
*   +7.43 / +0.40 degrees, swap 1: +2.05 / +7.80 / +0.40 degrees; summing node common mode
*   0.616 / 0.585 / 0.647 V.
* Rows (benches/monitor.py): monitor_accuracy (5 mismatch samples, qerr -6, 0, +6): worst read
* error 0.697 / 0.818 degree at slow / fast (`signoff sim signoff/iresclk.toml monitor --corner
* C --samples 5`); 40 samples at tt: worst 1.076 degree, the signed error's mean -+ 3 sigma
* -1.075 / +1.560 at -6 degrees and -1.540 / +1.226 at +6 (docs/results/monitor.md, section
* Per-state mismatch).
* Per-state mismatch: each quad serves one swap state, so what mismatch gives one quad alone
* (its switches' thresholds, its coupling capacitors, its bias resistors, its transmission
* gates) the swap does not take out. With the kit's mismatch on the mixer alone the reading's
* error at 0 degrees spread 0.208 degree rms over 40 samples at tt (quad A 0.142, quad B
* 0.165, of which their switches 0.100 and 0.118; schematic, 2026-12-23, the offset-mode deck of
* benches/blocks/qmon_mismatch.py), 0.178 with the bias resistors at four times and the
* transmission gates at twice their earlier area (below); the whole front end's 0.347 before
* and 0.267 with the monitor buffers' larger loads as well (at +6 degrees 0.417 before, 0.314
* with bias_cgm's four-unit ib_mon leg as well; docs/failures/
* qmon-per-state-spread-quads-buffers-bias.md).
* Gate bias (vg - vb = 0.35 x vdd): the loaded conversion gain against vg - vb has a flat
* maximum where the switches sit about at threshold at the LO's zero crossing; at 0.35 x vdd
* (0.42 V tt, 0.40 V slow, 0.44 V fast) the exploratory sweeps (one quad with its buffers and
* a 5 kohm + 20 kohm differential load, e = +-6 degrees) gave 1.005 / 1.06 / 0.99 mV a
* degree, within 1 % of each corner's maximum: the gain no longer hangs on the switches'
* threshold (docs/failures/qmon-gain-falls-at-fast-corner.md).
*
* Sizes and why (exploratory operating points at tt unless stated)
*   XM*1-4 sg13_lv_nmos w=4u l=0.13u ng=2: switches at minimum length for the smallest gate
*     load on the buffers (about 6 fF each). At vg - vb = 0.42 V and vsb 0.66 V the switch is
*     near threshold (gmid_nmos_tt.csv row l=0.13 vov=0: gm/ID 18.5, 2.56 uA/um at vds 0.6 V);
*     the LO's +-0.13 V at the gate turns one switch of each pair on and the other off.
*     A quad's output resistance is about 10 kohm a side (from the summing node's DC divider,
*     benches/blocks/qmon_tb.py), the largest part of the mixer side's resistance.
*   S* transmission gates, sg13_lv_nmos w=4u ng=2 and sg13_lv_pmos w=8u ng=4 (l=0.13u), twice
*     the first cut's area (each state reads through its own gates, so their mismatch is the
*     state's own): at the
*     outputs' 0.62 V both conduct (vgs and vsg about 0.6 V with the gates at the rails; tables'
*     rows l=0.13 vov=0.1 to 0.15), a few kohm in series with qmon_avg's 5 kohm; off with the
*     gates reversed. They carry no DC current in the balanced state.
*   Inverter n w=1u / p w=2u l=0.13u: drives the transmission gates' complements; swap changes
*     only between the two searches. P twice N for equal drive (tables' last rows, l=0.13
*     vov=0.5: NMOS 176 uA/um, PMOS 81.5 uA/um).
*   Cg, Cc cap_cmim w=5.2u l=5.2u (about 40 fF): against 6 to 10 fF at a gate or switched node
*     they pass about 80 % of the buffer swing.
*   Rg rhigh w=1u l=12u (about 20 kohm), Rr rppd w=1u l=77u (about 20 kohm): high-pass
*     corners near 170 MHz, far below 7 GHz; the commutated current into rX_p/rX_n has no DC
*     part. Four times the area of the first cut's w=0.5u at the same resistance: each quad's
*     bias resistors are its own state's; their larger capacitance lowered the monitor's gain
*     by some 5 % (the front end's slope 3.69 against 3.88 mV a degree at tt), which qmon_dac's
*     step restores.
*   Dividers rppd w=0.5u: vg from l=20u over l=180u (0.9 x vdd), vb from l=90u over l=110u
*     (0.55 x vdd), about 11.5 uA each at tt; each decoupled by a cap_cmim w=10u l=10u
*     (about 150 fF).
* Junction areas/perimeters from the finger layout (kit rule): 0.34u end diffusions, 0.38u
* shared ones.
* Cw_*: estimated wiring parasitics (not devices): 2 fF on every internal net, 3 fF on each
* output, scaled by the corner's wire_c.
.subckt qmon_mixer i_p i_n q_p q_n swap out_p out_n vdd vss
XMinvn swb swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvp swb swap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRgt vdd vg vss rppd w=0.5u l=20u b=0
XRgb vg vss vss rppd w=0.5u l=180u b=0
XCvg vg vss cap_cmim w=10u l=10u
XRbt vdd vb vss rppd w=0.5u l=90u b=0
XRbb vb vss vss rppd w=0.5u l=110u b=0
XCvb vb vss cap_cmim w=10u l=10u
* quad A
XCgAp i_p gAp cap_cmim w=5.2u l=5.2u
XCgAn i_n gAn cap_cmim w=5.2u l=5.2u
XRgAp gAp vg vss rhigh w=1u l=12u b=0
XRgAn gAn vg vss rhigh w=1u l=12u b=0
XCrAp rAp q_n cap_cmim w=5.2u l=5.2u
XCrAn rAn q_p cap_cmim w=5.2u l=5.2u
XRrAp rAp vb vss rppd w=1u l=77u b=0
XRrAn rAn vb vss rppd w=1u l=77u b=0
XMA1 oAp gAp rAp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMA2 oAp gAn rAn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMA3 oAn gAp rAn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMA4 oAn gAn rAp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSApn oAp swb out_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSApp oAp swap out_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XSAnn oAn swb out_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSAnp oAn swap out_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Cw_gAp gAp vss {2f*wire_c}
Cw_gAn gAn vss {2f*wire_c}
Cw_rAp rAp vss {2f*wire_c}
Cw_rAn rAn vss {2f*wire_c}
Cw_oAp oAp vss {2f*wire_c}
Cw_oAn oAn vss {2f*wire_c}
* quad B
XCgBp q_p gBp cap_cmim w=5.2u l=5.2u
XCgBn q_n gBn cap_cmim w=5.2u l=5.2u
XRgBp gBp vg vss rhigh w=1u l=12u b=0
XRgBn gBn vg vss rhigh w=1u l=12u b=0
XCrBp rBp i_p cap_cmim w=5.2u l=5.2u
XCrBn rBn i_n cap_cmim w=5.2u l=5.2u
XRrBp rBp vb vss rppd w=1u l=77u b=0
XRrBn rBn vb vss rppd w=1u l=77u b=0
XMB1 oBp gBp rBp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMB2 oBp gBn rBn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMB3 oBn gBp rBn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMB4 oBn gBn rBp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSBpn oBp swap out_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSBpp oBp swb out_p vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XSBnn oBn swap out_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XSBnp oBn swb out_n vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Cw_gBp gBp vss {2f*wire_c}
Cw_gBn gBn vss {2f*wire_c}
Cw_rBp rBp vss {2f*wire_c}
Cw_rBn rBn vss {2f*wire_c}
Cw_oBp oBp vss {2f*wire_c}
Cw_oBn oBn vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_mixer
