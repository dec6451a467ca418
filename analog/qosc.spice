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
*     capacitance to vss) in front of each coupling gate.  By the injection analysis of the
*     quadrature oscillator (Yoon, "Quadrature Resonant Clock with Frequency Tuning Capacitor
*     and Amplitude Control Feedback Loop", section 2.5.3), with a phase lag phi in the coupling
*     path the mode whose amplitude is 1 + m sin(phi) is always stable, and the other
*     (1 - m sin(phi)) is stable only while sin(phi) < m.  With this coupling sense the
*     strengthened mode is the one where v(i_p)-v(i_n) leads v(q_p)-v(q_n) by 90 degrees (the
*     wanted mode).  Without the delay (the fault of tests/faults/qosc_no_coupling_delay.patch)
*     sin(phi) falls below m and the starts seeded in the other order stay in it.
*
* Quadrature in lock (model/quadrature.py; docs/results/osc.md): the incoming clock drives the
*   I tank only, so the Q tank must find its tank phase 2Q dw/w at a residual detuning dw by
*   turning its coupling current alone, and the I-to-Q lead moves by about
*   2Q (dw/w) |1 + m e^{jx}|^2 / (m (m + cos x)), x = 90 deg - phi, with m the coupling's first
*   harmonic over the core's.  The injection strength does not enter to first order; a
*   coupling that does not switch fully lets the injection's rise of the I amplitude move the
*   Q tank's phase too (a static error).  Hence: the coupling ratio as high as the row allows
*   with margin (18:48 = 0.375), coupling devices at a lower overdrive than the core so that
*   the attenuated drive switches them, and the delay kept first-order (a second-order ladder
*   to 90 degrees attenuated the drive to 0.3 and made the error worse: the attempt records in
*   docs/attempts/quadrature_error/).
*
* Sizes and their reasons.  Operating points: a tt .op of the schematic at the balanced
* point (run op2_tt_28: the quadrature bench's deck, benches/blocks/qosc_tb.py
* oscillator_lines, amp_code 28, bank code 14, the injection path enabled with the clock at
* its common mode).  28 is the reset code; the amplitude loop settles to 30 / 57 / 15 at
* tt / slow / fast (the codes in use since the drawn bank, qosc_tb.AMP_IN_USE; the CI run of
* 460a20c); the qosc_margin runs below give the core's .op at 28 and at those codes.  Table
* rows: docs/tables/gmid_nmos_tt.csv (W = 1 um, |VDS| = 0.6 V, bulk at source); vov = vgs -
* vth with PSP's vth at the device's own bias (body effect included).
*   - Tails: unit device w=2u l=0.26u (the project's bias unit).  Cross-coupled tails m=48,
*     coupling tails m=18: coupling ratio 18/48 = 0.375 by construction; measured (osc bench,
*     at the codes in use 30 / 57 / 15) 0.3660 / 0.3719 / 0.3636 at tt / slow / fast (the CI
*     run of 460a20c, `python3 benches/osc.py` under signoff; the tails' drain voltages
*     differ), inside 0.1 to 0.4 with margin (19 units gave 0.403 at slow).  The .op (28):
*     core tail 2.07 mA (43.2 uA a unit), vgs 0.536 V, vds 0.477 V, vov 0.194 V, 21.6 uA/um;
*     row l=0.26 vov=0.2, gm/ID 8.53, ID/W 23.0 uA/um: W = 43.2 uA / 23.0 uA/um = 1.9 um,
*     the 2 um bias unit (its width is the bias convention's; the row shows where it
*     operates).
*   - Cross-coupled devices w=24u (8 fingers of 3u) l=0.13u: the .op gives 1.036 mA each at
*     balance, vgs = vds = 0.717 V, vth 0.490 V, vov 0.227 V, gm/ID 7.71, 43.2 uA/um.  Row
*     l=0.13 vov=0.225, gm/ID 8.00, ID/W 38.5 uA/um: W = 1.036 mA / 38.5 uA/um = 26.9 um,
*     drawn as 24 um in 8 fingers.  Minimum length for speed.  Its start-up margin below.
*   - Coupling devices w=15u (5 fingers of 3u) l=0.13u: the .op gives 0.398 mA each, vgs =
*     vds 0.666 V, vth 0.494 V, vov 0.172 V, gm/ID 9.12, 26.5 uA/um.  Row l=0.13 vov=0.175,
*     gm/ID 9.36, ID/W 25.0 uA/um: W = 0.398 mA / 25.0 uA/um = 15.9 um, drawn as 15 um.  The
*     lower overdrive than the core's is the point: full steering needs about sqrt(2) vov =
*     0.24 V of differential drive, and the delay leaves 0.36 of the tank's 0.95 V peak
*     differential, about 0.34 V (the first design's 6 um at vov 0.244 V did not switch fully
*     at the loop's amplitude and left a static error under injection).
*   - Delay resistor rppd w=0.5u l=4u, delay capacitor cap_cmim 2u x 2u (6.3 fF) plus the
*     coupling gate (about 25 fF): AC at 7 GHz of the RC with one coupling device (drain at
*     vdd, source at its tail voltage; run rc_CORNER): -68.0 degrees at 0.362 (tt), -68.9 at
*     0.346 (slow), -66.9 at 0.380 (fast); it loads each tank node with 0.40 mS and 3.6 fF
*     (tt).  sin(phi) = 0.93 > m = 0.375 at every corner, so the unwanted mode is unstable
*     with a wide margin.
*   - Junction areas from the finger layout (ends 0.34u, shared diffusions 0.38u):
*     ng=8 wf=3u: source 2 ends + 3 shared, drain 4 shared; ng=5 wf=3u: each side one end
*     and two shared (3.30p, 20.2u); ng=1 wf=2u: 0.34u each side; all four sides in the
*     perimeter.
*   - Start-up margin (`python3 benches/blocks/qosc_margin.py`, commit dd784bb, schematic with
*     cap_bank extracted; docs/results/qosc_margin.md): the core's small-signal differential
*     admittance at its balanced .op (qosc with tail_dac and bias_cgm, its ports held at the
*     whole deck's .op voltages) against the loaded tank's as the IP has it (coil, cap_bank at
*     the code, two clk_wire with their lane loads, the injection pair and its dummy gated, the
*     peak detectors, the chain's buffer and divider, the dummy and monitor buffers), both
*     from AC runs at the corner, read where Im(Y_tank + Y_core) = 0.  Margin = G_core x
*     Rp_diff, G_core = -Re(Y_core), in the wanted mode (the Q ports driven 90 degrees behind
*     I), and for the I pair alone (Q ports at AC ground).  Bank code 31 (lowest frequency,
*     lowest Rp_diff) is the worst at every corner, bank code 0 the best:
*       corner amp code  gm, one device  Rp_diff, bank 31 / 16  margin, bank 31 / 16 / 0
*       tt     28         7.99 mS        587 / 655 ohm          2.18 / 2.41 / 2.77
*       tt     30 in use  8.29 mS        587 / 655 ohm          2.27 / 2.51 / 2.88
*       slow   28         6.53 mS        402 / 453 ohm          1.19 / 1.33 / 1.54
*       slow   57 in use  9.02 mS        402 / 452 ohm          1.69 / 1.89 / 2.18
*       fast   15 in use  6.85 mS        828 / 914 ohm          2.62 / 2.87 / 3.26
*       fast   28         9.52 mS        829 / 914 ohm          3.74 / 4.09 / 4.64
*     The I pair alone, in the same order: tt 1.78 / 1.98 / 2.29 and 1.85 / 2.06 / 2.38,
*     slow 0.97 / 1.09 / 1.28 and 1.37 / 1.54 / 1.80, fast 2.12 / 2.33 / 2.67 and 3.03 /
*     3.33 / 3.81.
*     G_core is below gm/2 by the core's own losses (its gds, the coupling devices' drains and
*     the delay networks): 3.06 mS against gm/2 = 4.0 mS at tt, 28, the I pair alone; the
*     coupling adds about 0.6 mS in the wanted mode.  At slow and the reset code the margin is
*     under 1.5 at bank codes 16 and 31 (1.33, 1.19), and the I pair alone would not start
*     the lowest code's tank (0.97): the start at slow rests on the coupling.  Start-ups from
*     rest under the kit's mismatch models (`python3 benches/startup.py`, seeds 1 to 20 a
*     case, amplitude code 28, a kick at the tank's noise level, injection gated; commits
*     e1cf9f2 to 4818953): every judged start settled in the wanted mode; 90 % amplitude at
*     most 6.0 / 10.3 / 19.6 ns at slow's bank codes 0 / 16 / 31 (the osc bench's deck, 60 starts),
*     22.6 ns at slow's bank code 31 with the tanks' loads (13 starts; a 14th, seed 14, had
*     not settled at 45 ns and was not judged further), 4.3 ns at tt and 2.7 ns at fast
*     (bank code 31, 20 starts each).  What would raise the margin: docs/results/osc.md,
*     section Start-up margin and start-ups under mismatch.
*   - Measured: docs/results/osc.md (osc bench: coupling ratio, start-ups; quadrature bench).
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
XMCQ1 q_n di_p tcq vss sg13_lv_nmos w=15u l=0.13u ng=5 ad=3.30p as=3.30p pd=20.2u ps=20.2u
XMCQ2 q_p di_n tcq vss sg13_lv_nmos w=15u l=0.13u ng=5 ad=3.30p as=3.30p pd=20.2u ps=20.2u
XMTCQ tcq icpl vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=18 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- coupling Q -> I, inverted (delayed Q gates, drains on i_p/i_n)
XMCI1 i_p dq_p tci vss sg13_lv_nmos w=15u l=0.13u ng=5 ad=3.30p as=3.30p pd=20.2u ps=20.2u
XMCI2 i_n dq_n tci vss sg13_lv_nmos w=15u l=0.13u ng=5 ad=3.30p as=3.30p pd=20.2u ps=20.2u
XMTCI tci icpl vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=18 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ---- first-order RC delay in front of every coupling gate
XRDI1 i_p di_p vss rppd w=0.5u l=4u b=0
XRDI2 i_n di_n vss rppd w=0.5u l=4u b=0
XRDQ1 q_p dq_p vss rppd w=0.5u l=4u b=0
XRDQ2 q_n dq_n vss rppd w=0.5u l=4u b=0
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
