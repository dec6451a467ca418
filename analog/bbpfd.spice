* bbpfd: bang-bang phase-frequency detector with a sense-amplifier arbiter and a retiming flop
* (IHP SG13G2; hand-made flops and gates at transistor level plus the project's sa_cmp)
*
* Ports (docs/blocks.md): ref fb clk_rt early late vdd vss
*   ref, fb  CMOS 218.75 MHz from the two divider chains (ref: incoming clock, fb: oscillator)
*   clk_rt   CMOS 109.375 MHz clock of the logic (clk_ctl)
*   early    high when fb's rising edge came first (the oscillator is fast or leads)
*   late     high when ref's rising edge came first; early = NOT late
* Needs analog/sa_cmp.spice in the deck that uses it (no kit standard cell any more).
*
* Topology (47 MOS here plus the 21 of sa_cmp: 68 in all; the first netlist had about 207)
*   XFU*, XFD*  tri-state PFD of two hand-made resettable edge flops with D = 1 (8 MOS each):
*              arm node a (au/ad) precharged high by XF1/XF2 while the input is low and reset
*              is low, pulled low by XF3 while rst is high; held node y (yu/yd) pulled low by
*              the stack XF5 (input) / XF6 (a) at the input's rising edge when armed, pulled high
*              by XF4 when a is low (reset); y floats (holds) otherwise, so up = NOT yu stays
*              high after ref falls until the reset: a true phase-frequency state, not a pulse
*              (a first cut, whose y was precharged by the input itself, would lose the state
*              whenever ref fell before fb rose; it was replaced before a run tried that case).
*              An edge that comes while rst is high is lost, as in the kit flop.
*   XRp*, XRn*, XRR, XCR, XRI  reset: rs = NAND(up, dn) whose pull-down runs through a kit
*              rppd (w=0.5u l=4u) into a cap_cmim (3u x 3u) on rs, so rs falls slowly (assert
*              delay) and rises at once through the two PMOS (release), and rst = NOT rs. The
*              delay lets both up and dn reach full level and gives the arbiter time to resolve
*              before ck falls; the fast release shortens the blind time that
*              docs/failures/bbpfd-reset-blind-time.md describes. The NMOS pull-down is split
*              into two half stacks in opposite order (up over dn, dn over up) so that up and dn
*              see the same gate load.
*   XKp*, XKn* arbiter clock ck = NAND(yu, yd) = OR(up, dn), the NMOS again as two half stacks
*              in opposite order (one stack gave a switch point of about -3 ps, fb having to lead
*              by 3 ps to be called early, in a scratch run of an earlier cut at tt: the series
*              position changes a node's load).
*   XA         sa_cmp(ck, up, dn): ck rises together with the first of up/dn, so the StrongARM
*              evaluates while up and dn rise from 0 through its input range; the input pair
*              integrates the difference of the two edges (their time difference times the
*              edges' slope) and the latch regenerates it, with the inputs ending at vdd (pair
*              fully on). cp (out_p) high = up first = ref first.
*              Its latch holds the decision until the next comparison. The first netlist made
*              the time difference a voltage difference on two RC ramps sampled at a buffered
*              OR; the edges themselves do it here, with no rppd on the inputs.
*   XD1*, XD2* delay of clk_rt by two kit RC stages (rppd w=0.5u l=22u, about 11 kohm, into a
*              cap_cmim 7u x 7u, about 75 fF) each followed by an inverter: clk_rt's rising edge
*              reaches ckrt 2.16 ns (tt), 2.85 ns (slow), 1.62 ns (fast) later (scratch
*              transient of this netlist in the bench's pfd deck). clk_ctl's edges follow fb's
*              rising edges by one divider delay, and the arbiter's output changes up to
*              0.46 ns (tt) and 0.83 ns (slow) after the first edge (scratch part-freq transients
*              of this netlist); the delay puts the retiming edge near the middle of the
*              comparison period, away from those changes, whatever the phase near lock. In
*              those transients (tt, slow) early/late stayed within 12 mV of their rails between
*              their transitions.
*   XT1..XT9   retiming flop: nine-transistor TSPC positive-edge flop clocked by ckrt,
*              d = cn, tq = NOT d = cp; XOE early = NOT tq, XOL late = NOT early, so both
*              outputs are static inverters, stable for the logic for the whole clk_rt period.
*              Stage 2 (XT5/XT6) has twice the NMOS width of stage 3 (XT8/XT9) so that ty falls
*              before the clocked stage 3 can discharge tq: the TSPC glitch on tq when it stays
*              high stayed a dip of 0.38 V (tt, scratch transient of an earlier cut with this
*              flop), not a logic change.
* Sizes and why (tables: docs/tables/delay_tspc_<corner>.csv, 9-transistor TSPC flop; the PFD
* flops have the same two-high stacks)
*   Flops: nmos 0.5u, pmos 1u, stacks of two nmos at 1u: the table row wn=0.5, wp=1 clocks to
*           QB in 103.5 / 63.69 ps (rise / fall, tt), 145.8 / 89.94 ps (slow), 75.96 /
*           48.43 ps (fast) and divides up to 5 / 3.5 / 7 GHz, far above the 218.75 MHz here
*           and at 24 / 22 / 26 uA at 2 GHz; the wn=1, wp=2 row gains only 13 ps (tt) for
*           1.8 times the current. The retiming flop is that row, except stage 2 (above).
*   up/dn inverters n 1u / p 2u: each drives the sa_cmp pair gate (4u x 0.26u) and the reset
*           NAND; twice the flop's unit keeps the arbiter's input edges steep.
*   ck NAND p 2u, n 1u per half stack (2u per side): drives sa_cmp's clock (tail 4u and four
*           1u precharge gates, about 10 fF).
*   Reset NAND p 2u (fast release), n 1u per half stack; rst inverter n 1u / p 2u drives the
*           four reset gates of the flops. R and C of the reset set the time from the later
*           edge to rst: about 0.37 ns (tt), 0.5 ns (slow), 0.28 ns (fast), so that ck stays high
*           470 / 637 / 348 ps (tt / slow / fast, scratch transient), longer than the arbiter's
*           slowest resolution at the switch point; rst releases 0.66 / 0.91 / 0.49 ns after the
*           later edge (the first netlist: about 1.8 ns at slow).
*   Delay inverters n 0.5u / p 1u; output inverters n 0.5u / p 1u drive a few kit-cell inputs.
* Junction areas/perimeters from the finger layout: 0.34u end diffusions.
* Cw_*: estimated wiring parasitics of the internal and output nets (1 to 2 fF each, stated below).
*
* Measured on this schematic and on the first netlist (kit flops, dlygate and gate cells,
* about 207 MOS) by benches/blocks/pfd_tb.py, parts pfd and freq (ref/fb from kit inverters
* behind 200 ohm, clk_rt = fb divided by a kit flop, early/late loaded with kit inverters),
* first -> this netlist:
*                               tt               slow              fast
*   switch point (fb lead)   -0.13 -> 0.00 ps  -0.23 -> 0.00 ps  -0.05 -> 0.00 ps
*     (this netlist: every |dt| >= 0.11 ps decided with the right sign at tt; the two trials at
*     dt = 0 went one each way, the tie of a symmetric circuit; mixed width and dead zone 0)
*   arbiter resolution, 200 ps  133 -> 95 ps    168 -> 135 ps     106 -> 69 ps
*   arbiter resolution, worst   432 -> 451 ps   638 -> 560 ps     283 -> 281 ps  (at dt = 0)
*   time before reset (ck)      503 -> 469 ps   726 -> 636 ps     356 -> 348 ps
*   regeneration tau            37.1 -> 33.6 ps 53.4 -> 50.5 ps   24.9 -> 21.5 ps
*   metastable width (extrap.)  4.8 -> 0.61 fs  4.5 -> 2.6 fs     3.4 -> 0.095 fs
*   unresolved / retimed invalid  0 / 0 at every corner, both netlists
*   power at 218.75 MHz         143 -> 88 uW    128 -> 79 uW      161 -> 100 uW
*   fb +-0.5% for 64 cycles, phase passing half a period (lead 0.31 -> 0.63 period):
*     first netlist 64/64 right at tt and fast, 60/64 at slow (the reset's blind time, see
*     docs/failures/bbpfd-reset-blind-time.md); this netlist 64/64 right in both directions at
*     tt, slow and fast, and every retimed early/late sample right (31 of 31).
*   cost (part cost, tt): 207 -> 68 MOS, 2 -> 3 rppd; one part-freq deck (64 comparisons,
*     the bench's 76 kit-cell MOS included) 106738 -> 94413 transient iterations and
*     375 -> 156 s of ngspice analysis (329 -> 140 s device evaluation); see
*     docs/failures/bbpfd-simulation-cost.md.
.subckt bbpfd ref fb clk_rt early late vdd vss
* PFD flop of ref: UP (au arm node, yu held node, up = NOT yu)
XFU1 um ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFU2 au rst um vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFU3 au rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XFU4 yu au vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFU5 yu ref us vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFU6 us au vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFUon up yu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFUop up yu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
* PFD flop of fb: DN
XFD1 dm fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFD2 ad rst dm vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFD3 ad rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XFD4 yd ad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFD5 yd fb ds vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFD6 ds ad vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFDon dn yd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XFDop dn yd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
* reset: rs = NAND(up, dn) with the kit RC in its pull-down, rst = NOT rs
XRp1 rs up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XRp2 rs dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XRn1 rs up rn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XRn2 rn1 dn rn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XRn3 rs dn rn3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XRn4 rn3 up rn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XRR rn2 vss vss rppd w=0.5u l=4.0u b=0
XCR rs vss cap_cmim w=3.0u l=3.0u
XRIn rst rs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XRIp rst rs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
* arbiter clock ck = NAND(yu, yd) = OR(up, dn)
XKp1 ck yu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XKp2 ck yd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XKn1 ck yd kn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XKn2 kn1 yu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XKn3 ck yu kn2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XKn4 kn2 yd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* arbiter: cp high = ref first
XA ck up dn cp cn vdd vss sa_cmp
* clk_rt delayed by two kit RC stages and inverters
XD1R clk_rt dk1 vss rppd w=0.5u l=22.0u b=0
XD1C dk1 vss cap_cmim w=7u l=7u
XD1In dk2 dk1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XD1Ip dk2 dk1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XD2R dk2 dk3 vss rppd w=0.5u l=22.0u b=0
XD2C dk3 vss cap_cmim w=7u l=7u
XD2In ckrt dk3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XD2Ip ckrt dk3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* retiming flop (TSPC, d = cn, tq = cp) and output inverters
XT1 ta cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT2 tx ckrt ta vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT3 tx cn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XT4 ty ckrt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT5 ty tx tb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT6 tb ckrt vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT7 tq ty vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XT8 tq ckrt tc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XT9 tc ty vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XOEn early tq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XOEp early tq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XOLn late early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06
XOLp late early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
* estimated wiring parasitics (not devices)
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_yu yu vss 1f
Cw_yd yd vss 1f
Cw_au au vss 1f
Cw_ad ad vss 1f
Cw_rs rs vss 1f
Cw_rst rst vss 2f
Cw_ck ck vss 2f
Cw_cp cp vss 1f
Cw_cn cn vss 1f
Cw_dk1 dk1 vss 1f
Cw_dk2 dk2 vss 1f
Cw_dk3 dk3 vss 1f
Cw_ckrt ckrt vss 2f
Cw_tx tx vss 1f
Cw_ty ty vss 1f
Cw_tq tq vss 1f
Cw_early early vss 2f
Cw_late late vss 2f
.ends bbpfd
