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
* difference by construction (two networks at complementary codes, see below); codes above 32
* pull out_n up and out_p down, so a positive average asks for a code above 32.
*
* Topology (33 instances: 12 MOS, 21 rppd; each resistor and each inverter half is one
* instance, parallel copies are m=N of one instance, so the closed loop pays one compact-model
* evaluation for each)
*   Bit drivers: one inverter a bit, r_k -> lb_k (= NOT r_k). The N side's legs hang on r_k
*     itself (the logic's output), the P side's legs on lb_k.
*   Side N, two binary segments (unit R = one 77 um rppd of the first version, about 20 kohm):
*     node nna: legs of 2, 4, 8 units from r2, r1, r0 and a termination of 8 units to vss:
*       Thevenin vdd x (4 r2 + 2 r1 + r0) / 8 behind 1 unit;
*     coupling resistor Rc of 7 units from nna to nn5, so the low segment acts as a leg of
*       8 units whose voltage steps by vdd/8 a code;
*     node nn5: legs of 2, 4, 8 units from r5, r4, r3, the low segment (8 units) and Rcm
*       (3 units) to vss. Conductances 12 + 6 + 3 + 3 + 8 = 32 parts of 1/(480 kohm):
*       V(nn5) = 0.75 x vdd x code / 64 behind 0.75 unit (15 kohm).
*   Side P: the same resistors from lb_k, with nna's termination to vdd (weight one LSB):
*       V(np5) = 0.75 x vdd x (64 - code) / 64 behind 15 kohm.
*   These are exactly the Thevenin sources of the first version (two R-2R ladders with Rcm of
*   3 units at their outputs: 0.75 x vdd x code / 64 behind 0.75 R), so everything from nn5
*   and np5 on is unchanged: V(np5) - V(nn5) = 0.75 x vdd x (64 - 2 code) / 64 is zero at
*   code 32; the common mode stays at 0.375 x vdd at every code, the same fraction of vdd as
*   qmon_mixer's re-bias vb, so no common-mode current flows between the two (a common-mode
*   current would shift the mixer's switches' source bias, see
*   docs/failures/qmon_dac-single-ended-common-mode-shift.md).
*   Attenuator Rsh between np5 and nn5 (rppd, about 1.65 kohm): the source becomes
*     vdd x 2 x 3/4 / 64 x Rsh / (Rsh + 1.5 R) a code, behind Rsh || 1.5 R.
*   Summing resistors Rs (rppd, about 11.05 kohm): np5 to out_p and nn5 to out_n.
*   Seen from the averager: 26 kohm a side in common mode, 11.8 kohm a side differentially,
*   as before. Everything that sets the LSB at the comparator is a ratio of rppd resistors
*   times vdd; the LSB in degrees follows the mixer's gain.
*
* Sizes and why
*   Resistors: rppd w=1u (not 0.5u, for the kit's rppd width mismatch). A resistor of k units
*     is one rppd of length 77u x k + 0.27u x (k - 1): 260 ohm/sq, and each unit of the first
*     version carried two 35 ohm contact heads that a k-unit resistor has only once, so the
*     extra 0.27 um per joined unit keeps k units = k x 20 kohm (2: 154.27u, 3: 231.54u,
*     4: 308.81u, 7: 540.62u, 8: 617.89u). The two segments (instead of one binary set of
*     legs from 2 to 64 units) keep the total rppd near twice that of the R-2R ladders
*     rather than seven times; the low segment's 1-unit source resistance (legs 2 to 8 units)
*     is the choice that keeps its largest leg at 40 kohm, like the ladders' legs.
*   Rsh rppd w=1u l=6.1u, Rs rppd w=1u l=42.5u (unchanged): the DAC's weight b is about one
*     half, and +-32 codes (about +-23 mV at the comparator) cover the mixer's measured
*     systematic offset (about -15 mV at the comparator) plus +-8 degrees with margin.
*   Inverters: NMOS w=1u / PMOS w=2u l=0.13u a unit, m = 1, 2, 4 for legs of 8, 4, 2 units,
*     so the drop is the same fraction of every P-side leg: a gain error of the P side, not a
*     non-linearity (not measured on its own: the LSB comes out about 0.5 % above the first
*     version's, whose 2u/4u drivers dropped about 1 % on both sides). The N side's legs are
*     driven by the logic's outputs (in the closed loop the d_cosim bridges; in silicon the
*     logic's output cells must drive a 40 kohm leg, 30 uA, with a few hundred ohm at most).
*     The inverters are switches at |VDS| of a few mV, outside docs/tables (|VDS| = 0.6 V);
*     the last rows, l=0.13 vov=0.5 of gmid_nmos_tt.csv (gm/ID 3.74, ID/W 176 uA/um) and of
*     gmid_pmos_tt.csv (gm/ID 3.65, ID/W 81.5 uA/um), give P = 2 N for equal drive.  Their
*     size is set by the drop: tt .op runs of the schematic (qdac_op0, qdac_op32, qdac_op63:
*     two cml_buf, qmon_mixer and qmon_avg as the load, the code tied through 1 ohm) give
*     1/gds 700 ohm for an on NMOS unit and 984 ohm for an on PMOS unit; at code 0 the P
*     side drops 4.5 mV on lb3, lb4 and lb5 alike (4.6, 9.1 and 18.2 uA through m = 1, 2,
*     4), about 0.6 % of those legs' 0.73 V, and 0.56 mV on lb0 to lb2.
* Measured (schematic, benches/blocks/dac_tb.py, against the first version in the same deck,
* with qmon_avg, qmon_mixer, cml_buf and sa_cmp as the load; tt / slow / fast):
*   LSB at the comparator 0.715 / 0.695 / 0.738 mV (first version 0.711 / 0.691 / 0.735),
*   INL 0.02 / 0.04 / 0.02 LSB (0.11 / 0.13 / 0.09), range code 0 to 63 45.0 / 43.8 / 46.5 mV
*   (44.8 / 43.5 / 46.3), summing-node common mode at code 32 0.450 / 0.427 / 0.472 V
*   (0.449 / 0.426 / 0.472), moving 1.6 / 1.9 / 1.4 mV over the codes (0.2 / 0.2 / 0.1:
*   the P side's inverters drop, the N side's legs are driven from the code's sources);
*   output resistance a side (outputs held at 0.45 V, code 32) 11.77 / 13.18 / 10.50 kohm
*   differential, 25.9 / 29.1 / 23.1 kohm common mode (the same to 0.3 %); supply current
*   from vdd at code 32 18.8 / 15.6 / 22.5 uA (37.5 / 31.1 / 44.9: the N side's share now
*   comes from r0..r5); largest difference from the first version over the 64 codes
*   0.28 / 0.34 / 0.24 LSB (the 0.5 % gain difference, at the ends).
* Junction areas/perimeters: single-finger devices (m copies), 0.34u end diffusions, all four
* sides in the perimeter.
* Cw_*: estimated wiring parasitics (not devices): 1 fF on each inverter output, 2 fF on each
* segment node, 3 fF on each output, scaled by the corner's wire_c.
.subckt qmon_dac r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
* bit 0: legs 8 units (N from r0, P from lb0), inverter m=1
XMi0n lb0 r0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi0p lb0 r0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn0 r0 nna vss rppd w=1u l=617.89u b=0
XRp0 lb0 npa vss rppd w=1u l=617.89u b=0
* bit 1: legs 4 units (N from r1, P from lb1), inverter m=2
XMi1n lb1 r1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi1p lb1 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn1 r1 nna vss rppd w=1u l=308.81u b=0
XRp1 lb1 npa vss rppd w=1u l=308.81u b=0
* bit 2: legs 2 units (N from r2, P from lb2), inverter m=4
XMi2n lb2 r2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi2p lb2 r2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn2 r2 nna vss rppd w=1u l=154.27u b=0
XRp2 lb2 npa vss rppd w=1u l=154.27u b=0
* bit 3: legs 8 units (N from r3, P from lb3), inverter m=1
XMi3n lb3 r3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi3p lb3 r3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn3 r3 nn5 vss rppd w=1u l=617.89u b=0
XRp3 lb3 np5 vss rppd w=1u l=617.89u b=0
* bit 4: legs 4 units (N from r4, P from lb4), inverter m=2
XMi4n lb4 r4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi4p lb4 r4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn4 r4 nn5 vss rppd w=1u l=308.81u b=0
XRp4 lb4 np5 vss rppd w=1u l=308.81u b=0
* bit 5: legs 2 units (N from r5, P from lb5), inverter m=4
XMi5n lb5 r5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMi5p lb5 r5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRn5 r5 nn5 vss rppd w=1u l=154.27u b=0
XRp5 lb5 np5 vss rppd w=1u l=154.27u b=0
* low segment: coupling and terminations (N to vss, P to vdd)
XRtn nna vss vss rppd w=1u l=617.89u b=0
XRtp npa vdd vss rppd w=1u l=617.89u b=0
XRcn nna nn5 vss rppd w=1u l=540.62u b=0
XRcp npa np5 vss rppd w=1u l=540.62u b=0
* common-mode resistors (3 units each) to vss
XRcmn nn5 vss vss rppd w=1u l=231.54u b=0
XRcmp np5 vss vss rppd w=1u l=231.54u b=0
* attenuator and summing resistors
XRsh np5 nn5 vss rppd w=1u l=6.1u b=0
XRsp np5 out_p vss rppd w=1u l=42.5u b=0
XRsn nn5 out_n vss rppd w=1u l=42.5u b=0
* estimated wiring parasitics
Cw_lb0 lb0 vss {1f*wire_c}
Cw_lb1 lb1 vss {1f*wire_c}
Cw_lb2 lb2 vss {1f*wire_c}
Cw_lb3 lb3 vss {1f*wire_c}
Cw_lb4 lb4 vss {1f*wire_c}
Cw_lb5 lb5 vss {1f*wire_c}
Cw_nna nna vss {2f*wire_c}
Cw_npa npa vss {2f*wire_c}
Cw_nn5 nn5 vss {2f*wire_c}
Cw_np5 np5 vss {2f*wire_c}
Cw_op out_p vss {3f*wire_c}
Cw_on out_n vss {3f*wire_c}
.ends qmon_dac
