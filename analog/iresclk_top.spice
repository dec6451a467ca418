* iresclk_analog: every analog block of iresclk, instances only (no devices at this level).
*
* Ports: the IP's analog pins, then the nets between the analog blocks and the logic
* (rtl/iresclk_ctrl.sv runs in the bench, under d_cosim, and drives the code nets through the
* logic's output cells there).
*   vdd vddd vss ref_p ref_n i_p i_n q_p q_n IP pins: supplies, incoming clock, tank ends of the wires
*     vdd  the analog supply: coils' centre taps (the oscillator's current), tail and injection
*          DACs, bias, peak detectors, the monitor's buffers, mixer and DAC
*     vddd the switching supply: both divider chains, the Q tank's dummy chain input, the
*          bang-bang detector, the phase sampler, both clocked comparators, the monitor's
*          clock gate: their edges at 3.5 GHz down to 109 MHz stay off the tanks' supply
*     vss  the common ground of both (the bias voltages of bias_cgm are referred to it, so the
*          blocks that take them share it)
*   bias_en a0..a5 b0..b4 g0..g5 inj_en      codes in: bias enable, amp_code, bank_code, inj_code
*   m0..m5 qmon_swap qmon_en                 monitor: qmon_code, swap, and the enable that gates
*                                            the monitor comparator's clock (xqg, below)
*   clk_ctl bb_early bb_late ref_tick pk_high qmon_high   out to the logic
*   vddl the logic's supply pin and rail, an IP pin of its own with its own bond wire
*        (iresclk_ctrl's cells and its output cells, in the bench), with its own decoupling
*        xcdl and xcdm (see below); nothing ties it to vddd on the die
*   osc_ph0 osc_ph1                          out to the logic: the phase sampler's Gray code
*                                            (bit 0, bit 1), CMOS on vddd
*   qinj                                     in from the logic: the quadrature-injection mode
*                                            (CMOS, high = the mode; iresclk specification,
*                                            section Modes)
*
* Signal path (iresclk specification, Statement):
*   ref_p/n -> ppf_buf (I) -> inj_pair -> I tank (base mode); qinj = 1: ref_p/n -> ref_ppf ->
*   ppf_buf (I) -> inj_pair -> I tank and ppf_buf (Q) -> inj_pair -> Q tank;
*   ref_p/n -> ref_chain -> ref (218.75 MHz), ref_tick; ref_chain's ref_det holds its TSPC
*   counter's clock once the incoming clock stops, so that ref_tick stops and lor_det flags it
*   qosc: I and Q tanks, each = coil (centre tap at vdd) + cap_bank + two clk_wire (I+ and I-)
*   I tank -> osc_chain -> fb (218.75 MHz), clk_ctl (109.375 MHz); bbpfd(ref, fb) -> bb_early/late
*   osc_chain's cml_div2 taps -> osc_ph (two sa_cmp clocked on ref's falling edge, kit flops
*   on clk_ctl) -> osc_ph0/osc_ph1; the same taps of ref_chain's cml_div2 carry osc_ph's dummy
*   I tank -> peak_det -> sa_cmp (vs vref_pk, clocked by clk_ctl) -> pk_high
*   I, Q -> cml_buf x2 -> qmon_mixer -> qmon_avg -> sa_cmp (vs qmon_dac) -> qmon_high; the
*   comparator clocked by qmon_gate (analog/qmon_gate_top.spice): NOT clk_ctl while qmon_en,
*   so on clk_ctl's falling edge during a reading and not at all while the monitor is idle
*   the Q tank carries a second peak detector and chain-input buffer as dummies, so that both
*   tanks see the same load; the dummy buffer drives a cml_div2 (outputs open) as the chain's
*   buffer on I drives the chain's cml_div2, since a buffer's input capacitance depends on its
*   load (3.93 fF loaded against 4.34 fF open, differential, tt).
*
* Decoupling (kit MIM, cap_cmim 25u x 25u units, about 0.94 pF each at tt): each supply pin
* comes through a bond wire of the package (the benches put 0.15 ohm and 1 nH on each pin,
* two ground bonds in parallel), which with the on-die capacitance forms a series resonance.
* Each supply has a direct part, which carries the 7 GHz and divider-edge currents, and a
* larger part behind a kit rsil resistor of about the resonance's characteristic impedance
* (sqrt(L/C), L the supply and ground bonds in series, 1.5 nH), which damps it (Q near 1):
*   vdd:  43 units (40 pF) direct, 128 units (120 pF) behind rsil w=20u l=8u (about 3.3 ohm):
*         the loop 1.5 nH with 160 pF resonates near 320 MHz, sqrt(L/C) = 3.1 ohm.
*   vddd: 43 units (40 pF) direct, 64 units (60 pF) behind rsil w=20u l=14u (about 5.4 ohm):
*         1.5 nH with 100 pF resonates near 410 MHz, sqrt(L/C) = 3.9 ohm.
* The comparison frequency (218.75 MHz) and its harmonics then meet a damped supply
* impedance of a few ohm at most instead of a resonance of Q about 10.
* The logic's rail vddl: the routed logic draws its current in two spikes a clk_ctl cycle,
* about 10 pC each within some 0.2 ns (the clock tree and the flops at both clock edges;
* flow/logic_current_tt.csv, from its gate-level run: 5.27 mA at 218.75 MHz, 5.17 mA at
* 437.5 MHz, 0.37 mA at 109.375 MHz). On vddd itself it drooped the dividers' supply
* (docs/failures/logic-current-droops-the-dividers-supply.md); fed from vddd through a 2 ohm
* strap with 400 pF (a corner of 199 MHz) it still passed 67 to 78 % of the 218.75 MHz line
* to vddd, and the spur stayed at -52.0 / -56.5 / -48.7 dBc (tt / slow / fast). So vddl is an
* IP pin of its own, behind its own bond wire (benches/loop.py), and nothing joins it to vddd
* on the die; the logic's current returns through vss, which it shares.
* Its decoupling is sized for the droop and for the 218.75 MHz line that the bond loop
* carries. The bond loop is the vddl and vss bonds in series, 1.5 nH: with the 400 pF of the
* strap's design alone it would resonate at 205 MHz, next to 218.75, and the supply network
* alone (benches/supply_network.py: ideal R, L and C, the three supply bonds, the shared
* ground bond, the on-die decoupling of vdd, vddd and vddl; the file's current as a source,
* harmonic by harmonic; tt) gives for it 34 mV of vddl ripple at 218.75 MHz and 16 mV on
* vddd - vss, 17 mV on vdd - vss, through the shared ground bond, against 11.5 / 8.4 / 4.0 mV
* with the strap. The capacitance must therefore put that resonance well below 218.75 MHz
* (and take the line's current off the ground bond), and a resistor of about the loop's
* characteristic impedance damps it:
*   xcdl: kit thin-oxide NMOS capacitors (gate on vddl; source, drain and bulk on vss),
*         w=10u l=2u m=3125, 800 pF direct at tt;
*   xcdm: the same devices, m=1563, 400 pF, behind xrdm, a kit rsil w=80u l=10u (1.0 ohm at
*         tt, 1.45 at slow, 0.69 at fast; sqrt(1.5 nH / 1.2 nF) = 1.12 ohm).
*   1.2 nF in all at tt (255.9 / 242.5 / 268.9 fF a unit at tt / slow / fast from the kit's
*   model, an AC run of one unit: benches/supply_network.py --devices): the loop resonates near 119 MHz, half an octave below
*   218.75 MHz, damped by xrdm. In the same calculation: at 218.75 MHz 4.2 mV of vddl
*   ripple (11.5 with the strap), 2.0 mV on vddd - vss and 2.2 mV on vdd - vss (8.4 and 4.0),
*   2.4 mA of the line in the ground bond (4.5); at 109.375 MHz 1.1 mV on vddl (0.9), where
*   the loop's resonance lifts the file's 0.32 mA; at 437.5 MHz 1.9 mV (4.4). The droop: the
*   rail 15 mV peak to peak over the cycle (30 with the strap), at most 10 mV below its mean
*   (about 10 pC / 1.2 nF a spike).
* Why MOS and not kit MIM: the thin-oxide gate gives 12.8 fF/um2 against about 1.5 fF/um2 of
* cap_cmim, so 1.2 nF is 93,760 um2 (0.094 mm2) of gate (4688 units of 20 um2), about
* 0.13 mm2 drawn as shared-diffusion fingers (an estimate, about 2.6 x 10.6 um a unit; not
* drawn), where MIM would need 0.8 mm2; the rsil adds some 0.001 mm2. Not in any area figure
* before this one; docs/datasheet.md, section Area, counts it. Ratings: Vgs of each unit is
* the rail, at most 1.26 V plus the ripple, within the kit's 1.6 V; xcdm's Vgs is lower by
* the resistor's drop. No DC flows in xrdm but the gates' leakage: 0.042 / 0.015 / 0.115 mA
* for the 1.2 nF at tt / slow / fast (an .op of the units alone, supply_network.py
* --devices), 0.05 / 0.02 / 0.15 mW.
.subckt iresclk_analog vdd vddd vss ref_p ref_n i_p i_n q_p q_n
+ bias_en a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g5 inj_en
+ m0 m1 m2 m3 m4 m5 qmon_swap qmon_en
+ clk_ctl bb_early bb_late ref_tick pk_high qmon_high vddl osc_ph0 osc_ph1 qinj

* bias
xbias bias_en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss bias_cgm

* oscillator core, amplitude DAC
xtdac a0 a1 a2 a3 a4 a5 ib_osc icore icpl vdd vss tail_dac
xosc i_p i_n q_p q_n icore icpl vdd vss qosc

* I tank: coil, bank, the I+ and I- wires with their four lane taps each
xli i_p i_n vdd vss coil
xbi i_p i_n b0 b1 b2 b3 b4 vdd vss cap_bank
xwip i_p ip_l1 ip_l2 ip_l3 ip_l4 vss clk_wire
xwin i_n in_l1 in_l2 in_l3 in_l4 vss clk_wire
* Q tank
xlq q_p q_n vdd vss coil
xbq q_p q_n b0 b1 b2 b3 b4 vdd vss cap_bank
xwqp q_p qp_l1 qp_l2 qp_l3 qp_l4 vss clk_wire
xwqn q_n qn_l1 qn_l2 qn_l3 qn_l4 vss clk_wire

* injection (iresclk specification, section Modes): each injection pair is driven by its own
* ppf_buf, a CML buffer with a two-way input. The I buffer takes the pins' clock (ref_p/ref_n)
* in the base mode and the split's I phase (ref_ppf) in the quadrature-injection mode; the Q
* buffer takes the split's Q phase in the mode and is off in the base mode (both its sides
* off: no current). The I pair thus keeps one drive path, through its buffer, in both modes,
* with no switch in series with the 7 GHz clock; both buffers are identical, so that the split
* sees equal loads. The I pair's tail comes from inj_dac on inj_en; the Q pair has its own
* inj_dac at the same code bits, enabled by qen = inj_en AND qinj (kit and2 on vddd), so that in
* the base mode the Q pair is gated as the I pair is gated while inj_en is low (its DAC's legs
* off, its gate bias at 0.3 vdd, its gates shorted) and both tanks carry the same capacitance;
* its tail no longer floats. qinjb (kit inverter on vddd) selects the buffers' inputs (static:
* the mode). Each buffer's tail switch (ppf_buf's en) is on its pair's enable, the I buffer's
* on inj_en and the Q buffer's on qen, so that a gated pair's buffer is off and the pair's
* gates see no clock through it (through band search, every loss of reference and the Q pair
* in the base mode); its gate bias does not move, so it turns on within half a nanosecond of
* inj_en. That let the gated pair's short switch shrink from 64 to 8 um, whose junctions had
* taken a share of the clock's swing at the gates while injecting: the bank bench's half
* injection lock range at the code in use is 91.35 / 72.56 / 109.83 MHz at tt / slow / fast
* (bank_step 0.3751 / 0.5385 / 0.2796), against 76.1 / 58.9 / 94.6 MHz before
* (`signoff sim signoff/iresclk.toml bank --corner CORNER -j 1`, commit c665453, schematic
* with the drawn bank extracted). The buffers' supply current in band search falls from 2.2
* mA (the I buffer, running) to 0.02 mA each (their bias dividers; inj_tb's turn-on,
* analog/ppf_buf.spice).
* The split puts Q 90 degrees ahead of I at the pairs; xinjq's out_p is on q_n, so that Q lags I
* at the tanks as in the base mode (each pair draws from its out_p on its ref_p's high half;
* qosc: the I tank drives the Q tank in phase, the coupling pairs' drains on q_n/q_p); the
* quadrature bench's mode runs show Q lagging I by 90 degrees within a fraction of a degree.
xppf ref_p ref_n ppi_p ppi_n ppq_p ppq_n vss ref_ppf
xqinv qinjb qinj vddd vss sg13g2_inv_1
xpbi ppi_p ppi_n ref_p ref_n inji_p inji_n qinjb qinj inj_en ib_cml vdd vss ppf_buf
xpbq ppq_p ppq_n vss vss injq_p injq_n qinjb vdd qen ib_cml vdd vss ppf_buf
xinj inji_p inji_n i_p i_n inj_tail inj_en vdd vss inj_pair
xidac g0 g1 g2 g3 g4 g5 inj_en ib_inj inj_tail vdd vss inj_dac
xqand qen inj_en qinj vddd vss sg13g2_and2_1
xinjq injq_p injq_n q_n q_p injq_tail qen vdd vss inj_pair
xidacq g0 g1 g2 g3 g4 g5 qen ib_inj injq_tail vdd vss inj_dac

* divider chains and the bang-bang detector
xochain i_p i_n fb clk_ctl otm_p otm_n ots_p ots_n ib_cml vddd vss osc_chain
xrchain ref_p ref_n ref ref_tick rtm_p rtm_n rts_p rts_n ib_cml vddd vss ref_chain
xpfd ref fb clk_ctl bb_early bb_late vddd vss bbpfd
* phase sampler: the oscillator chain's divide-by-2 sampled on ref's falling edge, retimed
* into clk_ctl; its dummy on the reference chain's divide-by-2 (analog/osc_ph_top.spice)
xph ref fb clk_ctl otm_p otm_n ots_p ots_n rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1 vddd vss osc_ph
* Q-tank dummy of the chain's input buffer, loaded by a cml_div2 as the chain's buffer is
* (load balance; the divider's outputs and taps are left open)
xqdum q_p q_n qd_p qd_n ib_cml vddd vss cml_buf
xqdumd qd_p qd_n qdd_p qdd_n qdt_mp qdt_mn qdt_sp qdt_sn ib_cml vddd vss cml_div2

* amplitude loop: peak detector on I (dummy on Q), comparator at clk_ctl
xpki i_p i_n pk ib_pk vdd vss peak_det
xpkq q_p q_n pkq ib_pk vdd vss peak_det
xpkc clk_ctl pk vref_pk pk_high pk_low vddd vss sa_cmp

* quadrature monitor
xmbi i_p i_n mi_p mi_n ib_mon vdd vss cml_buf rlw=4u rll=15.2u
xmbq q_p q_n mq_p mq_n ib_mon vdd vss cml_buf rlw=4u rll=15.2u
xmix mi_p mi_n mq_p mq_n qmon_swap mx_p mx_n vdd vss qmon_mixer
xavg mx_p mx_n av_p av_n vss qmon_avg
xmdac m0 m1 m2 m3 m4 m5 av_p av_n vdd vss qmon_dac
* the comparator's clock: NOT clk_ctl while qmon_en (analog/qmon_gate_top.spice)
xqg clk_ctl qmon_en qmon_clk vddd vss qmon_gate
xmcmp qmon_clk av_p av_n qmon_high qmon_low vddd vss sa_cmp

* on-die decoupling (see the header)
xcda vdd vss cap_cmim w=25u l=25u m=43
xcdb vdd dmp_a cap_cmim w=25u l=25u m=128
xrda dmp_a vss vss rsil w=20u l=8u b=0
xcdd vddd vss cap_cmim w=25u l=25u m=43
xcde vddd dmp_d cap_cmim w=25u l=25u m=64
xrdd dmp_d vss vss rsil w=20u l=14u b=0
* the logic's supply pin vddl and its decoupling (see the header)
xcdl vss vddl vss vss sg13_lv_nmos w=10u l=2u ng=1 m=3125
xcdm vss dmp_l vss vss sg13_lv_nmos w=10u l=2u ng=1 m=1563
xrdm vddl dmp_l vss rsil w=80u l=10u b=0
.ends iresclk_analog
