* qmon_mixer: passive (switching) NMOS mixer of the quadrature monitor, I times Q, with swap
*
* Ports: i_p i_n q_p q_n swap out_p out_n vdd vss
*   i_p/i_n, q_p/q_n: the I and Q clocks after their monitor CML buffers (cml_buf outputs,
*     common mode about 1.0 V, up to 0.4 V single-ended swing).
*   swap: CMOS level from the logic. out_p/out_n: to qmon_avg (a resistive input, about 5 kohm).
*
* Topology
*   1. swap multiplexer: eight CMOS transmission gates (TG) route each clock either to the
*      switch gates (g_p/g_n, "LO" side) or to the passed side (a_p/a_n, "RF" side):
*        swap = 0: g_p = i_p, g_n = i_n   a_p = q_n, a_n = q_p   (Q passed crossed)
*        swap = 1: g_p = q_p, g_n = q_n   a_p = i_p, a_n = i_n   (I passed straight)
*      Every input wire feeds one gate-side TG and one passed-side TG, so I and Q see the same
*      load in the two states, mirrored. The inverse of swap (swb) comes from a kit-device
*      inverter inside the block.
*   2. Passed side: a_p/a_n are AC-coupled through cap_cmim Cc onto r_p/r_n, which an rppd
*      resistor Rth ties to vb = 0.375 x vdd, about 0.45 V (an rppd divider decoupled by
*      cap_cmim). The switch gates sit at the buffers' 1.02 V common mode with only about
*      +-0.14 V of swing at 7 GHz, so the sources must sit low for the switches to conduct
*      (Vgs about 0.7 V at the gate's top, about 0.45 V at its bottom); at vdd/2 they stayed
*      in weak inversion (docs/failures/qmon_mixer-switches-off-at-half-vdd.md). vb sets the
*      comparator's input common mode: about 0.45 V, the bottom of sa_cmp's stated range.
*   3. Switching quad (double-balanced): M1 out_p-r_p and M3 out_n-r_n on g_p, M2 out_p-r_n
*      and M4 out_n-r_p on g_n; out_p - out_n = sign(LO) x (r_p - r_n). Its average is
*      proportional to cos(phase(RF) - phase(LO)), zero at exactly 90 degrees.
*   Sign convention (e = quadrature error, Q lagging I by 90 + e degrees): swap = 0 gives
*   avg(out_p - out_n) = +G sin(e) + offset, swap = 1 gives -G sin(e) + offset. The two
*   states chop the product: a DC offset after the mixer (switch and resistor mismatch, the
*   comparator's offset) keeps its sign, the signal changes sign, and a gate-path against
*   passed-path delay difference d shifts the two readings by -d and +d. Half the difference
*   of the two readings is therefore free of both; half their sum is the offset.
*
* Measured (benches/blocks/qmon_tb.py, schematic, tt): +-0.49 mV a degree at the comparator
* (swap 0 / swap 1), and a systematic offset of about -15.5 mV there, the same in both swap
* states (removed by the swap; see docs/failures/qmon_mixer-systematic-offset.md).
*
* Sizes and why (docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv rows cited where they
* apply; the rest comes from the transient sweeps of benches/blocks/qmon_tb.py at
* tt/slow/fast).  Operating points: tt .op runs of the schematic (run mix_op_sw0 and
* mix_op_sw1: two cml_buf biased from a diode-connected nunit at 50 uA driving the mixer,
* qmon_avg and qmon_dac at code 32, swap 0 / 1; run mix_op_gtop: the buffers replaced by
* sources at 1.02 V, i_p at +0.14 V and i_n at -0.14 V from it).  Every MOS here is a switch
* at VDS about 0, where the table (|VDS| = 0.6 V, saturation) gives a drive figure only;
* the on-resistances below are 1/gds of the .op.
*   XM1-XM4 sg13_lv_nmos w=4u l=0.13u ng=2: pass switches at minimum length for the smallest
*     gate load on the buffers (about 6 fF each).  The .op: gates at the buffers' 1.031 V
*     common mode, sources and drains at vb 0.450 V (vsb 0.45 V, vth 0.497 V): vgs 0.581 V,
*     vov 0.085 V, no DC current, 1/gds 2.44 kohm; at the gate's top (vgs 0.71 V, vov
*     0.214 V) 0.80 kohm, at its bottom (vov -0.066 V) 43 kohm; qmon_avg's first rppd is
*     about 5 kohm.  Table rows at those overdrives: l=0.13 vov=0.075 (gm/ID 13.21, ID/W
*     8.21 uA/um) and vov=0.225 (gm/ID 8.00, ID/W 38.5 uA/um).  The middle (drain)
*     diffusion faces the output.
*   TG sg13_lv_pmos w=4u l=0.13u ng=2 with sg13_lv_nmos w=1u l=0.13u: at the buffers' 0.8 to
*     1.2 V levels the PMOS carries the signal; the NMOS keeps the gate conducting if a
*     buffer's common mode falls.  The .op: PMOS on at Vsg 1.031 V (vov 0.570 V), 1/gds
*     635 ohm; 518 ohm at 1.16 V, 912 ohm at 0.88 V (beyond the table's last row, l=0.13
*     vov=0.5 of gmid_pmos_tt.csv, gm/ID 3.65, ID/W 81.5 uA/um); the NMOS is off at these
*     levels (vgs 0.17 V, vsb 1.03 V).  RC with the 10 to 15 fF behind each TG is a few ps,
*     far below the 143 ps period.
*   Inverter n w=1u / p w=2u l=0.13u: drives the eight TG gates on swb (about 25 fF) in tens
*     of ps; swap changes only between readings.  P twice N for equal drive: the tables'
*     last rows (l=0.13 vov=0.5) give NMOS 176 uA/um and PMOS 81.5 uA/um; no DC current.
*   Cc cap_cmim w=5.2u l=5.2u (about 40 fF): against about 10 fF on r_p/r_n (switch junctions,
*     wire) it passes about 80 % of the buffer swing; top plate (PLUS) on r_p/r_n, the bottom
*     plate on the buffer side, where its parasitic meets a low impedance.
*   Rth rppd w=0.5u l=38.5u (about 20 kohm): high-pass corner 1/(2 pi Rth (Cc+10 fF)) about
*     160 MHz, far below 7 GHz; its DC carries no differential current (the commutated current
*     into r_p/r_n has no DC part), so it does not enter the summing with qmon_dac.
*   Divider rppd w=0.5u l=120u over w=0.5u l=72u (about 62 and 37 kohm, 12 uA): vb =
*     0.375 x vdd, the same fraction of vdd as qmon_dac's common mode, so no common-mode
*     current flows between them at any code or corner.
*     Decoupling cap_cmim w=10u l=10u (about 150 fF) holds vb against the 14 GHz ripple.
* Junction areas/perimeters from the finger layout (kit rule): 0.34u end diffusions, 0.38u
* shared ones.
* Cw_*: estimated wiring parasitics (not devices): 2 fF on every internal net, 3 fF on each
* output, scaled by the corner's wire_c.
.subckt qmon_mixer i_p i_n q_p q_n swap out_p out_n vdd vss
* swap inverter: swb = NOT swap
XMinvn swb swap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinvp swb swap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* TGs on in swap = 0 (NMOS gate swb, PMOS gate swap)
XTa1n i_p swb g_p vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTa1p i_p swap g_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTa2n i_n swb g_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTa2p i_n swap g_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTa3n q_n swb a_p vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTa3p q_n swap a_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTa4n q_p swb a_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTa4p q_p swap a_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* TGs on in swap = 1 (NMOS gate swap, PMOS gate swb)
XTb1n q_p swap g_p vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTb1p q_p swb g_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTb2n q_n swap g_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTb2p q_n swb g_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTb3n i_p swap a_p vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTb3p i_p swb a_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XTb4n i_n swap a_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTb4p i_n swb a_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* passed side: AC coupling and re-bias to vb
XCc_p r_p a_p cap_cmim w=5.2u l=5.2u
XCc_n r_n a_n cap_cmim w=5.2u l=5.2u
XRth_p r_p vb vss rppd w=0.5u l=38.5u b=0
XRth_n r_n vb vss rppd w=0.5u l=38.5u b=0
XRdt vdd vb vss rppd w=0.5u l=120u b=0
XRdb vb vss vss rppd w=0.5u l=72u b=0
XCvb vb vss cap_cmim w=10u l=10u
* switching quad (drain = middle diffusion on the output side)
XM1 out_p g_p r_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2 out_p g_n r_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM3 out_n g_p r_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM4 out_n g_n r_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* estimated wiring parasitics
Cw_swb swb vss {2f*wire_c}
Cw_gp g_p vss {2f*wire_c}
Cw_gn g_n vss {2f*wire_c}
Cw_ap a_p vss {2f*wire_c}
Cw_an a_n vss {2f*wire_c}
Cw_rp r_p vss {2f*wire_c}
Cw_rn r_n vss {2f*wire_c}
Cw_vb vb vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_mixer
