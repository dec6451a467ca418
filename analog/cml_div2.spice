* cml_div2: CML divide-by-2, 7.0 GHz in, 3.5 GHz out, two CML latches in a master-slave loop.
*
* Ports: clk_p clk_n out_p out_n tm_p tm_n ts_p ts_n ibias vdd vss
*   tm_p/tm_n, ts_p/ts_n: buffered copies (taps) of the master latch (m_p/m_n) and of the
*     slave latch (out_p/out_n), for the phase sampler (analog/osc_ph_top.spice); tm_p is
*     high when m_p is, ts_p when out_p is.  Where nothing reads them they are left open.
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
*   mirror.  Each clock transistor is w=8u, eight replica widths (about seven times the
*   replica's current at zero clock: 315 uA against 45.3 uA in the .op below); with the clock
*   the current rises further (square law): docs/results/div.md gives the divider's current
*   in the chain at each corner (benches/blocks/div_tb.py, div_ma).  1.35 mA for the whole
*   divider, bias branches included, in the tt .op at zero clock (of the divider before the
*   taps; the taps below add some 0.165 mA at tt).
*   Master tracks while clk_p is high, slave while clk_n is high; the slave's outputs return
*   crossed to the master's data inputs, so the loop divides by 2.  out_p/out_n are the
*   slave's outputs.
*
* Sizes and reasons (operating points from docs/tables/gmid_nmos_tt.csv; the widths were then
* set by ngspice sweeps of clock width, load and pair widths at ss, 1.14 V, 125 C, first at
* 7.5 GHz, then at the chain's margin point of 8.0 GHz and at 8.5 GHz, made while designing
* with the decks of benches/blocks/div_tb.py):
*   Current densities: clock transistors about 40 to 50 uA/um and data pairs up to 75 uA/um,
*     rows L=0.13u, Vov=0.25 V (46.7 uA/um, gm/ID=7.4) and Vov=0.3 V (65.9 uA/um, gm/ID=6.4).
*   Clock transistors w=8u l=0.13u ng=2.  What the width sets is the output swing that
*     cml2cmos gets, and at the slow corner that swing sets how fast the chain can run: the
*     inverters of cml2cmos self-bias at vdd/2 with little overdrive there and have a gain of
*     only 1 to 2 a stage at 4 GHz, so the stage after them, the first tspc_div2, sees a full
*     clock only if the input swing is large.  With 6u (the earlier cut; 4u had given half
*     the swing at 7.5 GHz, 5u lost it at 9 GHz) the divider gave 0.59 V pp differential at
*     8.0 GHz, slow corner: cml2cmos reached only 0.99 V with a duty cycle of 0.42, the
*     earlier tspc_div2's output only 0.72 V, and the second cell stopped; with the present
*     tspc_div2 the front end divided at 8.0 GHz but stopped at 8.5 GHz (cml2cmos's output
*     0.74 V peak, duty 0.30; docs/failures/div-chain-slow-corner-margin.md).  7u (pairs
*     4.5u) gave 0.71 V: the front end divided at 8.0 GHz but not at 8.5 GHz.  8u with 5u
*     pairs gives 0.79 V at 8.0 GHz and 0.73 V at 8.5 GHz, and the front end (cml_buf to the
*     second tspc_div2) divides at 6.0, 8.0 and 8.5 GHz at the slow corner (9.0 GHz: no), and
*     up to 9.0 GHz (tt) and 9.5 GHz (fast), the highest tried.  9u with 6u pairs gave 0.76 V
*     at 8.5 GHz for 8% more current than 8u.
*   Data and hold pairs w=5u l=0.13u ng=2, the same density as before at the larger current
*     (.op below); a narrower hold pair (2u, 3u, with the earlier 6u clock devices) lost the
*     latching at the slow corner.
*   Loads rppd w=1u l=4.5u, about 1.23 kohm (257 ohm/sq + heads): 1.0 kohm (l=3.2u) lost
*     the loop gain at the slow corner.
*   Clock coupling: cap_cmim w=7u l=7u (about 75 fF) into rhigh w=0.5u l=6u (about 20 k),
*     high-pass corner near 100 MHz; vr decoupled by cap_cmim w=8u l=8u (about 100 fF).
*   Replica: nunit m=1 (50 uA), PMOS mirror w=2u l=0.26u ng=2 (1:1), diode w=1u l=0.13u.
*   Operating points against the table rows: a tt .op of the schematic at zero clock
*     (scratch .op of 2026-12-19: cml_buf with both inputs at vdd driving the divider,
*     ibias from a diode-connected nunit fed with 50 uA, cml2cmos and tspc_div2 as the
*     load; the latches settle at their balance), rows
*     of docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv (W = 1 um, |VDS| = 0.6 V):
*     Clock transistors: vgs 0.697 V (vr), vds 0.161 V, vth 0.440 V, vov 0.257 V, 315 uA
*       each, 39.3 uA/um, gm/ID 7.05: at zero clock vds is below vov (the triode edge; the
*       6u cut had 0.228 V), since the larger current drops more across the loads (latch
*       common mode 0.814 V).  Row l=0.13 vov=0.25 (at |VDS| = 0.6 V), gm/ID 7.41, ID/W
*       46.7 uA/um: W = 315 uA / 46.7 uA/um = 6.7 um; 8 um drawn from the sweeps above (the
*       lower density is the low vds).  6.95 replica currents at this .op.  With the clock
*       the on device carries the latch's whole current at a larger vgs, and the divider
*       divides at the slow corner (sweeps above), so the smaller vds costs no function.
*     Data and hold pairs: 157 uA each at balance, vgs 0.653 V, vds 0.653 V, vth 0.464 V,
*       vov 0.189 V, 31.5 uA/um, gm/ID 8.76; row l=0.13 vov=0.2, gm/ID 8.64, ID/W
*       31.3 uA/um: W = 157 uA / 31.3 uA/um = 5.0 um.
*     Replica diode Mr: vgs = vds 0.697 V, vov 0.241 V, 45.3 uA, gm/ID 7.53; row l=0.13
*       vov=0.25 (gm/ID 7.41, ID/W 46.7 uA/um): W = 45.3 uA / 46.7 uA/um = 0.97 um, 1 um.
*     PMOS mirror Mpd/Mpm: |vgs| 0.768 V, vov 0.384 V, 47.4 uA (23.7 uA/um, gm/ID 4.98);
*       row l=0.26 vov=0.4 of gmid_pmos_tt.csv, gm/ID 4.78, ID/W 24.9 uA/um:
*       W = 47.4 uA / 24.9 uA/um = 1.9 um, 2 um; Mpm gives 45.3 uA at its |vds| of 0.503 V.
*     Mu (nunit): vgs 0.550 V, vds 0.432 V, 47.4 uA; row l=0.26 vov=0.2 (gm/ID 8.53, ID/W
*       23.0 uA/um): the 2 um unit.
* Taps (XMtm_*, XRtm_*, XCtm_*; XMts_* ... the same on the slave): each a differential NMOS pair
*   on the latch's two nodes, a tail of two bias units from ibias (w=4u l=0.26u ng=2, 100 uA
*   in saturation, some 80 uA a tap in the divider at tt: the current below)
*   and kit rppd loads to vdd, with a cap_cmim on each output.  A sense amplifier put straight
*   on the latch nodes loads each with its input pair (w=4u l=0.26u, some 15 fF, more than the
*   node's own next stage) and kicks it at each sampling edge; the tap's pair is what the
*   latch sees instead (docs/failures/osc_ph-sampler-on-latch-nodes.md).  Sizes:
*   Pair w=2u l=0.13u: 50 uA a side at balance, 25 uA/um, row l=0.13 vov=0.175 (gm/ID 9.36,
*     ID/W 24.98 uA/um) of gmid_nmos_tt.csv: W = 50 uA / 25 uA/um = 2 um; the latch's swing
*     (0.43 to 1.11 V a side at 7 GHz, tt, in the scratch runs below) switches it fully (sqrt(2) vov = 0.25 V), and
*     its gates add some 3 fF to each latch node (a 1u pair had half the load but needed
*     0.35 V to switch).
*   Loads rppd w=1u l=15.3u (about 4 kohm at 257 ohm/sq plus heads): 100 uA x 4 kohm = 0.4 V
*     fully switched, the outputs between about 0.8 and 1.2 V, inside the range where sa_cmp
*     was checked (up to 1.0 V common mode) or just above it, where its NMOS pair is faster.
*   cap_cmim w=4u l=4u (about 25 fF) on each output: the sampler's kick-back when it
*     precharges (its input pair's drains return to vdd at the clock's falling edge) pushed
*     the undamped tap outputs to 1.55 V at tt (tap 5 kohm, 50 uA) and 1.55 V at fast (2.5
*     kohm, 100 uA, a few fF), near the kit's 1.6 V rating; with the cap the peak is 1.39 V at fast
*     (vdd 1.26 V) in the scratch runs of the front end with two sa_cmp on the taps
*     (docs/failures/osc_ph-tap-kickback-overshoot.md).  The tap is then a low-pass of some
*     0.35 to 0.4 V pp differential at 3.5 GHz, delayed equally on the master and the slave.
*   Current: 0.165 mA a divider at tt for the two taps, 0.20 mW: the chain part of
*     benches/blocks/div_tb.py at 7.0 GHz, tt, gave 2.942 mA for the oscillator chain with
*     the taps against 2.777 mA before them (docs/results/div.md); three dividers carry taps
*     in the top level (both chains and the Q tank's dummy): some 0.50 mA, 0.59 mW at tt.
*     The tails sit near their triode edge (the pair's sources a vgs below the latch's
*     common mode, lower still at slow), so they draw less than two bias units: at the margin
*     point 0.116 mA a divider at slow (2.444 against 2.328 mA a chain) and 0.170 mA at fast.
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on internal nodes, 4 fF on latch outputs.
.subckt cml_div2 clk_p clk_n out_p out_n tm_p tm_n ts_p ts_n ibias vdd vss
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
XMm_ck1 m_trk cp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMm_ck2 m_hld cn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMm_d1 m_n out_n m_trk vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMm_d2 m_p out_p m_trk vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMm_h1 m_n m_p m_hld vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMm_h2 m_p m_n m_hld vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XRm_p vdd m_p vss rppd w=1u l=4.5u b=0
XRm_n vdd m_n vss rppd w=1u l=4.5u b=0
* slave latch (tracks on cn high)
XMs_ck1 s_trk cn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMs_ck2 s_hld cp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMs_d1 out_n m_p s_trk vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs_d2 out_p m_n s_trk vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs_h1 out_n out_p s_hld vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMs_h2 out_p out_n s_hld vss sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XRs_p vdd out_p vss rppd w=1u l=4.5u b=0
XRs_n vdd out_n vss rppd w=1u l=4.5u b=0
* master tap: tm_p high when m_p > m_n
XMtm_t tm_s ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMtm_1 tm_n m_p tm_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMtm_2 tm_p m_n tm_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRtm_p vdd tm_p vss rppd w=1u l=15.3u b=0
XRtm_n vdd tm_n vss rppd w=1u l=15.3u b=0
XCtm_p tm_p vss cap_cmim w=4u l=4u
XCtm_n tm_n vss cap_cmim w=4u l=4u
* slave tap: ts_p high when out_p > out_n
XMts_t ts_s ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMts_1 ts_n out_p ts_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMts_2 ts_p out_n ts_s vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRts_p vdd ts_p vss rppd w=1u l=15.3u b=0
XRts_n vdd ts_n vss rppd w=1u l=15.3u b=0
XCts_p ts_p vss cap_cmim w=4u l=4u
XCts_n ts_n vss cap_cmim w=4u l=4u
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
Cw_tms tm_s vss 2f
Cw_tss ts_s vss 2f
Cw_tmp tm_p vss 2f
Cw_tmn tm_n vss 2f
Cw_tsp ts_p vss 2f
Cw_tsn ts_n vss 2f
.ends cml_div2
