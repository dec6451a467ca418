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
*   Core: MN1 diode-connected (node ng), MN2 (K = 4 times MN1) with the resistor RS in its
*   source; PMOS mirror MP3 (into MN1) and diode MP4 (from MN2), node pg. Loop condition
*   Vgs1 = Vgs2 + I*RS sets gm(MN1) ~ 2*(1-1/sqrt(K))/RS, constant over corners as far as RS
*   is; the current itself drifts (it is the gm that is held).
*   MN1 and MN2 are series-parallel composites of the unit (sg13_lv_nmos w=2u l=0.26u):
*   MN1 six series positions of six parallel units (36 units, W/L of the composite = the
*   unit's), MN2 six series positions of 24 (144 units, K = 4 kept). Reason: matching. With
*   one unit as MN1 and four as MN2 the core current's mismatch spread was 5.8 % (1 sigma,
*   tt; figures below); the kit's sigma(Vth) = 3.9 mV um / sqrt(W L) goes from 5.4 mV (one
*   unit) to 0.9 mV (36). Series units rather than one long device: each segment keeps the
*   unit's short-channel behaviour, so the composite's current moves over the corners much
*   as the unit's did (one 12u/1.56u device at the same RS moved tt / slow / fast by
*   -5.0 / +8.8 / -13.1 %, the series composite by -0.4 / +6.4 / -6.1 %; exploratory
*   variants, bias_tb part bias).
*   RS = rppd w=2u l=13.33u in series with rsil w=1u l=52u (2.12 kOhm at tt, of which rsil
*   is 0.37 kOhm; tt .op: 104.5 mV across RS at 49.2 uA). The composite's current still
*   rose more with temperature than the single unit's (slow at 125 C, fast at -40 C); the
*   rsil's tc1 of 3100 ppm/K (rppd:
*   170) and its wider corner spread, in series, pull the hot corner down and the cold one
*   up. Both lengths were fitted (Gauss-Newton on ib_osc at the three corners, exploratory)
*   so that every output keeps its earlier current at each corner: 50.12 / 49.70 / 54.40 uA
*   against 50.06 / 49.75 / 54.43 (+0.12 / -0.09 / -0.07 %). rppd at w=2u for matching (four
*   times the area of the earlier w=1u l=8u).
*   Output legs: MPo_* = copies of MP3 (same w/l), each into its own nunit diode MNo_*; each
*   leg's drain sits at vdd - Vgs(nunit) = 0.548 V (tt), MP3's at Vgs(MN1) = 0.560 V: 12 mV
*   apart, under 0.1 % of current through the PMOS output resistance at l=1.5u.
*   MNo_* stay single units: a receiving block mirrors from them with its own units, and any
*   other diode would give a ratio error that moves over corners (a 4x4 composite diode gave
*   +9.0 / +7.4 / +8.9 % at tt / slow / fast). Their own mismatch (3.3 to 4.6 %: the
*   ideal-receiver and leg spreads below, in quadrature) is now the largest part of the
*   spread that a receiving block sees.
*   ib_mon's leg is four of them in parallel (MPo5 m=4 into MNo5 m=4, 200 uA at tt), the same
*   unit at the same current a unit, so the ratio does not move over corners: the monitor's
*   two buffers take their tails (8 units each) from it, and one unit diode's mismatch moved
*   both tails alike, which the monitor reads as a gain error. With the kit's mismatch on
*   bias_cgm and qmon_avg alone the reading's error at +6 degrees spread 0.219 degree rms over 40 samples
*   at tt with one unit, 0.144 with four (the monitor's front end in the continuous
*   offset-mode deck of benches/blocks/qmon_mismatch.py, schematic, 2026-12-23; docs/results/monitor.md, section
*   Per-state mismatch). 150 uA more at tt. The other outputs are single units; the figures
*   below are of the design before (the ib_mon leg was not run in bias_tb).
*   PMOS w=12u l=1.5u ng=6 (was 8u/1u, same W/L): 2.25 times the area for the core mirror's
*   matching (its part of the core spread about 1.0 % with 8u/1u) and output resistance (the
*   supply rejection below). 16u/2u was measured as well: settling after en 155 ns instead
*   of 98 ns at tt, for a PMOS part of the spread of about 0.5 % instead of 0.67 % (1.0 %
*   at 8u/1u in an exploratory run with mismatch on MP3/MP4 alone, scaled by 1/sqrt(area)).
*   At 49 uA |vgs| 0.724 V, vdsat 0.316 V
*   (tt .op); |Vds| = vdd - Vgs(nunit) = 0.65 / 0.56 / 0.74 V at tt / slow / fast, above it.
*   Start-up: weak pull-up MSP (w=0.5u l=4u, on while en is high) charges node x; MSN
*   (w=1u l=0.26u, gate ng) pulls x low once the core runs; while ng is low, x is high and MSS
*   (w=1u l=0.26u) conducts from pg into ng, pulling pg down and ng up, which leaves the
*   zero-current state. In the running state x is near vss and MSS has Vgs = x - ng < 0.
*   Enable: MEP pulls pg to vdd, MEN pulls ng to vss, MSD pulls x to vss, MO_* pull each
*   output to vss, all while enb (= not en, inverter MIP/MIN) is high.
*   Start-up in the running state: MSN holds x at 20 mV (vgs = Vgs(MN1) 0.560 V, 4.2 uA from
*   MSP, in triode), MSS off (vgs -0.46 V). The larger core only adds capacitance on ng and pg
*   (MSS's start-up current charges it): the bias starts at every corner from a 20 ns and
*   from a 1 us supply ramp, to the operating point's current (bias_tb part startup), and
*   under mismatch at seeds 1..10 at each corner (part mmsu at commit 52680e3: every output
*   within 2 % at most 116 / 137 / 98 ns after a 20 ns ramp starts, 106 / 129 / 87 ns after
*   en rises, at tt / slow / fast).
*   Measured (schematic, benches/blocks/bias_tb.py at commit be78aee, receiving unit with its
*   drain at 0.6 V; the earlier design, as of a1e033e, in brackets from the same bench at
*   b849b01): every output 50.12 uA at tt [50.06], 49.70 at slow [49.75], 54.40 at fast
*   [54.43]; unit gate voltage 0.548 / 0.579 / 0.521 V; supply current 0.40 / 0.40 / 0.43 mA
*   (unchanged); outputs within 2 % 109 / 130 / 92 ns after the start of a 20 ns supply
*   ramp [47 / 54 / 41] and 98 / 121 / 80 ns after en rises [34 / 41 / 28], no overshoot
*   (the larger gate capacitance on ng and pg; the sequencer waits BIAS_WAIT = 128 clk_ctl
*   cycles, 1.17 us, after bias_en); with en low each output leaves under 3 nA. Supply
*   rejection, the output current's change per volt of vdd: 26 / 45 / 20 %/V in DC
*   [72 / 94 / 60], 37 / 48 / 32 %/V at 10 MHz [70 / 90 / 59], 34 / 31 / 37 %/V at 100 MHz
*   [34 / 31 / 38], 5.3 / 4.0 / 6.8 %/V at 1 GHz [5.5 / 4.2 / 7.2]: lower or within 0.2 %
*   (slow at 100 MHz: 30.83 against 30.77) at every point.
*   Mismatch (bias_tb part mm, 50 fixed seeds 1..50 with the kit's mismatch sections, at each
*   corner: `python3 benches/blocks/bias_tb.py --part bias startup psrr mm --seeds 50`, at
*   be78aee, earlier design at b849b01 in brackets), 1 sigma over mean, tt / slow / fast:
*     ib_osc leg current (what the block delivers into its diode MNo1): 1.30 / 1.07 / 1.43 %
*       [5.64 / 4.39 / 6.15]; the core's own current 1.34 / 1.09 / 1.49 % [5.77 / 4.49 / 6.29]
*     ib_osc in a receiving unit without mismatch of its own (the block's part, MNo1's
*       included): 4.30 / 3.46 / 4.80 % [7.09 / 5.57 / 7.84]
*     ib_osc in a receiving unit with the kit's mismatch (one-unit receiver): 5.40 / 4.41 /
*       5.99 % [8.53 / 6.65 / 9.49]
*   The other outputs alike (results page "Constant-gm bias: sized for matching", section
*   "Mismatch spread").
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
*   0.45 V at tt (l=32u gave 0.456 V). Measured trip amplitude (bias_tb part pk, pk against
*   vref_pk through sa_cmp): 0.447 V tt, 0.461 V slow, 0.436 V fast; vref_pk 0.877 / 0.822 /
*   0.937 V (an earlier run). The same part at be78aee: 0.4452 / 0.4595 / 0.4335 V, vref_pk
*   0.8753 / 0.8212 / 0.9354 V, and within 0.1 mV of that on the earlier core (b849b01).
* Table rows (docs/tables/gmid_nmos_tt.csv and gmid_pmos_tt.csv: W = 1 um, |VDS| = 0.6 V,
* bulk at source, L = 0.13 and 0.26 um only) against a tt .op of the schematic (run bias_op:
* en high, a receiving unit on ib_cml with its drain at 0.6 V); vov = |vgs| - vth with PSP's
* vth at the device's own bias:
*   Every output diode MNo_* (nunit): vgs = vds 0.548 V, vth 0.343 V, vov 0.205 V, 49.1 uA
*     (24.5 uA/um, gm/ID 8.39); row l=0.26 vov=0.2 of gmid_nmos_tt.csv, gm/ID 8.53, ID/W
*     23.0 uA/um: W = 49.1 uA / 23.0 uA/um = 2.1 um, the 2 um unit.  MRS (the replica's
*     sink, vds 0.638 V): 50.8 uA, the same row.
*   MN1 (36 units, 6 in series of 6): vgs 0.560 V, 49.0 uA, 8.2 uA a parallel string
*     (4.1 uA/um); top segment vds 0.417 V, vsb 0.143 V, vov 0.057 V (gm/ID 15.8 of that
*     segment), bottom segment vds 18 mV (triode). The composite has no row of its own in
*     the tables (W = 1 um, single devices): its size is the matching's (above), its W/L the
*     unit's.
*   MN2 (144 units, 6 in series of 24): gate 0.560 V over ns = 0.104 V, 49.2 uA (2.05 uA a
*     string); top segment vds 0.277 V, vsb 0.199 V, vov -0.005 V (weak inversion, gm/ID
*     22.7), as the earlier MN2 (vov 0.088 V) ran near weak inversion; K = 4 is the
*     beta-multiplier's ratio.
*   MP3, MP4, MPo_* (w=12u l=1.5u): |vgs| 0.724 V, vth 0.349 V, vov 0.375 V, 49.0 uA
*     (4.1 uA/um, gm/ID 5.08).  L = 1.5 um is outside the table; its nearest row, l=0.26
*     vov=0.4 of gmid_pmos_tt.csv (gm/ID 4.78, ID/W 24.9 uA/um), would give 2 um at
*     L = 0.26 um; at L = 1.5 um the .op's density gives W = 49.0 uA / 4.1 uA/um = 12 um.
*   MR1/MR2 (replica followers, w=4u l=0.13u): vgs = vds 0.562 V, vsb 0.64 V (vth 0.511 V),
*     vov 0.050 V, 24.2 uA each (6.05 uA/um, gm/ID 14.2); row l=0.13 vov=0.05 of
*     gmid_nmos_tt.csv, gm/ID 14.61, ID/W 5.80 uA/um: W = 24.2 uA / 5.80 uA/um = 4.2 um,
*     4 um as in peak_det.
*   Start-up: MSP (l=4u, outside the table) feeds 4.2 uA into x in the running state; MSN
*     holds x at 20 mV with that current (vgs 0.560 V, in triode); MSS is off (vgs -0.46 V).
*     These are sized for the start-up and its leakage, not for a table point.
*   Enable switches MEP, MEN, MSD, MO_* and the inverter: no current with en high (off, or
*     on with vds 0); minimum-size switches, whose drive the tables' last rows
*     (l=0.13 vov=0.5: NMOS 176 uA/um, PMOS 81.5 uA/um at |VDS| = 0.6 V) put far above what
*     the power-down needs.
* Decoupling: each ib_* output and vref_pk carries a cap_cmim of 20u x 20u (about 0.6 pF)
* to vss, so that kick-back of the receiving tails does not reach the shared core.
* Estimated wiring parasitics (Cw_*): 5 fF on each internal net, 2 fF on each node between
* the series positions of MN1 and MN2 (abutted), 10 fF on each output net (outputs run
* across the block), stated as estimates of the routing, not extracted.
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
XMPo5 ib_mon pg vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6 m=4 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNo5 ib_mon ib_mon vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
