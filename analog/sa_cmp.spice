* sa_cmp: StrongARM sense-amplifier comparator with a ratioed set/reset latch (IHP SG13G2,
* hand-written)
*
* Ports (docs/blocks.md): clk in_p in_n out_p out_n vdd vss
*   out_p is high (out_n low) when in_p > in_n at the rising edge of clk; out_p/out_n are
*   full CMOS levels held by the latch for the whole clock period (the latch keeps the last
*   decision while clk is low and the StrongARM precharges).
*
* Topology (21 MOS; the first netlist had 27)
*   XM9        clocked tail switch (clk high = evaluate, clk low = precharge)
*   XM1/XM2    NMOS input pair, gates in_p/in_n, drains dp/dn
*   XM3/XM4    cross-coupled NMOS, sources on dp/dn, drains on the regeneration nodes xp/xn
*   XM5/XM6    cross-coupled PMOS on xp/xn
*   XM7/XM8    precharge of xp/xn to vdd while clk is low
*   XM10/XM11  precharge of dp/dn to vdd while clk is low (removes the memory of the last
*              decision: without them the comparator showed 0.53 mV of hysteresis at 0.45 V and
*              1.58 mV at 1.0 V common mode, tt, in a scratch run of the offset bisection of
*              benches/blocks/pfd_tb.py)
*   in_p > in_n: XM1 draws more, dp and then xp fall first, xp goes to 0 and xn returns to vdd.
*   XBP/XBN    buffer inverters xpb = NOT xp, xnb = NOT xn: xp and xn see two identical
*              inverter inputs in the same state at every decision, so the latch's state never
*              loads one side more than the other (see docs/failures/sa_cmp-latch-hysteresis.md).
*              A version without them, whose set devices were PMOS gated by xp/xn straight,
*              saved 4 MOS but showed -0.79 mV (0.45 V) and -4.7 mV (1.0 V) of hysteresis at tt
*              in the same scratch run: kept.
*   XSA/XSB    set/reset NMOS: xpb high pulls out_n low, xnb high pulls out_p low.
*   XLA/XLB    cross-coupled inverters on out_p/out_n: hold the decision while xpb = xnb = 0
*              (precharge). They are weaker than XSA/XSB (PMOS 0.5u against NMOS 1u at full gate
*              drive), so a new decision overwrites the held one. The latch nodes are the
*              outputs: the output inverters and the NOR SR latch of the first netlist (12 MOS)
*              became these 6, and the external load sits behind the buffer inverters, never on
*              xp/xn. No static current once the latch has flipped.
*
* Input common-mode range: NMOS input pair, 0.45 V to 1.0 V on both inputs, checked at 0.45, 0.6,
*   0.8 and 1.0 V at tt, slow and fast by benches/blocks/pfd_tb.py (part cmp). The amplitude loop
*   (0.5-0.8 V), the monitor (0.6-1.0 V) and the arbiter in bbpfd (inputs are the PFD's up/dn
*   edges, rising from 0 to vdd while the comparator evaluates) sit inside it.
*
* Sizes and why (tables: docs/tables/gmid_nmos_<corner>.csv, gmid_pmos_<corner>.csv, W = 1 um
* rows, |VDS| = 0.6 V)
*   XM1/XM2 w=4u l=0.26u ng=4: input pair. At the bottom of the range (0.45 V) the tail node
*           starts near 0, so VGS is about 0.45 V. At L = 0.26 um the kit's threshold is lower
*           (reverse short-channel effect): rows l=0.26, vgs=0.4467 (tt): vov 0.10 V,
*           8.19 uA/um, gm/ID 12.5; vgs=0.4391 (slow): vov 0.10 V, 6.98 uA/um; vgs=0.452 (fast):
*           vov 0.125 V, 12.06 uA/um. At L = 0.13 um the same VGS is at threshold (rows l=0.13,
*           vgs=0.4562 tt: vov 0, 2.56 uA/um; vgs=0.4657 slow: 3.28 uA/um), a third of the
*           current. 4 um gives about 33 uA a side at the start of a 0.45 V decision (tt row);
*           the gate area is 1.3 times that of the first netlist's l=0.2u pair (mismatch
*           variance scales with 1/(W*L)).
*   XM9     w=4u l=0.13u ng=4: tail switch as wide as the pair so that it drops little voltage.
*   XM3-XM6 w=2u l=0.13u ng=2: latch devices at minimum length for a short regeneration time
*           constant (rows l=0.13 vs l=0.26 at vov 0.3 V: ft 39.2 vs 16.8 GHz nmos, 21.7 vs
*           5.5 GHz pmos, tt); half the pair's width keeps their capacitance on xp/xn small.
*   XM7/8/10/11 w=1u l=0.13u: precharge within a few hundred ps at the slow corner.
*   buffer inverters n 0.5u / p 1u: the smallest load on xp/xn, as in the first netlist.
*   XSA/XSB n 1u, latch inverters n 0.5u / p 0.5u: the set NMOS at full gate drive carries
*           several times the latch PMOS's current (rows vov 0.35 V, l=0.13: 88.7 uA/um nmos,
*           41.9 uA/um pmos, tt), and the latch PMOS (0.5u) still drives the bench's kit-inverter
*           load (plus 3 fF) within the resolution times below.
* Junction areas/perimeters from the finger layout: 0.34u end diffusions, 0.38u shared ones.
* Cw_*: estimated wiring parasitics of the internal and output nets (stated values, fF).
*
* Measured on this schematic and on the first netlist (27 MOS, NOR SR latch and output
* inverters, pair l=0.2u) by benches/blocks/pfd_tb.py, part cmp (109.375 MHz clock from a kit
* buffer, 1 kohm sources, kit-inverter loads), first / this netlist:
*   offset and hysteresis 0.000 mV at every corner and common mode, both netlists (three-stage
*   bisection, final step 0.066 mV; every level tried after a strong high and a strong low).
*   resolution (clk to the rising output, ps) at 100 mV / 0.25 mV overdrive:
*                 tt                        slow                      fast
*   0.45 V   592 / 1141  ->  524 / 949   706 / 1293  ->  652 / 1142   449 / 857  ->  393 / 709
*   0.60 V   326 /  545  ->  325 / 541   435 /  742  ->  440 /  750   247 / 399  ->  244 / 393
*   0.80 V   260 /  448  ->  272 / 466   363 /  636  ->  381 /  664   194 / 320  ->  202 / 332
*   1.00 V   252 /  436  ->  266 / 457   358 /  627  ->  377 /  656   185 / 308  ->  195 / 323
*   regeneration tau (ps), 0.45 / 1.0 V: tt 75.6 / 32.2 -> 61.6 / 33.6; slow 85.6 / 46.8 ->
*   75.4 / 48.7; fast 56.0 / 21.4 -> 46.1 / 22.4.
*   kick-back at the inputs (mV, behind 1 kohm), 0.45 / 1.0 V: tt 51 / 137 -> 59 / 157; slow
*   42 / 98 -> 49 / 116; fast 63 / 182 -> 72 / 206 (the longer pair has more gate charge).
*   power at 109.375 MHz (uW), 0.45 / 1.0 V: tt 12.1 / 13.7 -> 10.0 / 11.9; slow 10.6 / 12.0 ->
*   8.9 / 10.7; fast 13.7 / 15.8 -> 11.8 / 13.7.
*   offset with the kit's mismatch models (part mm, tt, 0.6 V, seeds 1-3; three seeds give only
*   a rough spread): -8.01 / 2.96 / 3.84 mV, rms 5.41 mV -> -6.26 / 2.74 / 4.06 mV, rms 4.59 mV.
*   cost (part cost): 27 -> 21 MOS.
*   The resolution stays well inside the 4.57 ns comparison period; the longer pair is faster at
*   the bottom of the range and 5 % slower at the top (the latch PMOS drives the outputs).
.subckt sa_cmp clk in_p in_n out_p out_n vdd vss
XM9 tl clk vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
XM1 dp in_p tl vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
XM2 dn in_n tl vss sg13_lv_nmos w=4u l=0.26u ng=4 ad=7.6e-13 as=1.06e-12 pd=5.52e-06 ps=8.12e-06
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
XSA out_n xpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XSB out_p xnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XLAn out_n out_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLAp out_n out_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLBn out_p out_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XLBp out_p out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
* estimated wiring parasitics (not devices): 1 fF on the tail, 2 fF on dp/dn and xp/xn,
* 1 fF on the buffer nodes, 3 fF on each output
Cw_tl tl vss 1f
Cw_dp dp vss 2f
Cw_dn dn vss 2f
Cw_xp xp vss 2f
Cw_xn xn vss 2f
Cw_xpb xpb vss 1f
Cw_xnb xnb vss 1f
Cw_op out_p vss 3f
Cw_on out_n vss 3f
.ends sa_cmp
