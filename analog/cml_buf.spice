* cml_buf: CML buffer, 7.0 GHz, on the I tank (oscillator chain, quadrature monitor) or on the
* incoming clock (reference chain).
*
* Ports: in_p in_n out_p out_n ibias vdd vss
*   ibias: NMOS gate-bias voltage node (bias_cgm ib_cml; unit device w=2u l=0.26u = 50 uA).
*
* Topology: AC-coupled NMOS differential pair with kit rppd loads and a mirrored NMOS tail.
*   in_p/in_n -> cap_cmim (Cc) -> gates g_p/g_n, each biased to vb through rhigh Rg.
*   vb = rhigh divider from vdd (R1 top, R2 bottom: 0.8 vdd, 0.96 V at tt) decoupled by
*   cap_cmim.  Why AC coupling: the I tank sits at about vdd (1.2 V) and the incoming clock at
*   0.8 V.  Re-biased inside the block, both chains' buffers run at one operating point (one
*   delay, which keeps the two chains matched), and no gate rises above about 1.35 V even on a
*   0.45 V peak tank swing.  vb is as high as the pair allows so that the tail keeps about
*   0.25 V (tt) to 0.2 V (slow) of drain voltage.
*   Input capacitance per side (tank load): Cc in series with the gate, plus the bias
*   resistor: 6.7 fF per side at 7 GHz, the same at both input common modes
*   (benches/blocks/div_tb.py, buf_cin_ff_tank / buf_cin_ff_clk, tt).
*
* Sizes and reasons:
*   Tail: 8 x unit nunit (w=2u l=0.26u, m=8): 400 uA nominal, about 370 uA at the tail's
*     0.25 V of drain voltage (the unit's output curve), at every corner (constant-gm tracking).
*   Pair: w=4u l=0.13u ng=2: 200 uA a side at balance, 50 uA/um, docs/tables/gmid_nmos_tt.csv,
*     L=0.13u, Vov=0.25 V (46.7 uA/um, gm/ID=7.4): switches fully with the incoming clock's
*     0.5 V peak differential while keeping the gate load on the tank small.
*   Loads: rppd w=1u l=3.6u (parameters rlw, rll), about 1.0 kohm (257 ohm/sq plus heads):
*     swing Itail*R near 0.4 V single-ended, the row of docs/tables/delay_cml_tt.csv with itail
*     0.5 mA, swing 0.4 V, 800 ohm, gm/ID 8 (delay 13.8 ps, large-signal gain 0.93 at 7 GHz);
*     output common mode about 1.0 V.
*     The quadrature monitor's two buffers (iresclk_top.spice xmbi, xmbq) take rlw=4u rll=15.2u:
*     four times the area of the 2u x 7.6u they had (seventeen times the chains' loads) at
*     about the same resistance (3.8 squares; the heads' share that the wider resistor loses is
*     not made up, some 2 % less), which halves the loads' mismatch again. The monitor reads the two buffers' phase difference as quadrature error, and the
*     swap does not take it out: with the kit's mismatch on the buffers alone (40 samples at tt,
*     docs/results/monitor.md) their phase error spread 0.35 degree rms with 1u x 3.6u loads,
*     the loads' part 0.24 and the pair's 0.19 (area-free: it stays at 0.19 with the pair twice
*     and four times as large); with 2u x 7.6u the buffers' part of the reading's error spread
*     0.296 degree rms at 0 degrees (schematic, 2026-12-23, the continuous offset-mode deck of
*     benches/blocks/qmon_mismatch.py, which holds the quads' offsets too), with 4u x 15.2u
*     0.237. The larger loads' capacitance lowers the monitor's gain, which qmon_dac's step
*     restores (docs/failures/qmon-buffers-phase-mismatch-read-as-error.md,
*     docs/failures/qmon-per-state-spread-quads-buffers-bias.md). The chains' buffers keep the small loads: their delay is matched
*     between the two chains and set the dividers' margins.
*   Cc: cap_cmim w=6u l=6u, about 55 fF (1.53 fF/um2): gate divider loss below 20%.
*   Rg: rhigh w=0.5u l=6u, about 20 kohm: high-pass corner Rg*(Cc+Cg) near 120 MHz.
*   Divider: rhigh w=0.5u l=3u (about 10 k) over rhigh w=0.5u l=12u (about 39 k), 25 uA;
*     decoupled by cap_cmim w=8u l=8u (about 100 fF).
* Junction areas: kit finger rule, ends 0.34u, shared diffusions 0.38u.
* Estimated wiring parasitics (Cw_*): 2 fF on gates, tail and vb, 5 fF on each output.
.subckt cml_buf in_p in_n out_p out_n ibias vdd vss rlw=1u rll=3.6u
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
XRL_p vdd out_p vss rppd w={rlw} l={rll} b=0
XRL_n vdd out_n vss rppd w={rlw} l={rll} b=0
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
