* sa_cmp: StrongARM sense-amplifier comparator with a NOR SR latch (IHP SG13G2, hand-written)
*
* Ports (docs/blocks.md): clk in_p in_n out_p out_n vdd vss
*   out_p is high (out_n low) when in_p > in_n at the rising edge of clk; out_p/out_n are
*   full CMOS levels held by the SR latch for the whole clock period (the latch keeps the last
*   decision while clk is low and the StrongARM precharges).
*
* Topology
*   XM9        clocked tail switch (clk high = evaluate, clk low = precharge)
*   XM1/XM2    NMOS input pair, gates in_p/in_n, drains dp/dn
*   XM3/XM4    cross-coupled NMOS, sources on dp/dn, drains on the regeneration nodes xp/xn
*   XM5/XM6    cross-coupled PMOS on xp/xn
*   XM7/XM8    precharge of xp/xn to vdd while clk is low
*   XM10/XM11  precharge of dp/dn to vdd while clk is low (removes the memory of the last decision)
*   in_p > in_n: XM1 draws more, dp and then xp fall first, xp goes to 0 and xn returns to vdd.
*   XBP/XBN    buffer inverters xpb = NOT xp, xnb = NOT xn: xp and xn see two identical
*              inverter inputs in the same state at every decision, so the latch's state never
*              loads one side more than the other (a NAND latch straight on xp/xn gave the
*              comparator memory; see docs/failures/sa_cmp-latch-hysteresis.md)
*   SR latch of two NOR2: qa = NOR(xpb, qb), qb = NOR(xnb, qa); both inputs low (precharge)
*              holds; xp falling sets qa low and qb high.
*   Output inverters: out_p = NOT qa, out_n = NOT qb, so the external load never sits on the
*              latch or the regeneration nodes.
*
* Input common-mode range: NMOS input pair, 0.45 V to 1.0 V (vdd - 0.2 V) on both inputs, checked
*   at 0.45, 0.6, 0.8 and 1.0 V at tt, slow and fast by benches/blocks/pfd_tb.py. At 0.45 V the
*   pair is near weak inversion and the decision takes about twice as long (still well inside
*   half a 109.375 MHz period). The amplitude loop (0.5-0.8 V), the monitor (0.6-1.0 V) and the
*   arbiter in bbpfd (inputs ramping from 0 to vdd, sampled near half swing) sit inside it.
*
* Sizes and why (no docs/tables gm/ID table exists yet for these devices; the sizes come from
* transient sweeps of this comparator in benches/blocks/pfd_tb.py at tt/slow/fast; the table rows
* will be cited when docs/tables lands)
*   XM1/XM2 w=4u l=0.2u ng=4: input pair; L above minimum for matching (kit mismatch
*           delvto scales with 1/sqrt(W*L)), W for enough current at 0.45 V common mode and a
*           resolution time well below the 4.57 ns comparison period.
*   XM9     w=4u l=0.13u ng=4: tail switch as wide as the pair so that it drops little voltage.
*   XM3-XM6 w=2u l=0.13u ng=2: latch devices at minimum length for a short regeneration time
*           constant; half the pair's width keeps their capacitance on xp/xn small.
*   XM7/8/10/11 w=1u l=0.13u: precharge within a few hundred ps at the slow corner.
*   buffer inverters n 0.5u / p 1u: the smallest load on xp/xn that still switches the latch
*           in tens of ps.
*   latch NOR2 n 0.5u / p 2u (series PMOS twice wide), output inverters n 1u / p 2u l=0.13u:
*           drive a few kit-cell inputs (about 10 fF) with edges under 50 ps.
* Junction areas/perimeters from the finger layout: 0.34u end diffusions, 0.38u shared ones.
* Cw_*: estimated wiring parasitics of the internal and output nets (stated values, fF).
.subckt sa_cmp clk in_p in_n out_p out_n vdd vss
XM9 tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
XM1 dp in_p tl vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
XM2 dn in_n tl vss sg13_lv_nmos w=4u l=0.2u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
XM3 xp xn dp vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XM4 xn xp dn vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XM5 xp xn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XM6 xn xp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XM7 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XM8 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XM10 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XM11 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XBPn xpb xp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XBPp xpb xp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XBNn xnb xn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XBNp xnb xn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XLAn1 qa xpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLAn2 qa qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLAp1 ma xpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XLAp2 qa qb ma vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XLBn1 qb xnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLBn2 qb qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLBp1 mb xnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XLBp2 qb qa mb vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XOPn out_p qa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XOPp out_p qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
XONn out_n qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XONp out_n qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06
* estimated wiring parasitics (not devices): 1 fF on the tail, 2 fF on dp/dn and xp/xn,
* 1 fF on the buffer and latch nodes, 3 fF on each output
Cw_tl tl vss 1f
Cw_dp dp vss 2f
Cw_dn dn vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f
Cw_xpb xpb vss 1f
Cw_xnb xnb vss 1f
Cw_qa qa vss 1f
Cw_qb qb vss 1f
Cw_op out_p vss 3f
Cw_on out_n vss 3f
.ends sa_cmp
