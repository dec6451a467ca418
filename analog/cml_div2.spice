* cml_div2: CML divide-by-2, 7.0 GHz in, 3.5 GHz out, two CML latches in a master-slave loop.
*
* Ports: clk_p clk_n out_p out_n ibias vdd vss
*   ibias: NMOS gate-bias voltage node (bias_cgm ib_cml; unit device w=2u l=0.26u = 50 uA).
*
* Topology: two-level CML latches with clocked current sources.  In each latch the two
*   clock transistors are the latch's current sources themselves (sources at vss): one feeds
*   the track (data) pair, the other the cross-coupled hold pair; rppd loads.  A three-level
*   latch (tail mirror, clock pair, data pair) was tried first and does not fit under 1.14 V
*   at ss, 125 C: the tail fell to 0.14 V and the divider stopped (see the design-failure
*   note docs/failures/cml_div2-three-level-latch-headroom.md).
*   The clock is AC-coupled (cap_cmim) and each clock gate is biased through rhigh to vr, the
*   gate voltage of a diode-connected replica of the clock transistors (w=1u l=0.13u) that
*   carries one unit current: one unit nunit copy (w=2u l=0.26u) from ibias through a PMOS
*   mirror.  Each clock transistor is w=6u, six replica widths (more than six times the
*   replica's current at zero clock, by the narrow-width effect of the w=1u replica); with the
*   clock the current rises further (square law): 1.2 mA for the whole divider, bias
*   branches included, at tt (benches/blocks/div_tb.py, div_ma).
*   Master tracks while clk_p is high, slave while clk_n is high; the slave's outputs return
*   crossed to the master's data inputs, so the loop divides by 2.  out_p/out_n are the
*   slave's outputs.
*
* Sizes and reasons (operating points from docs/tables/gmid_nmos_tt.csv; the widths were then
* set by ngspice sweeps of clock width, load and pair widths at ss, 1.14 V, 125 C and 7.5 GHz,
* made while designing with the decks of benches/blocks/div_tb.py):
*   Current densities: clock transistors about 50 uA/um and data pairs up to 75 uA/um, rows
*     L=0.13u, Vov=0.25 V (46.7 uA/um, gm/ID=7.4) and Vov=0.3 V (65.9 uA/um, gm/ID=6.4).
*   Clock transistors w=6u l=0.13u ng=2: w=4u gave half the output swing at the slow corner
*     at 7.5 GHz and w=5u lost the swing at 9 GHz; with 6u the divider alone (clock through
*     800 ohm and 10 fF) divides 5 to 9 GHz at all three corners.  In the front end the slow
*     corner's upper limit, 7.5 GHz, is set by cml2cmos and the first tspc_div2 instead.
*   Data and hold pairs w=4u l=0.13u ng=2: a narrower hold pair (2u, 3u) lost the
*     latching at the slow corner; 4u regenerates at every corner.
*   Loads rppd w=1u l=4.5u, about 1.23 kohm (257 ohm/sq + heads): 1.0 kohm (l=3.2u) lost
*     the loop gain at the slow corner.
*   Clock coupling: cap_cmim w=7u l=7u (about 75 fF) into rhigh w=0.5u l=6u (about 20 k),
*     high-pass corner near 100 MHz; vr decoupled by cap_cmim w=8u l=8u (about 100 fF).
*   Replica: nunit m=1 (50 uA), PMOS mirror w=2u l=0.26u ng=2 (1:1), diode w=1u l=0.13u.
*   Operating points against the table rows: a tt .op of the schematic at zero clock (run
*     div_op: both clock inputs at 0.85 V DC, ibias from a diode-connected nunit fed with
*     50 uA, cml2cmos and tspc_div2 as the load; the latches settle at their balance), rows
*     of docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv (W = 1 um, |VDS| = 0.6 V):
*     Clock transistors: vgs 0.697 V (vr), vds 0.228 V, vov 0.252 V, 251 uA each,
*       41.8 uA/um, gm/ID 7.47; row l=0.13 vov=0.25, gm/ID 7.41, ID/W 46.7 uA/um:
*       W = 251 uA / 46.7 uA/um = 5.4 um at zero clock, 6 um drawn from the sweeps above.
*       5.5 replica currents at this .op; 7.2 at the replica's own vds of 0.697 V (run
*       div_ratio, one clock device and the replica side by side).
*     Data and hold pairs: 125 uA each at balance, vgs = vds 0.665 V, vsb 0.23 V (vth
*       0.473 V), vov 0.191 V, 31.3 uA/um, gm/ID 8.69; row l=0.13 vov=0.2, gm/ID 8.64,
*       ID/W 31.3 uA/um: W = 125 uA / 31.3 uA/um = 4.0 um.
*     Replica diode Mr: vgs = vds 0.697 V, vov 0.241 V, 45.3 uA, gm/ID 7.53; row l=0.13
*       vov=0.25 (gm/ID 7.41, ID/W 46.7 uA/um): W = 45.3 uA / 46.7 uA/um = 0.97 um, 1 um.
*     PMOS mirror Mpd/Mpm: |vgs| 0.768 V, vov 0.384 V, 47.4 uA (23.7 uA/um, gm/ID 4.98);
*       row l=0.26 vov=0.4 of gmid_pmos_tt.csv, gm/ID 4.78, ID/W 24.9 uA/um:
*       W = 47.4 uA / 24.9 uA/um = 1.9 um, 2 um; Mpm gives 45.3 uA at its |vds| of 0.503 V.
*     Mu (nunit): vgs 0.550 V, vds 0.432 V, 47.4 uA; row l=0.26 vov=0.2 (gm/ID 8.53, ID/W
*       23.0 uA/um): the 2 um unit.
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on internal nodes, 4 fF on latch outputs.
.subckt cml_div2 clk_p clk_n out_p out_n ibias vdd vss
* replica bias for the clocked current sources
XMu  pb ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpd pb pb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMpm vr pb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMr  vr vr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCr vr vss cap_cmim w=8u l=8u
* clock AC coupling
XCc_p clk_p cp cap_cmim w=7u l=7u
XCc_n clk_n cn cap_cmim w=7u l=7u
XRg_p cp vr vss rhigh w=0.5u l=6u b=0
XRg_n cn vr vss rhigh w=0.5u l=6u b=0
* master latch (tracks on cp high)
XMm_ck1 m_trk cp  vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMm_ck2 m_hld cn  vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMm_d1  m_n out_n m_trk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMm_d2  m_p out_p m_trk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMm_h1  m_n m_p   m_hld vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMm_h2  m_p m_n   m_hld vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRm_p vdd m_p vss rppd w=1u l=4.5u b=0
XRm_n vdd m_n vss rppd w=1u l=4.5u b=0
* slave latch (tracks on cn high)
XMs_ck1 s_trk cn  vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMs_ck2 s_hld cp  vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMs_d1  out_n m_p s_trk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMs_d2  out_p m_n s_trk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMs_h1  out_n out_p s_hld vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMs_h2  out_p out_n s_hld vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRs_p vdd out_p vss rppd w=1u l=4.5u b=0
XRs_n vdd out_n vss rppd w=1u l=4.5u b=0
* estimated wiring parasitics
Cw_cp cp vss 2f
Cw_cn cn vss 2f
Cw_vr vr vss 2f
Cw_pb pb vss 2f
Cw_mtrk m_trk vss 2f
Cw_mhld m_hld vss 2f
Cw_strk s_trk vss 2f
Cw_shld s_hld vss 2f
Cw_mp m_p vss 4f
Cw_mn m_n vss 4f
Cw_op out_p vss 4f
Cw_on out_n vss 4f
.ends cml_div2
