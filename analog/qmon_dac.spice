* qmon_dac: 6-bit reference DAC of the quadrature monitor, summed resistively onto the average
*
* Ports: r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
*   r0..r5: the code (CMOS levels, bit 0 first) from the logic's monitor search.
*   out_p/out_n: joined to qmon_avg's out_p/out_n, which are also sa_cmp's in_p/in_n.
*
* How the DAC meets the average: a resistive summing node. The DAC is a differential voltage
* source Vd(code) = -(code - 32) x LSB behind a resistance of the same order as the average's,
* joined to the same two nodes. The comparator reads
*     V(out_p) - V(out_n) = a x Vmix + b x Vd(code),   a + b = 1 (ratios of rppd resistors),
* where Vmix is the mixer's averaged product. The decision flips where
* code - 32 = (a/b) x Vmix / LSB, the code that the logic's search finds. Code 32 is zero
* difference by construction (two ladders at complementary codes, see below); codes above 32
* pull out_n up and out_p down, so a positive average asks for a code above 32.
*
* Topology
*   Bit drivers: r_k -> small inverter -> x_k -> driver inverter -> l_k (= r_k) -> driver
*     inverter -> lb_k (= NOT r_k); l_k and lb_k drive the 2R legs of two R-2R ladders.
*   Ladder N (unit R = 20 kohm, 2R = two units in series): legs from l_k, 2R termination to
*     vss through an always-on NMOS (the drivers' on-resistance replicated):
*     V(nn5) = vdd x code / 64 behind R.
*   Ladder P: legs from lb_k, 2R termination to vdd through an always-on PMOS:
*     V(np5) = vdd x (63 - code + 1) / 64 = vdd x (64 - code) / 64 behind R.
*     V(np5) - V(nn5) = vdd x (64 - 2 code) / 64: zero at code 32, and the common mode stays
*     at vdd/2 at every code, so the DAC moves no common-mode current into the average.
*   Common-mode resistors Rcm (3 units, 60 kohm) from nn5 and np5 to vss: the DAC's common
*     mode becomes 0.375 x vdd, the same fraction of vdd as qmon_mixer's re-bias vb, so at
*     every corner no common-mode current flows between the two (a common-mode current would
*     shift the mixer's switches' source bias); the difference is scaled by 3/4.
*   Attenuator Rsh between np5 and nn5 (rppd, about 1.65 kohm): the source becomes
*     vdd x 2 x 3/4 / 64 x Rsh / (Rsh + 1.5 R) a code, behind Rsh || 1.5 R.
*   Summing resistors Rs (rppd, about 11.05 kohm): np5 to out_p and nn5 to out_n.
*   Everything that sets the LSB at the comparator is a ratio of rppd resistors times vdd;
*   the LSB in degrees follows the mixer's gain; the bench reports both at each corner.
*
* Sizes and why (figures from benches/blocks/qmon_tb.py at tt/slow/fast)
*   Unit R rppd w=1u l=77u: 260 ohm/sq x 77 sq + heads, about 20 kohm; w=1u (not 0.5u) for
*     the kit's rppd width mismatch; 20 kohm keeps the two ladders' static current near 40 uA.
*   Rsh rppd w=1u l=6.1u, Rs rppd w=1u l=42.5u: the DAC's weight b is about one half,
*     and +-32 codes (about +-23 mV at the comparator) cover the mixer's measured systematic
*     offset (about -15 mV at the comparator, the same in both swap states) plus +-8 degrees
*     (about +-4 mV) with margin for mismatch (bench figures qmon_offset_s0_mv,
*     qmon_gain_s0_mv_per_deg, qmon_dac_lsb_mv).
*   Driver inverters n w=2u l=0.13u / p w=4u l=0.13u ng=2: on-resistance about 300 to 400
*     ohm, under 1 % of a 40 kohm leg and the same on every leg (a gain error, not a
*     non-linearity). Pre-inverters n 0.5u / p 1u: a light load for the logic.
*   Always-on replica devices: the driver's NMOS and PMOS sizes, gates tied to the rails.
* Junction areas/perimeters from the finger layout (kit rule): 0.34u end diffusions, 0.38u
* shared ones.
* Cw_*: estimated wiring parasitics (not devices): 1 fF on each driver and leg node, 2 fF on
* every ladder node, 3 fF on each output, scaled by the corner's wire_c.
.subckt qmon_dac r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
* bit 0
XMa0n x0 r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa0p x0 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0n l0 x0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb0p l0 x0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc0n lb0 l0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc0p lb0 l0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl0a l0 hn0 vss rppd w=1u l=77u b=0
XRnl0b hn0 nn0 vss rppd w=1u l=77u b=0
XRpl0a lb0 hp0 vss rppd w=1u l=77u b=0
XRpl0b hp0 np0 vss rppd w=1u l=77u b=0
* bit 1
XMa1n x1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa1p x1 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1n l1 x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb1p l1 x1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc1n lb1 l1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc1p lb1 l1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl1a l1 hn1 vss rppd w=1u l=77u b=0
XRnl1b hn1 nn1 vss rppd w=1u l=77u b=0
XRpl1a lb1 hp1 vss rppd w=1u l=77u b=0
XRpl1b hp1 np1 vss rppd w=1u l=77u b=0
* bit 2
XMa2n x2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa2p x2 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb2n l2 x2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb2p l2 x2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc2n lb2 l2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc2p lb2 l2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl2a l2 hn2 vss rppd w=1u l=77u b=0
XRnl2b hn2 nn2 vss rppd w=1u l=77u b=0
XRpl2a lb2 hp2 vss rppd w=1u l=77u b=0
XRpl2b hp2 np2 vss rppd w=1u l=77u b=0
* bit 3
XMa3n x3 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa3p x3 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb3n l3 x3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb3p l3 x3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc3n lb3 l3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc3p lb3 l3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl3a l3 hn3 vss rppd w=1u l=77u b=0
XRnl3b hn3 nn3 vss rppd w=1u l=77u b=0
XRpl3a lb3 hp3 vss rppd w=1u l=77u b=0
XRpl3b hp3 np3 vss rppd w=1u l=77u b=0
* bit 4
XMa4n x4 r4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa4p x4 r4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb4n l4 x4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb4p l4 x4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc4n lb4 l4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc4p lb4 l4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl4a l4 hn4 vss rppd w=1u l=77u b=0
XRnl4b hn4 nn4 vss rppd w=1u l=77u b=0
XRpl4a lb4 hp4 vss rppd w=1u l=77u b=0
XRpl4b hp4 np4 vss rppd w=1u l=77u b=0
* bit 5
XMa5n x5 r5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa5p x5 r5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb5n l5 x5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb5p l5 x5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMc5n lb5 l5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMc5p lb5 l5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRnl5a l5 hn5 vss rppd w=1u l=77u b=0
XRnl5b hn5 nn5 vss rppd w=1u l=77u b=0
XRpl5a lb5 hp5 vss rppd w=1u l=77u b=0
XRpl5b hp5 np5 vss rppd w=1u l=77u b=0
* series R of both ladders
XRns0 nn0 nn1 vss rppd w=1u l=77u b=0
XRns1 nn1 nn2 vss rppd w=1u l=77u b=0
XRns2 nn2 nn3 vss rppd w=1u l=77u b=0
XRns3 nn3 nn4 vss rppd w=1u l=77u b=0
XRns4 nn4 nn5 vss rppd w=1u l=77u b=0
XRps0 np0 np1 vss rppd w=1u l=77u b=0
XRps1 np1 np2 vss rppd w=1u l=77u b=0
XRps2 np2 np3 vss rppd w=1u l=77u b=0
XRps3 np3 np4 vss rppd w=1u l=77u b=0
XRps4 np4 np5 vss rppd w=1u l=77u b=0
* 2R terminations through always-on devices: ladder N to vss, ladder P to vdd
XMtn tn vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRtna tn htn vss rppd w=1u l=77u b=0
XRtnb htn nn0 vss rppd w=1u l=77u b=0
XMtp tp vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRtpa tp htp vss rppd w=1u l=77u b=0
XRtpb htp np0 vss rppd w=1u l=77u b=0
* common-mode resistors (3 units each) to vss
XRcmna nn5 cmn1 vss rppd w=1u l=77u b=0
XRcmnb cmn1 cmn2 vss rppd w=1u l=77u b=0
XRcmnc cmn2 vss vss rppd w=1u l=77u b=0
XRcmpa np5 cmp1 vss rppd w=1u l=77u b=0
XRcmpb cmp1 cmp2 vss rppd w=1u l=77u b=0
XRcmpc cmp2 vss vss rppd w=1u l=77u b=0
* attenuator and summing resistors
XRsh np5 nn5 vss rppd w=1u l=6.1u b=0
XRsp np5 out_p vss rppd w=1u l=42.5u b=0
XRsn nn5 out_n vss rppd w=1u l=42.5u b=0
* estimated wiring parasitics
Cw_x0 x0 vss {1f*wire_c}
Cw_l0 l0 vss {1f*wire_c}
Cw_lb0 lb0 vss {1f*wire_c}
Cw_nn0 nn0 vss {2f*wire_c}
Cw_np0 np0 vss {2f*wire_c}
Cw_x1 x1 vss {1f*wire_c}
Cw_l1 l1 vss {1f*wire_c}
Cw_lb1 lb1 vss {1f*wire_c}
Cw_nn1 nn1 vss {2f*wire_c}
Cw_np1 np1 vss {2f*wire_c}
Cw_x2 x2 vss {1f*wire_c}
Cw_l2 l2 vss {1f*wire_c}
Cw_lb2 lb2 vss {1f*wire_c}
Cw_nn2 nn2 vss {2f*wire_c}
Cw_np2 np2 vss {2f*wire_c}
Cw_x3 x3 vss {1f*wire_c}
Cw_l3 l3 vss {1f*wire_c}
Cw_lb3 lb3 vss {1f*wire_c}
Cw_nn3 nn3 vss {2f*wire_c}
Cw_np3 np3 vss {2f*wire_c}
Cw_x4 x4 vss {1f*wire_c}
Cw_l4 l4 vss {1f*wire_c}
Cw_lb4 lb4 vss {1f*wire_c}
Cw_nn4 nn4 vss {2f*wire_c}
Cw_np4 np4 vss {2f*wire_c}
Cw_x5 x5 vss {1f*wire_c}
Cw_l5 l5 vss {1f*wire_c}
Cw_lb5 lb5 vss {1f*wire_c}
Cw_nn5 nn5 vss {2f*wire_c}
Cw_np5 np5 vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_dac
