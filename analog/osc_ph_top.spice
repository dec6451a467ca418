* osc_ph: the phase sampler (a level of instances only: sa_cmp and kit standard cells, no
* devices of its own).
*
* Ports: ref fb clk_ctl otm_p otm_n ots_p ots_n rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1 vdd vss
*   ref      the reference chain's 218.75 MHz output (CMOS), the sampling edge
*   fb       the oscillator chain's 218.75 MHz output (CMOS), only loaded here (the dummy)
*   clk_ctl  the logic's clock (CMOS, 109.375 MHz, from fb): the retiming flops' clock
*   otm_p/n, ots_p/n  the taps of the oscillator chain's cml_div2 (master, slave): the
*            divide-by-2's state, read
*   rtm_p/n, rts_p/n  the same taps of the reference chain's cml_div2: the dummy's inputs
*   osc_ph0 osc_ph1   the 2-bit Gray code to the logic (bit 0, bit 1), CMOS
*   vdd vss  the switching supply vddd of the chains and ground
*
* What it reads: the oscillator chain's divide-by-2 (two CML latches, 3.5 GHz) steps through
*   four states every two oscillator cycles, one latch changing each half cycle:
*   (master, slave) = 00 -> 10 -> 11 -> 01 -> 00 (the master copies the inverted slave while
*   clk_p is high, the slave copies the master while clk_n is high; analog/cml_div2.spice).
*   With bit 0 = master and bit 1 = slave, osc_ph = {slave, master} runs 00 -> 01 -> 11 -> 10
*   as the oscillator advances: +1 a half cycle as rtl/lock_det.sv counts it (k rising as the
*   oscillator gains phase on the incoming clock).  Both bits are read with the same polarity
*   (out_p of each sa_cmp, tap_p > tap_n), so a common inversion would only move the code by
*   two states, never reverse its direction; a swapped or singly inverted bit would.
* Topology:
*   xiref   kit inverter on ref: the samplers' clock ck_s = NOT ref.  sa_cmp evaluates on the
*           rising edge of its clock, so the samplers decide at ref's FALLING edge, half a
*           comparison period (2.29 ns) from the rising edges that bbpfd compares: the
*           samplers' switching and kick-back come between the detector's decisions, and ref
*           carries one small inverter input instead of two sampler clocks.  Where the
*           samples land against clk_ctl is not fixed: clk_ctl rises one tspc_div2 delay after
*           every second rising fb edge, and fb's offset from ref, locked, is a whole number of
*           oscillator cycles set by the two chains' starting states plus the I tank's locked
*           phase lag behind the incoming clock (0.22 to 4.23 ns in the lock and block benches'
*           runs, docs/results/phase_sampler.md and docs/results/lock.md).  A sampler output
*           can thus change near a retiming edge.  Locked away from a boundary the code holds
*           and a repeated decision leaves a sampler's output as it is; on a boundary one
*           sampler's output may change from sample to sample, one bit, which the kit flop
*           takes old or new (see xf0 xf1).
*   xsm xss two sa_cmp on the oscillator chain's taps (master -> bit 0, slave -> bit 1), clock
*           ck_s.  They read the taps, not the latches: a sampler's kick-back on cml_div2's own
*           nodes made the chain miscount (docs/failures/osc_ph-sampler-on-latch-nodes.md).
*   xf0 xf1 kit sg13g2_dfrbpq_1 on clk_ctl's rising edge, D = the sampler's out_p, reset held
*           high by a kit sg13g2_tiehi (xtie): the first stage of the code's synchroniser
*           (iresclk_ctrl's input register is the second).  Each clk_ctl period the flops take
*           the sample of the later of that period's two ref falling edges, so one new code
*           comes a clk_ctl cycle, as lock_det expects.  A sample that lands in a flop's
*           aperture (only while the two chains run at different frequencies) resolves to the
*           old or the new value; as the two bits come from one sampling edge and the code is
*           Gray, a flop that takes the old bit while the other takes the new still gives the
*           old or the new code.
*   The dummy: xifb (a kit inverter on fb) and xdm xds (two sa_cmp on the reference chain's
*           taps, clocked by NOT fb): fb carries the same inverter input as ref, the inverter's
*           output the same two sampler clocks, and the reference chain's cml_div2 the same
*           taps' loads and the same kick-back: two samplers' evaluation and precharge once
*           a comparison period each.  bbpfd compares fb and ref, so both chains carry the same
*           loads up to their 218.75 MHz outputs.  What the dummy does not match is where its
*           kick-back lands in the chain's cycle: the samplers kick the oscillator chain's taps
*           on ref's edges (evaluation on the falling edge, precharge on the rising one), d
*           before fb's own edges; the dummy kicks the reference chain's on fb's edges, d
*           after ref's (d: fb's offset from ref when locked, as above; the comparison
*           period T is 4.57 ns).
*           The kicks land at the same point of both chains' cycles only for d = 0 or T/2, so
*           they are matched in size and number, not in their timing against each chain's
*           edges (what that costs the detector's comparison was not measured).  The dummy
*           samplers' outputs are left open: a sa_cmp's output load (a flop's D pin) does not
*           reach its inputs through the latch, so it is not needed for the match.  A lighter
*           dummy (unclocked samplers, or gate capacitance alone) would save two sa_cmp of
*           about 12 uW each but leave the chains' taps loaded differently (no kick-back on
*           one).
* Current: 0.0736 mA at tt (88 uW; 0.0693 mA at slow) for the four samplers at 218.75 MHz,
*   the two inverters, the two flops and the tie cell, on their own supply source in the phase
*   part of benches/blocks/div_tb.py; the taps inside each cml_div2 (0.165 mA a divider at
*   tt, analog/cml_div2.spice and docs/results/phase_sampler.md) are counted in cml_div2.
* Needs analog/sa_cmp.spice and the kit's standard cells (sg13g2_inv_1, sg13g2_dfrbpq_1,
*   sg13g2_tiehi) in the deck that uses it.
.subckt osc_ph ref fb clk_ctl otm_p otm_n ots_p ots_n rtm_p rtm_n rts_p rts_n osc_ph0 osc_ph1
+ vdd vss
* sampling clock (ref falling edge) and its dummy on fb
xiref ck_s ref vdd vss sg13g2_inv_1
xifb ck_d fb vdd vss sg13g2_inv_1
* samplers of the oscillator chain's divide-by-2: master -> bit 0, slave -> bit 1
xsm ck_s otm_p otm_n sm_p sm_n vdd vss sa_cmp
xss ck_s ots_p ots_n ss_p ss_n vdd vss sa_cmp
* retiming into clk_ctl
xtie rst_hi vdd vss sg13g2_tiehi
xf0 osc_ph0 clk_ctl sm_p rst_hi vdd vss sg13g2_dfrbpq_1
xf1 osc_ph1 clk_ctl ss_p rst_hi vdd vss sg13g2_dfrbpq_1
* the dummy on the reference chain's divide-by-2 (outputs open)
xdm ck_d rtm_p rtm_n dm_p dm_n vdd vss sa_cmp
xds ck_d rts_p rts_n ds_p ds_n vdd vss sa_cmp
.ends osc_ph
