* cml2cmos: CML (3.5 GHz, about 0.4 V single-ended swing around 1.0 V) to rail-to-rail CMOS.
*
* Ports: in_p in_n out vdd vss
*
* Topology: each input is AC-coupled (cap_cmim) into a self-biased CMOS inverter whose input
*   sits at its own switching threshold through an rhigh feedback resistor, so the duty cycle
*   stays near 50% at every corner whatever the CML common mode.  The two self-biased
*   inverters (one per side) drive a second inverter each; a weak cross-coupled inverter pair
*   between the two second-stage outputs keeps them complementary (a differential restoring
*   latch that removes duty-cycle error from either side).  The in_p side ends in the output
*   buffer; the in_n side ends in an identical dummy buffer so both sides see the same load.
*   No bias port: the stage biases itself.
*
* Sizes and reasons (delay tables docs/tables/* not in the repository yet: figures from the
* ngspice sweeps of benches/blocks/div_tb.py, table rows to be cited when they land):
*   Cc: cap_cmim w=6u l=6u, about 55 fF, against about 15 fF of inverter input (with Miller):
*     about 80% of the CML swing reaches the gate.
*   Rf: rhigh w=0.5u l=15u, about 48 kohm: divided by the inverter gain it sets the high-pass
*     corner near 0.3 GHz, an order below 3.5 GHz, and it draws no DC current.
*   Stage 1: N w=1.5u / P w=3u, l=0.13u: gain about 4 at 3.5 GHz at the slow corner.
*   Stage 2: N w=2u / P w=4u: drives the output buffer (fanout about 2).
*   Cross pair: N w=0.5u / P w=1u: weak (a quarter of stage 2) so it only restores.
*   Output: N w=3u / P w=6u ng=2: drives the first tspc_div2's clock (about 10 fF) with
*     edges near 25 ps at tt.
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on internal nodes, 5 fF on out.
.subckt cml2cmos in_p in_n out vdd vss
* side p
XCc_p in_p a1 cap_cmim w=6u l=6u
XRf_p a1 a2 vss rhigh w=0.5u l=15u b=0
XMn1p a2 a1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp1p a2 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMn2p a3 a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp2p a3 a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMn3p out a3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp3p out a3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* side n
XCc_n in_n b1 cap_cmim w=6u l=6u
XRf_n b1 b2 vss rhigh w=0.5u l=15u b=0
XMn1n b2 b1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMp1n b2 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMn2n b3 b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMp2n b3 b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMn3n dum b3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp3n dum b3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* weak cross-coupled restoring pair between a3 and b3
XMnx1 b3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpx1 b3 a3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnx2 a3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpx2 a3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* estimated wiring parasitics (dum also stands in for the output's load)
Cw_a1 a1 vss 2f
Cw_a2 a2 vss 2f
Cw_a3 a3 vss 2f
Cw_b1 b1 vss 2f
Cw_b2 b2 vss 2f
Cw_b3 b3 vss 2f
Cw_out out vss 5f
Cw_dum dum vss 12f
.ends cml2cmos
