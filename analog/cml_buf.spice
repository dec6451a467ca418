* cml_buf: CML buffer, 7.0 GHz, on the I tank (oscillator chain, quadrature monitor) or on the
* incoming clock (reference chain).
*
* Ports: in_p in_n out_p out_n ibias vdd vss
*   ibias: NMOS gate-bias voltage node (bias_cgm ib_cml; unit device w=2u l=0.26u = 50 uA).
*
* Topology: AC-coupled NMOS differential pair with kit rppd loads and a mirrored NMOS tail.
*   in_p/in_n -> cap_cmim (Cc) -> gates g_p/g_n, each biased to vb through rhigh Rg.
*   vb = rhigh divider from vdd (R1 top, R2 bottom, about 2/3 vdd = 0.8 V) decoupled by cap_cmim.
*   Why AC coupling: the I tank sits at about vdd (1.2 V) and the incoming clock at 0.8 V.  With
*   the gates re-biased inside the block both chains' buffers run at the same operating point
*   (same delay, which keeps the two chains matched) and no gate sees more than about 1.2 V
*   even on a 0.5 V peak tank swing.
*   Input capacitance per side (tank load): Cc in series with the gate (about 10 fF) plus the
*   bias resistor; measured as about 10 fF per side at 7 GHz (benches/blocks/div_tb.py, cin).
*
* Sizes and reasons (the sizing tables docs/tables/gmid_* are not in the repository yet: the
* figures below come from the ngspice sweeps of benches/blocks/div_tb.py and will be replaced
* by the table rows when they land):
*   Tail: 8 x unit nunit (w=2u l=0.26u, m=8) = 400 uA at every corner (constant-gm tracking).
*   Pair: w=4u l=0.13u ng=2: 200 uA a side at balance, about 50 uA/um (moderate inversion,
*     gm/ID about 10): switches fully with the 0.5 V peak differential incoming clock while
*     keeping the gate load on the tank small.
*   Loads: rppd w=1u l=3.6u, about 1.0 kohm (257 ohm/sq + heads): 0.4 V single-ended swing at
*     full switching, pole with about 30 fF load above 7 GHz; output common mode about 1.0 V.
*   Cc: cap_cmim w=6u l=6u, about 55 fF: gate divider loss below 20%.
*   Rg: rhigh w=0.5u l=6u, about 20 kohm: high-pass corner Rg*(Cc+Cg) near 120 MHz, far below 7 GHz.
*   Divider: rhigh w=0.5u l=6u (about 20 k) over rhigh w=0.5u l=12u (about 40 k): vb = 0.8 V,
*     20 uA; decoupled by cap_cmim w=8u l=8u (about 100 fF).
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on gates, tail and vb, 5 fF on each output.
.subckt cml_buf in_p in_n out_p out_n ibias vdd vss
* input coupling and gate bias
XCc_p in_p g_p cap_cmim w=6u l=6u
XCc_n in_n g_n cap_cmim w=6u l=6u
XRg_p g_p vb vss rhigh w=0.5u l=6u b=0
XRg_n g_n vb vss rhigh w=0.5u l=6u b=0
XR1 vdd vb vss rhigh w=0.5u l=3u b=0
XR2 vb vss vss rhigh w=0.5u l=12u b=0
XCb vb vss cap_cmim w=8u l=8u
* pair (in_p high -> out_n low, out_p high: non-inverting from in to out)
XM1 out_n g_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2 out_p g_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* loads
XRL_p vdd out_p vss rppd w=1u l=3.6u b=0
XRL_n vdd out_n vss rppd w=1u l=3.6u b=0
* tail: 8 unit devices mirrored from ibias
XMt tail ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* estimated wiring parasitics
Cw_gp g_p vss 2f
Cw_gn g_n vss 2f
Cw_tail tail vss 2f
Cw_vb vb vss 2f
Cw_op out_p vss 5f
Cw_on out_n vss 5f
.ends cml_buf
