* bbpfd: bang-bang phase-frequency detector with a sense-amplifier arbiter and a retiming flop
* (IHP SG13G2; kit standard cells at transistor level plus the project's sa_cmp)
*
* Ports (docs/blocks.md): ref fb clk_rt early late vdd vss
*   ref, fb  CMOS 218.75 MHz from the two divider chains (ref: incoming clock, fb: oscillator)
*   clk_rt   CMOS 109.375 MHz clock of the logic (clk_ctl)
*   early    high when fb's rising edge came first (the oscillator is fast or leads)
*   late     high when ref's rising edge came first; early = NOT late (Q_N and Q of one flop)
* Needs the kit's standard-cell netlist (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice)
* and analog/sa_cmp.spice in the deck that uses it.
*
* Topology
*   XFU, XFD   tri-state PFD of two sg13g2_dfrbp_1 with D tied to vdd: up rises on ref, dn on fb.
*   XNR, XDR1, XDR2  reset: rstb = NAND(up, dn) delayed by two sg13g2_dlygate4sd1_1, so that
*              both up and dn reach full level before the reset clears them (no dead zone; the
*              minimum up/dn pulse is about 0.65 ns at tt, 0.9 ns at slow).
*   XRU/XCU, XRD/XCD  matched RC ramps (rppd w=0.5u l=12u, about 6.2 kohm; cap_cmim 4u x 4u,
*              about 25 fF; tau about 0.18 ns): the arrival-time difference of up and dn becomes a
*              voltage difference of upr and dnr while both ramps rise (about 3 mV per ps at
*              half swing), so even a sub-picosecond lead gives the arbiter a signed input.
*   XOR, XBK   arbiter clock ck = OR(up, dn) through sg13g2_or2_1 and sg13g2_buf_2: ck rises about
*              0.15 ns after the first of up/dn, when the first ramp is near half swing (inside
*              the sa_cmp's input range) and the second has not yet passed it.
*   XA         sa_cmp(ck, upr, dnr): cp high = up first = ref first. Its SR latch holds the
*              decision until the next comparison.
*   XDK1..6    six sg13g2_dlygate4sd3_1 delay clk_rt by about 2.1 ns (tt). clk_ctl's edges follow
*              fb's rising edges by one divider delay, and the arbiter's output changes about
*              0.5 ns (tt) to 0.8 ns (slow) after the first edge; the delay puts the retiming edge
*              near the middle of the comparison period, away from those changes, whatever the
*              phase near lock.
*   XFR        sg13g2_dfrbp_1 retiming flop, D = cp, clock = delayed clk_rt, RESET_B tied to vdd:
*              late = Q, early = Q_N, stable for the logic for the whole clk_rt period.
* Sizes and why: kit cells at drive 1 (the loads are a few cell inputs); buf_2 for ck because it
* drives the sa_cmp clock (tail w=4u and four precharge gates, about 10 fF). R and C of the ramps
* set tau near the ck delay (about 0.15 ns) so that the sample falls mid-ramp at every corner
* (measured by benches/blocks/pfd_tb.py at tt/slow/fast).
* Cw_*: estimated wiring parasitics of the internal and output nets (1 to 2 fF each, stated below).
*
* Measured on this schematic (benches/blocks/pfd_tb.py, parts pfd and freq; ref/fb from kit
* inverters behind 200 ohm, clk_rt = fb divided by a kit flop):
*                               tt       slow     fast
*   switch point (fb lead)    -0.13 ps  -0.23 ps  -0.05 ps   (no dead zone: every |dt| >= 0.25 ps
*                                                             decided with the right sign)
*   arbiter resolution, 200 ps  133 ps    168 ps    106 ps   (ck to regeneration nodes vdd/2 apart)
*   arbiter resolution, worst   432 ps    638 ps    283 ps   (at the switch point)
*   time before reset           503 ps    726 ps    356 ps
*   metastable width (extrap.)  4.8 fs    4.5 fs    3.4 fs
*   power at 218.75 MHz         143 uW    128 uW    161 uW
*   fb +-0.5% for 64 cycles, phase passing half a period: 64/64 right (tt, fast); 60/64 at slow,
*   where fb's lead passed the reset's blind time (about 1.8 ns after the later edge); see
*   docs/failures/bbpfd-reset-blind-time.md.
.subckt bbpfd ref fb clk_rt early late vdd vss
* tri-state PFD: UP = ref first, DN = fb first; both high -> delayed reset
XFU up upb ref vdd rstb vdd vss sg13g2_dfrbp_1
XFD dn dnb fb vdd rstb vdd vss sg13g2_dfrbp_1
XNR rst0 up dn vdd vss sg13g2_nand2_1
XDR1 rstd rst0 vdd vss sg13g2_dlygate4sd1_1
XDR2 rstb rstd vdd vss sg13g2_dlygate4sd1_1
* matched RC ramps of UP and DN into the arbiter (time difference -> voltage difference)
XRU up upr vss rppd w=0.5u l=12u b=0
XRD dn dnr vss rppd w=0.5u l=12u b=0
XCU upr vss cap_cmim w=4u l=4u
XCD dnr vss cap_cmim w=4u l=4u
* arbiter clock: OR of UP and DN, delayed
XOR ckor up dn vdd vss sg13g2_or2_1
XBK ck ckor vdd vss sg13g2_buf_2
XA ck upr dnr cp cn vdd vss sa_cmp
* retiming flop on clk_rt delayed by six kit delay cells
XDK1 ck1 clk_rt vdd vss sg13g2_dlygate4sd3_1
XDK2 ck2 ck1 vdd vss sg13g2_dlygate4sd3_1
XDK3 ck3 ck2 vdd vss sg13g2_dlygate4sd3_1
XDK4 ck4 ck3 vdd vss sg13g2_dlygate4sd3_1
XDK5 ck5 ck4 vdd vss sg13g2_dlygate4sd3_1
XDK6 ckrt ck5 vdd vss sg13g2_dlygate4sd3_1
XFR late early ckrt cp vdd vdd vss sg13g2_dfrbp_1
* estimated wiring parasitics (not devices)
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_rst0 rst0 vss 1f
Cw_rstd rstd vss 1f
Cw_rstb rstb vss 2f
Cw_upr upr vss 1f
Cw_dnr dnr vss 1f
Cw_ckor ckor vss 1f
Cw_ck ck vss 2f
Cw_cp cp vss 1f
Cw_cn cn vss 1f
Cw_ck1 ck1 vss 1f
Cw_ck2 ck2 vss 1f
Cw_ck3 ck3 vss 1f
Cw_ck4 ck4 vss 1f
Cw_ck5 ck5 vss 1f
Cw_ckrt ckrt vss 1f
Cw_early early vss 2f
Cw_late late vss 2f
.ends bbpfd
