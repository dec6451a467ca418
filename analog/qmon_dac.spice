* qmon_dac: 6-bit reference DAC of the quadrature monitor, summed resistively onto the average
*
* Ports: r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
*   r0..r5: the code (CMOS levels, bit 0 first) from the logic's monitor search; each drives
*     only the gate of this block's own first inverter of that bit.
*   out_p/out_n: joined to qmon_avg's out_p/out_n, which are also sa_cmp's in_p/in_n.
*
* How the DAC meets the average: a resistive summing node. The DAC is a differential voltage
* source Vd(code) = -(code - 32) x LSB behind a resistance of the same order as the mixer
* side's, joined to the same two nodes. The comparator reads
*     V(out_p) - V(out_n) = a x Vmix + b x Vd(code),   a + b = 1,
* where Vmix is the mixer's averaged product. The decision flips where
* code - 32 = (a/b) x Vmix / LSB, the code that the logic's search finds. Codes above 32 pull
* out_n up and out_p down, so a positive average asks for a code above 32.
*
* Topology (every resistor and every inverter half is one instance; parallel copies are m=N
* of one instance, one compact-model evaluation each)
*   Bit drivers, the DAC's own reference: two inverters a bit, r_k -> lb_k -> la_k, both on
*     this block's vdd and vss. The P side's legs hang on lb_k (NOT r_k), the N side's on
*     la_k (the bit's level, restored by this block's inverter): the logic's output levels never
*     reach a leg (the first version hung the N side's legs on r_k itself).
*   Side N, two binary segments (unit R = one rppd w=1u of 18.96 um, about 5 kohm):
*     node nna: legs of 2, 4, 8 units from la2, la1, la0 and a termination of 8 units to vss:
*       Thevenin vdd x (4 b2 + 2 b1 + b0) / 8 behind 1 unit;
*     coupling resistor Rc of 7 units from nna to nn5, so the low segment acts as a leg of
*       8 units whose voltage steps by vdd/8 a code;
*     node nn5: legs of 2, 4, 8 units from la5, la4, la3, the low segment (8 units), Rcmu
*       (5 units) to vdd and Rcmd (7.5 units) to vss. Conductances 12 + 6 + 3 + 3 + 4.8 + 3.2 =
*       32 parts of 1/(120 kohm): V(nn5) = vdd x (0.75 x code / 64 + 0.15) behind 0.75 unit
*       (3.75 kohm).
*   Side P: the same resistors from lb_k, with nna's termination to vdd (weight one LSB):
*       V(np5) = vdd x (0.75 x (64 - code) / 64 + 0.15) behind 3.75 kohm.
*   V(np5) - V(nn5) = 0.75 x vdd x (64 - 2 code) / 64 is zero at code 32; the common mode stays
*   at 0.525 x vdd at every code, near the mixer's output common mode (qmon_mixer's vb =
*   0.55 x vdd less its rectification), so little common-mode current flows between the two
*   (docs/failures/qmon_dac-single-ended-common-mode-shift.md).
*   Attenuator Rsh between np5 and nn5 (rppd w=4u, about 0.9 kohm): the source becomes
*     vdd x 2 x 3/4 / 64 x Rsh / (Rsh + 1.5 R) a code, behind Rsh || 1.5 R.
*   Summing resistors Rs (rppd w=0.5u, about 40 kohm): np5 to out_p and nn5 to out_n.
*   Offset centring Rou (rhigh, out_p to vdd) and Rod (rhigh, out_n to vss), equal, about
*     0.55 Mohm: a fixed differential current (equal resistors: no common-mode sensitivity)
*     that moves both searches' thresholds by about 24 codes, onto the mixer's systematic
*     offset (about -23 degrees' worth at tt, the same in both swap states: the swap removes it
*     from the reading, but each search must find its threshold inside the DAC's range).
*   Everything that sets the LSB at the comparator is a ratio of rppd resistors (and the
*   mixer's output resistance) times vdd.
*
* Sizes and why
*   Unit 5 kohm (not the first version's 20 kohm): the rppd's distributed capacitance with
*     20 kohm units held the segment nodes for nanoseconds; with 5 kohm units the nodes
*     settle in tens of ps, and the DAC's step at the summing node is set by the summing
*     node's own RC (docs/failures/qmon_dac-slow-segment-nodes.md). A resistor of k units is one
*     rppd of length 18.96u x k + 0.27u x (k - 1): 260 ohm/sq and one pair of 35 ohm contact
*     heads, so k units = k x 5 kohm.
*   Rsh and Rs: the DAC's Thevenin resistance, about 40 kohm a side, against the mixer side's
*     22 kohm gives a = 0.64 (the comparator sees most of the mixer's signal, so sa_cmp's
*     offset costs few codes) and a summing-node time constant under 0.5 ns; Rsh sets the
*     LSB at the summing node to about 0.9 mV, 1.32 codes a degree of the mixer's signal
*     (Rsh l=12u; l=13.5u gave 1.0 mV with the monitor's front end before its buffers' loads
*     and its quads' bias resistors grew, and with them 1.187 codes a degree at tt): the
*     DAC's 64 codes then hold the signal (+-8 codes at +-6 degrees), the corners' spread of
*     the mixer's offset (+-4.5 codes) and three sigma of sa_cmp's offset (about 4.6 mV rms,
*     its block bench: 13 codes).
*   Rou/Rod rhigh w=0.5u l=203u: rhigh for its length (rppd would put 50 fF on the summing
*     node); its ratio to rppd moves the centring by about +3 codes at slow, inside the margin.
*   Inverters: NMOS w=2u / PMOS w=4u ng=2 l=0.13u, the same for both inverters of a bit, m = 1,
*     2, 4 for legs of 8, 4, 2 units, so the drop is the same fraction of every leg: a gain
*     error, not a non-linearity. The inverters are switches at |VDS| of a few mV, outside
*     docs/tables (|VDS| = 0.6 V); the last rows, l=0.13 vov=0.5 of gmid_nmos_tt.csv (ID/W
*     176 uA/um) and gmid_pmos_tt.csv (81.5 uA/um), give P = 2 N for equal drive.
* Measured (schematic, `python3 benches/blocks/qmon_tb.py --corner C`, its DC sweep into 16 kohm
* a side at 0.52 x vdd; tt / slow / fast): LSB 0.755 / 0.712 / 0.797 mV differential, INL 0.049 /
* 0.058 / 0.045 LSB (with Rsh l=13.5u: 0.837 / 0.789 / 0.882 mV, INL 0.049 / 0.059 / 0.045; common
* mode 0.625 / 0.594 / 0.656 V moving 0.04 / 0.05 / 0.02 mV over the 64 codes, supply current 161
* / 137 / 190 uA at code 32, 266 / 225 / 314 uA at most, not run again). In the monitor its step
* at the summing node is 0.911 / 0.896 / 0.863 mV (docs/results/monitor.md).
* Junction areas/perimeters: single-finger devices (m copies), 0.34u end diffusions, all four
* sides in the perimeter; two-finger devices with the shared diffusion 0.38u.
* Cw_*: estimated wiring parasitics (not devices): 1 fF on each inverter output, 2 fF on each
* segment node, 3 fF on each output, scaled by the corner's wire_c.
.subckt qmon_dac r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
* bit 0: legs 8 units (P from lb0, N from la0), inverters m=1
XMi0n lb0 r0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi0p lb0 r0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa0n la0 lb0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa0p la0 lb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn0 la0 nna vss rppd w=1u l=153.57u b=0
XRp0 lb0 npa vss rppd w=1u l=153.57u b=0
* bit 1: legs 4 units (P from lb1, N from la1), inverters m=2
XMi1n lb1 r1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi1p lb1 r1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa1n la1 lb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa1p la1 lb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn1 la1 nna vss rppd w=1u l=76.65u b=0
XRp1 lb1 npa vss rppd w=1u l=76.65u b=0
* bit 2: legs 2 units (P from lb2, N from la2), inverters m=4
XMi2n lb2 r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi2p lb2 r2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa2n la2 lb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa2p la2 lb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn2 la2 nna vss rppd w=1u l=38.19u b=0
XRp2 lb2 npa vss rppd w=1u l=38.19u b=0
* bit 3: legs 8 units (P from lb3, N from la3), inverters m=1
XMi3n lb3 r3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi3p lb3 r3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa3n la3 lb3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa3p la3 lb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn3 la3 nn5 vss rppd w=1u l=153.57u b=0
XRp3 lb3 np5 vss rppd w=1u l=153.57u b=0
* bit 4: legs 4 units (P from lb4, N from la4), inverters m=2
XMi4n lb4 r4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi4p lb4 r4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa4n la4 lb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa4p la4 lb4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn4 la4 nn5 vss rppd w=1u l=76.65u b=0
XRp4 lb4 np5 vss rppd w=1u l=76.65u b=0
* bit 5: legs 2 units (P from lb5, N from la5), inverters m=4
XMi5n lb5 r5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMi5p lb5 r5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMa5n la5 lb5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMa5p la5 lb5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=4 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XRn5 la5 nn5 vss rppd w=1u l=38.19u b=0
XRp5 lb5 np5 vss rppd w=1u l=38.19u b=0
* low segment: coupling and terminations (N to vss, P to vdd)
XRtn nna vss vss rppd w=1u l=153.57u b=0
XRtp npa vdd vss rppd w=1u l=153.57u b=0
XRcn nna nn5 vss rppd w=1u l=134.34u b=0
XRcp npa np5 vss rppd w=1u l=134.34u b=0
* common-mode resistors: 5 units to vdd, 7.5 units to vss, on each side
XRcmun nn5 vdd vss rppd w=1u l=95.88u b=0
XRcmup np5 vdd vss rppd w=1u l=95.88u b=0
XRcmdn nn5 vss vss rppd w=1u l=143.96u b=0
XRcmdp np5 vss vss rppd w=1u l=143.96u b=0
* attenuator and summing resistors
XRsh np5 nn5 vss rppd w=4u l=12u b=0
XRsp np5 out_p vss rppd w=0.5u l=76.5u b=0
XRsn nn5 out_n vss rppd w=0.5u l=76.5u b=0
* offset centring
XRou out_p vdd vss rhigh w=0.5u l=203u b=0
XRod out_n vss vss rhigh w=0.5u l=203u b=0
* estimated wiring parasitics
Cw_lb0 lb0 vss {1f*wire_c}
Cw_la0 la0 vss {1f*wire_c}
Cw_lb1 lb1 vss {1f*wire_c}
Cw_la1 la1 vss {1f*wire_c}
Cw_lb2 lb2 vss {1f*wire_c}
Cw_la2 la2 vss {1f*wire_c}
Cw_lb3 lb3 vss {1f*wire_c}
Cw_la3 la3 vss {1f*wire_c}
Cw_lb4 lb4 vss {1f*wire_c}
Cw_la4 la4 vss {1f*wire_c}
Cw_lb5 lb5 vss {1f*wire_c}
Cw_la5 la5 vss {1f*wire_c}
Cw_nna nna vss {2f*wire_c}
Cw_npa npa vss {2f*wire_c}
Cw_nn5 nn5 vss {2f*wire_c}
Cw_np5 np5 vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_dac
