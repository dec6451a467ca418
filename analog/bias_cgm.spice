* bias_cgm: constant-gm (beta-multiplier) bias with start-up, enable, five unit gate-bias
* outputs and the peak detector's reference vref_pk.
*
* Ports: en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss
*   en       CMOS, high = on. Low: PMOS gate line pulled to vdd, NMOS gate line and every
*            ib_* output pulled to vss, vref_pk pulled to vss, start-up disabled.
*   ib_*     NMOS gate-bias VOLTAGE nodes (project bias convention): each is the gate/drain of
*            its own diode-connected unit NMOS "nunit" (sg13_lv_nmos w=2u l=0.26u ng=1) fed
*            I_UNIT = 50 uA (tt) by its own PMOS mirror leg of the core. A receiving block makes
*            k x 50 uA with k copies of the same unit device, source at vss.
*   vref_pk  reference for the amplitude comparator: the value that peak_det's pk takes at the
*            target tank amplitude (0.45 V single-ended peak), from a replica of the detector.
*
* Topology
*   Core: MN1 = one nunit, diode-connected (node ng). MN2 = 4 nunits (m=4, K=4) with the kit
*   rppd resistor RS in its source. PMOS mirror MP3 (into MN1) and diode MP4 (from MN2),
*   node pg. Loop condition Vgs1 = Vgs2 + I*RS sets gm(MN1) ~ 2*(1-1/sqrt(K))/RS, constant
*   over corners as far as RS is; the current itself drifts (it is the gm that is held).
*   RS = rppd w=1u l=8u (about 2.1 kOhm), trimmed so that a leg carries 50 uA at tt (op sweep of l = 7.3u: 55.6 uA, 8u: 50.1 uA; bias_tb reports the corners).
*   rppd chosen for its small temperature coefficient (tc1 = 170 ppm/K in the kit).
*   Output legs: MPo_* = copies of MP3 (same w/l), each into its own nunit diode; since every
*   leg sees the same PMOS gate and its drain sits at vdd - Vgs(nunit), which equals MP3's
*   drain voltage (MP3 also feeds an nunit diode), the legs copy the core current without
*   systematic channel-length error.
*   PMOS w=8u l=1u ng=4: long channel for output resistance and matching; at 50 uA its
*   |Vgs| is about 0.73 V (tt), 0.78 V (slow), 0.67 V (fast) (exploratory op sweep of one
*   device at 50 uA, bias_tb run folder), leaving |Vds| = vdd - Vgs(nunit) = 0.65/0.56/0.74 V,
*   above its saturation voltage at every corner.
*   Start-up: weak pull-up MSP (w=0.5u l=4u, on while en is high) charges node x; MSN
*   (w=1u l=0.26u, gate ng) pulls x low once the core runs; while ng is low, x is high and MSS
*   (w=1u l=0.26u) conducts from pg into ng, pulling pg down and ng up, which leaves the
*   zero-current state. In the running state x is near vss and MSS has Vgs = x - ng < 0.
*   Enable: MEP pulls pg to vdd, MEN pulls ng to vss, MSD pulls x to vss, MO_* pull each
*   output to vss, all while enb (= not en, inverter MIP/MIN) is high.
*   Measured (schematic, benches/blocks/bias_tb.py, receiving unit with its drain at 0.6 V):
*   50.06 uA per output at tt, 49.75 uA at slow (-0.5 %), 54.43 uA at fast (+8.7 %); unit
*   gate voltage 0.547 / 0.579 / 0.521 V; supply current 0.40 / 0.40 / 0.43 mA; outputs
*   settle within 2 % 47 / 54 / 41 ns after the start of a 20 ns supply ramp (en high), and
*   28 to 41 ns after en rises; with en low each output leaves under 3 nA.
*   vref_pk replica: two followers MR1/MR2, identical to peak_det's followers
*   (sg13_lv_nmos w=4u l=0.13u ng=2), gates and drains at vdd (the tank common mode is vdd),
*   sources on node sr with a unit sink (one nunit, gate ib_pk) exactly as in peak_det: sr is
*   the detector's output at zero amplitude. At the target amplitude the detector's pk sits
*   above that by a step that scales with the follower's conduction, i.e. with its Vgs
*   (exploratory sweep with ideal sinusoids: 0.43 to 0.46 of Vgs(sr) at 0.45 V over the three
*   corners). The rhigh divider RT (vdd to vref_pk) / RB (vref_pk to sr) adds that step:
*   vref_pk = sr + (vdd - sr) * RB/(RT+RB). Both are rhigh w=0.5u (same type: only their
*   ratio matters; total about 210 kOhm, so the 2 to 3 uA it sends into sr barely
*   move the follower current). RB l=31u / RT l=40u trimmed so that the comparator trips at
*   0.45 V at tt (l=32u gave 0.456 V). Measured trip amplitude (bias_tb, pk against vref_pk
*   through sa_cmp): 0.447 V tt, 0.461 V slow, 0.436 V fast; vref_pk 0.877 / 0.822 / 0.937 V.
* Table rows (docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv: W = 1 um, |VDS| = 0.6 V,
* bulk at source, L = 0.13 and 0.26 um only) against a tt .op of the schematic (run bias_op:
* en high, a receiving unit on ib_cml with its drain at 0.6 V); vov = |vgs| - vth with PSP's
* vth at the device's own bias:
*   MN1 and every output diode MNo_* (nunit): vgs = vds 0.547 V, vov 0.205 V, 49.0 uA
*     (24.5 uA/um, gm/ID 8.40); row l=0.26 vov=0.2 of gmid_nmos_tt.csv, gm/ID 8.53, ID/W
*     23.0 uA/um: W = 49.0 uA / 23.0 uA/um = 2.1 um, the 2 um unit.  MRS (the replica's
*     sink, vds 0.638 V): 50.8 uA, the same row.
*   MN2 (4 units over RS): vgs 0.443 V, vsb 0.10 V, vov 0.088 V, 49.2 uA (6.15 uA/um, gm/ID
*     13.9), between rows l=0.26 vov=0.075 (gm/ID 13.95, ID/W 5.89 uA/um) and vov=0.1
*     (12.49, 8.19 uA/um): W = 49.2 uA / 6.15 uA/um = 8 um = K x 2 um; K = 4 is the
*     beta-multiplier's ratio, the rows show it runs near weak inversion.
*   MP3, MP4, MPo_* (w=8u l=1u): |vgs| 0.729 V, vov 0.376 V, 49.0 uA (6.1 uA/um, gm/ID
*     5.06).  L = 1 um is outside the table; its nearest row, l=0.26 vov=0.4 of
*     gmid_pmos_tt.csv (gm/ID 4.78, ID/W 24.9 uA/um), would give 2 um at L = 0.26 um; at
*     L = 1 um the .op's density gives W = 49.0 uA / 6.1 uA/um = 8 um.
*   MR1/MR2 (replica followers, w=4u l=0.13u): vgs = vds 0.562 V, vsb 0.64 V (vth 0.511 V),
*     vov 0.050 V, 24.2 uA each (6.05 uA/um, gm/ID 14.2); row l=0.13 vov=0.05 of
*     gmid_nmos_tt.csv, gm/ID 14.61, ID/W 5.80 uA/um: W = 24.2 uA / 5.80 uA/um = 4.2 um,
*     4 um as in peak_det.
*   Start-up: MSP (l=4u, outside the table) feeds 4.2 uA into x in the running state; MSN
*     holds x at 21 mV with that current (vgs 0.547 V, in triode); MSS is off (vgs -0.45 V).
*     These are sized for the start-up and its leakage, not for a table point.
*   Enable switches MEP, MEN, MSD, MO_* and the inverter: no current with en high (off, or
*     on with vds 0); minimum-size switches, whose drive the tables' last rows
*     (l=0.13 vov=0.5: NMOS 176 uA/um, PMOS 81.5 uA/um at |VDS| = 0.6 V) put far above what
*     the power-down needs.
* Decoupling: each ib_* output and vref_pk carries a cap_cmim of 20u x 20u (about 0.6 pF)
* to vss, so that kick-back of the receiving tails does not reach the shared core.
* Estimated wiring parasitics (Cw_*): 5 fF on each internal net, 10 fF on each output net
* (outputs run across the block), stated as estimates of the routing, not extracted.
*
* Junction areas: diffusion length 0.34u at the two ends and 0.38u for each shared
* diffusion between fingers; areas and perimeters (all four sides) from the finger width.
.subckt bias_cgm en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss
* enable inverter
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* core: MN1 = six series positions of six parallel units, MN2 = six of twenty-four
XMN1_1 ng ng n1a vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1_2 n1a ng n1b vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1_3 n1b ng n1c vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1_4 n1c ng n1d vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1_5 n1d ng n1e vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1_6 n1e ng vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_1 pg ng n2a vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_2 n2a ng n2b vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_3 n2b ng n2c vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_4 n2c ng n2d vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_5 n2d ng n2e vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN2_6 n2e ng ns vss sg13_lv_nmos w=2u l=0.26u ng=1 m=24 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRS ns nr vss rppd w=2u l=13.33u b=0
XRS2 nr vss vss rsil w=1u l=52u b=0
XMP3 ng pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMP4 pg pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
* start-up
XMSP x enb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSN x ng vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSD x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSS pg x ng vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* enable switches on the core
XMEP pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN ng enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output legs: PMOS copy of MP3 into a diode-connected nunit, pull-down when off, decap
XMPo1 ib_osc pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo1 ib_osc ib_osc vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO1 ib_osc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC1 ib_osc vss cap_cmim w=20u l=20u
XMPo2 ib_inj pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo2 ib_inj ib_inj vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO2 ib_inj enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC2 ib_inj vss cap_cmim w=20u l=20u
XMPo3 ib_cml pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo3 ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 ib_cml enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC3 ib_cml vss cap_cmim w=20u l=20u
XMPo4 ib_pk pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo4 ib_pk ib_pk vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO4 ib_pk enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC4 ib_pk vss cap_cmim w=20u l=20u
XMPo5 ib_mon pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo5 ib_mon ib_mon vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO5 ib_mon enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC5 ib_mon vss cap_cmim w=20u l=20u
* vref_pk: replica of peak_det's followers and sink, plus the rhigh divider
XMR1 vdd vdd sr vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMR2 vdd vdd sr vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMRS sr ib_pk vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRT vdd vref_pk vss rhigh w=0.5u l=40u b=0
XRB vref_pk sr vss rhigh w=0.5u l=31u b=0
XC6 vref_pk vss cap_cmim w=20u l=20u
* estimated wiring parasitics (not extracted): 5 fF internal, 10 fF on outputs
Cw_enb enb vss 5f
Cw_ng ng vss 5f
Cw_pg pg vss 5f
Cw_ns ns vss 5f
Cw_nr nr vss 5f
Cw_n1a n1a vss 2f
Cw_n1b n1b vss 2f
Cw_n1c n1c vss 2f
Cw_n1d n1d vss 2f
Cw_n1e n1e vss 2f
Cw_n2a n2a vss 2f
Cw_n2b n2b vss 2f
Cw_n2c n2c vss 2f
Cw_n2d n2d vss 2f
Cw_n2e n2e vss 2f
Cw_x x vss 5f
Cw_sr sr vss 5f
Cw_o1 ib_osc vss 10f
Cw_o2 ib_inj vss 10f
Cw_o3 ib_cml vss 10f
Cw_o4 ib_pk vss 10f
Cw_o5 ib_mon vss 10f
Cw_o6 vref_pk vss 10f
.ends bias_cgm
