* qmon_dac: 6-bit reference DAC of the quadrature monitor, summed resistively onto the average
*
* Ports: r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
*   r0..r5: the code (CMOS levels, bit 0 first) from the logic's monitor search.
*   out_p/out_n: joined to qmon_avg's out_p/out_n, which are also sa_cmp's in_p/in_n.
*
* How the DAC meets the average: a resistive summing node. The DAC is a voltage source of
* differential value Vd(code) = -(code - 32) x LSB behind a resistance of the same order as
* the average's, joined to the same nodes. The comparator reads
*     V(out_p) - V(out_n) = a x Vmix + b x Vd(code),   a + b = 1 (rppd ratios only),
* where Vmix is the mixer's averaged product. The comparator's decision flips where
* code - 32 = (a/b) x Vmix / LSB: the logic's search finds that code. Code 32 gives Vd = 0
* exactly (mid-scale against a mid-scale replica), codes above 32 pull out_n up, so a
* positive average asks for a code above 32.
*
* Topology
*   Bit drivers: each r_k through two kit-device inverters (a small one, then a driver) onto
*     the 2R leg of an R-2R ladder; the leg sees vdd or vss through the driver's on-device.
*   R-2R ladder (unit R = 20 kohm, 2R = two units in series): nodes n0..n5, 2R termination
*     from n0 to vss through an always-on NMOS (the drivers' on-resistance replicated), so
*     V(n5) = vdd x code / 64 behind R.
*   Mid-scale replica: 2R to vdd through an always-on PMOS and 2R to vss through an
*     always-on NMOS: vdd/2 behind R, the ladder's value and output resistance at code 32
*     (the drivers' on-devices replicated), so code 32 is zero difference by construction.
*   Attenuator: Rsh (about 2 kohm) between n5 and the replica's node m: the differential
*     source becomes (code - 32) x vdd/64 x Rsh/(Rsh + 2R), about 0.9 mV a code, behind
*     about 1.8 kohm differential.
*   Summing resistors Rs (about 9.7 kohm): m to out_p, n5 to out_n. With qmon_avg's
*     2 x 5 kohm and the mixer's switches, the DAC's weight b is about one half.
*   Everything that sets the LSB at the comparator is a ratio of rppd resistors times vdd;
*   the LSB in degrees follows the mixer's gain (the buffers' swing); the bench reports
*   both at each corner.
*
* Sizes and why (figures from benches/blocks/qmon_tb.py at tt/slow/fast)
*   Unit R rppd w=1u l=77u: 260 ohm/sq x 77 sq + heads, about 20 kohm; w=1u (not 0.5u) for
*     the kit's rppd width mismatch; 20 kohm keeps the ladder's static current near 30 uA.
*   Rsh rppd w=1u l=7.4u (about 2 kohm), Rs rppd w=1u l=37.2u (about 9.7 kohm).
*   Driver inverters n w=2u l=0.13u / p w=4u l=0.13u ng=2: on-resistance about 300 to 400
*     ohm, under 1 % of a 40 kohm leg, and the same on every leg (a gain error, not a
*     non-linearity). Pre-inverters n 0.5u / p 1u: a light load for the logic.
*   Always-on replica devices: the driver's NMOS and PMOS sizes, gates tied to the rails.
* Junction areas/perimeters from the finger layout (kit rule): 0.34u end diffusions, 0.38u
* shared ones.
* Cw_*: estimated wiring parasitics (not devices): 1 fF on each driver and leg node, 2 fF on
* every ladder node, 3 fF on each output, scaled by the corner's wire_c.
.subckt qmon_dac r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
* bit 0: r0 -> x0 (inverted) -> l0 (= r0) -> 2R leg into n0
XMa0n x0 r0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa0p x0 r0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb0n l0 x0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb0p l0 x0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl0a l0 h0 vss rppd w=1u l=77u b=0
XRl0b h0 n0 vss rppd w=1u l=77u b=0
* bit 1: r1 -> x1 (inverted) -> l1 (= r1) -> 2R leg into n1
XMa1n x1 r1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa1p x1 r1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb1n l1 x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb1p l1 x1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl1a l1 h1 vss rppd w=1u l=77u b=0
XRl1b h1 n1 vss rppd w=1u l=77u b=0
* bit 2: r2 -> x2 (inverted) -> l2 (= r2) -> 2R leg into n2
XMa2n x2 r2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa2p x2 r2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb2n l2 x2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb2p l2 x2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl2a l2 h2 vss rppd w=1u l=77u b=0
XRl2b h2 n2 vss rppd w=1u l=77u b=0
* bit 3: r3 -> x3 (inverted) -> l3 (= r3) -> 2R leg into n3
XMa3n x3 r3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa3p x3 r3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb3n l3 x3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb3p l3 x3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl3a l3 h3 vss rppd w=1u l=77u b=0
XRl3b h3 n3 vss rppd w=1u l=77u b=0
* bit 4: r4 -> x4 (inverted) -> l4 (= r4) -> 2R leg into n4
XMa4n x4 r4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa4p x4 r4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb4n l4 x4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb4p l4 x4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl4a l4 h4 vss rppd w=1u l=77u b=0
XRl4b h4 n4 vss rppd w=1u l=77u b=0
* bit 5: r5 -> x5 (inverted) -> l5 (= r5) -> 2R leg into n5
XMa5n x5 r5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMa5p x5 r5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMb5n l5 x5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMb5p l5 x5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRl5a l5 h5 vss rppd w=1u l=77u b=0
XRl5b h5 n5 vss rppd w=1u l=77u b=0
* series R of the ladder
XRs0 n0 n1 vss rppd w=1u l=77u b=0
XRs1 n1 n2 vss rppd w=1u l=77u b=0
XRs2 n2 n3 vss rppd w=1u l=77u b=0
XRs3 n3 n4 vss rppd w=1u l=77u b=0
XRs4 n4 n5 vss rppd w=1u l=77u b=0
* 2R termination at the LSB end through an always-on NMOS
XMt t0 vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRt0a t0 ht vss rppd w=1u l=77u b=0
XRt0b ht n0 vss rppd w=1u l=77u b=0
* mid-scale replica: vdd/2 behind R
XMmp pt vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRmta pt hmt vss rppd w=1u l=77u b=0
XRmtb hmt m vss rppd w=1u l=77u b=0
XRmba m hmb vss rppd w=1u l=77u b=0
XRmbb hmb pb vss rppd w=1u l=77u b=0
XMmn pb vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* attenuator and summing resistors
XRsh n5 m vss rppd w=1u l=7.4u b=0
XRsp m out_p vss rppd w=1u l=37.2u b=0
XRsn n5 out_n vss rppd w=1u l=37.2u b=0
* estimated wiring parasitics
Cw_x0 x0 vss {1f*wire_c}
Cw_l0 l0 vss {1f*wire_c}
Cw_n0 n0 vss {2f*wire_c}
Cw_x1 x1 vss {1f*wire_c}
Cw_l1 l1 vss {1f*wire_c}
Cw_n1 n1 vss {2f*wire_c}
Cw_x2 x2 vss {1f*wire_c}
Cw_l2 l2 vss {1f*wire_c}
Cw_n2 n2 vss {2f*wire_c}
Cw_x3 x3 vss {1f*wire_c}
Cw_l3 l3 vss {1f*wire_c}
Cw_n3 n3 vss {2f*wire_c}
Cw_x4 x4 vss {1f*wire_c}
Cw_l4 l4 vss {1f*wire_c}
Cw_n4 n4 vss {2f*wire_c}
Cw_x5 x5 vss {1f*wire_c}
Cw_l5 l5 vss {1f*wire_c}
Cw_n5 n5 vss {2f*wire_c}
Cw_m m vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_dac
