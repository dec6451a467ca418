* qosc: quadrature LC oscillator core (IHP SG13G2, sg13_lv devices)
*
* Ports: i_p i_n q_p q_n icore icpl vdd vss
*   i_p/i_n, q_p/q_n : drains on the I and Q tanks (coils with centre tap at vdd, banks and
*                      clock wires are outside this block)
*   icore, icpl      : NMOS gate-bias voltage nodes from tail_dac (diode-connected unit devices
*                      w=2u l=0.26u there); every tail here is N copies of that unit device
*   vdd              : not used by any device here (the tank current enters through the coils);
*                      kept for the port list of the block table
*   vss              : ground, bulk of every NMOS
*
* Topology (parallel-coupled quadrature oscillator with a delayed coupling path):
*   - I tank: cross-coupled pair MI1/MI2 (gate i_p -> drain i_n, gate i_n -> drain i_p), tail MTI
*   - Q tank: cross-coupled pair MQ1/MQ2, tail MTQ
*   - I drives Q in phase: coupling pair MCQ1/MCQ2, gates on the delayed I nodes di_p/di_n,
*     drains on q_n/q_p (the same sense as a cross-coupled pair), tail MTCQ
*   - Q drives I inverted: coupling pair MCI1/MCI2, gates on the delayed Q nodes dq_p/dq_n,
*     drains on i_p/i_n (the opposite sense), tail MTCI
*   - Delay: a first-order RC low-pass (rppd series resistor, cap_cmim plus the coupling gate
*     capacitance to vss) in front of each coupling gate.  The coupling ratio m = Icpl/Icore
*     is 12/48 = 0.25 (tail copies).  By the injection analysis of the quadrature oscillator
*     (Yoon, "Quadrature Resonant Clock with Frequency Tuning Capacitor and Amplitude Control
*     Feedback Loop", section 2.5.3), with a phase lag phi in the coupling path the mode whose
*     amplitude is 1 + m sin(phi) is always stable, and the other (1 - m sin(phi)) is stable only
*     while sin(phi) < m.  With this coupling sense the strengthened mode is the one where
*     v(i_p)-v(i_n) leads v(q_p)-v(q_n) by 90 degrees (the wanted mode); the RC gives phi of
*     about 58 degrees at 7 GHz (sin(phi) = 0.85 > m = 0.25, so the other mode is unstable
*     with a wide margin at every corner; section 3.4 uses the same first-order RC).
*
* Sizes and their reasons.  Operating points: a tt .op of the schematic (run qosc_op: qosc
* with tail_dac at amp_code 40 fed by a diode-connected nunit at 50 uA, both coils with their
* centre taps at vdd), i.e. the balanced point the oscillator starts from.  Table rows:
* docs/tables/gmid_nmos_tt.csv (W = 1 um, |VDS| = 0.6 V, bulk at source); vov = vgs - vth
* with PSP's vth at the device's own bias (body effect included).
*   - Tails: unit device w=2u l=0.26u (the project's bias unit, 50 uA at the reference gate
*     voltage).  Cross-coupled tails m=48 (2.4 mA per tank at the reference voltage), coupling
*     tails m=12 (0.6 mA per tank): coupling ratio 0.25 by construction (0.24 measured, the
*     tails' drain voltages differ), about 6.2 mA for both tanks at the reset amplitude code
*     40 (tail_dac sets about 50 uA a unit there), inside the 7 mA budget at tt.
*     Table: row l=0.26 vov=0.2, gm/ID 8.53, ID/W 23.0 uA/um.  The .op: vgs 0.553 V, vds
*     0.462 V, vov 0.210 V, 49.5 uA a unit (24.8 uA/um, gm/ID 8.33), so W = ID / (ID/W) =
*     49.5 uA / 23.0 uA/um = 2.2 um a unit: the 2 um bias unit (its width is the bias
*     convention's; the row shows where it operates).  5.94 mA from the coils' centre taps.
*   - Cross-coupled devices w=24u (8 fingers of 3u) l=0.13u: the .op gives 1.19 mA each at
*     balance, vgs = vds = 0.733 V, vsb 0.46 V (vth 0.488 V), vov 0.244 V, gm/ID 7.32,
*     49.5 uA/um.  Table: row l=0.13 vov=0.25, gm/ID 7.41, ID/W 46.7 uA/um, so
*     W = 1.19 mA / 46.7 uA/um = 25.4 um, drawn as 24 um in 8 fingers.  gm of one device is
*     8.7 mS (gm/ID x ID), far above the 2/Rp_diff (2.2 to 2.9 mS) that the tank
*     (Rp_diff about 0.7 to 0.9 kohm) needs for start-up, with small added capacitance
*     (about 40 fF a side).  Minimum length for speed.
*   - Coupling devices w=6u (2 fingers of 3u) l=0.13u: the same current density as the core
*     devices at a quarter of the current: the .op gives 297 uA each, vov 0.244 V, gm/ID
*     7.32, 49.5 uA/um; the same row (l=0.13 vov=0.25, gm/ID 7.41, ID/W 46.7 uA/um) gives
*     W = 297 uA / 46.7 uA/um = 6.4 um, drawn as 6 um.
*   - Delay resistor rppd w=0.5u l=4.5u: 2.43 kohm at tt (DC sweep; 2.19k fast, 2.69k slow).
*     Delay capacitor cap_cmim 2u x 2u (6.3 fF) plus the coupling gate capacitance (about
*     10 fF, Miller-raised): an AC run of the whole bench (benches/blocks/qosc_tb.py deck at
*     its DC point) gives v(di_p)/v(i_p) = 0.53 at -59 degrees at 7 GHz at tt, -57.6 degrees
*     at slow and at fast.  R is made large and C small because the RC branch loads each
*     tank node by about (omega R C)^2 / (R (1 + (omega R C)^2)), about 0.3 mS here.
*     Without the delay (resistor shorted, no cap) the bench's unwanted-order start-ups
*     settle with I lagging Q: the delay is what removes the second mode.
*   - Junction areas from the finger layout (ends 0.34u, shared diffusions 0.38u):
*     ng=8 wf=3u: source 2 ends + 3 shared, drain 4 shared; ng=2 wf=3u: source 2 ends, drain 1
*     shared; ng=1 wf=2u: 0.34u each side.
*   - Measured (schematic, benches/blocks/qosc_tb.py and benches/osc.py, real coil, cap_bank
*     at code 16 and clk_wire tanks, tail_dac at amp_code 40 from a stand-in bias): I leads
*     Q by 90.0 degrees at every corner; coupling ratio from the tail devices' currents
*     0.241 tt, 0.242 slow, 0.247 fast; qosc supply 6.15 / 5.52 / 6.69 mA.
*   - Cw_*: estimated wiring parasitics (3 fF on each tank drain, 2 fF on each tail node,
*     1 fF on each delayed gate node, 3 fF on icore and icpl).
*
.subckt qosc i_p i_n q_p q_n icore icpl vdd vss
* ---- I tank cross-coupled pair and tail
XMI1 i_n i_p ti vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMI2 i_p i_n ti vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMTI ti icore vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=48 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- Q tank cross-coupled pair and tail
XMQ1 q_n q_p tq vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMQ2 q_p q_n tq vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XMTQ tq icore vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=48 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- coupling I -> Q, in phase (delayed I gates, drains on q_n/q_p)
XMCQ1 q_n di_p tcq vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMCQ2 q_p di_n tcq vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMTCQ tcq icpl vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- coupling Q -> I, inverted (delayed Q gates, drains on i_p/i_n)
XMCI1 i_p dq_p tci vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMCI2 i_n dq_n tci vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMTCI tci icpl vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- first-order RC delay in front of every coupling gate
XRDI1 i_p di_p vss rppd w=0.5u l=4.5u b=0
XRDI2 i_n di_n vss rppd w=0.5u l=4.5u b=0
XRDQ1 q_p dq_p vss rppd w=0.5u l=4.5u b=0
XRDQ2 q_n dq_n vss rppd w=0.5u l=4.5u b=0
XCDI1 di_p vss cap_cmim w=2u l=2u
XCDI2 di_n vss cap_cmim w=2u l=2u
XCDQ1 dq_p vss cap_cmim w=2u l=2u
XCDQ2 dq_n vss cap_cmim w=2u l=2u
* ---- estimated wiring parasitics
Cw_ip i_p vss 3f
Cw_in i_n vss 3f
Cw_qp q_p vss 3f
Cw_qn q_n vss 3f
Cw_ti ti vss 2f
Cw_tq tq vss 2f
Cw_tcq tcq vss 2f
Cw_tci tci vss 2f
Cw_dip di_p vss 1f
Cw_din di_n vss 1f
Cw_dqp dq_p vss 1f
Cw_dqn dq_n vss 1f
Cw_icore icore vss 3f
Cw_icpl icpl vss 3f
.ends qosc
