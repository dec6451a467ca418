* osc_chain: the oscillator's divider chain (a level of instances only, no devices).
*
* Ports: in_p in_n fb clk_ctl tm_p tm_n ts_p ts_n ib vdd vss
*   in_p/in_n: the I tank (7.0 GHz, common mode about vdd).
*   fb: 7.0 GHz / 32 = 218.75 MHz to the phase detector.
*   clk_ctl: fb / 2 = 109.375 MHz, the logic's clock.
*   ib: NMOS gate-bias voltage node from bias_cgm (ib_cml), unit device w=2u l=0.26u = 50 uA.
*
* cml_buf -> cml_div2 -> cml2cmos -> 4 x tspc_div2 (-> fb) -> tspc_div2 (-> clk_ctl).
* cml2cmos's enable is tied to the supply: the reference chain's gate (ref_det's ok) has the
* same output stage, so both chains keep one delay.
* Matched with ref_chain up to fb: the same blocks in the same order, and fb carries the same
* load as ref (the next tspc_div2's clock, the detector's input and one kit inverter of the
* phase sampler: its dummy's clock here, its sampling clock on ref).  The taps of the
* cml_div2 (tm_*, ts_*) carry the phase sampler's two sa_cmp, clocked on ref's falling edge
* (analog/osc_ph_top.spice).  clk_ctl drives the logic's clock, bbpfd's retiming clock, the
* amplitude comparator, the phase sampler's two retiming flops and the monitor comparator's
* clock gate (analog/qmon_gate_top.spice).
.subckt osc_chain in_p in_n fb clk_ctl tm_p tm_n ts_p ts_n ib vdd vss
Xbuf in_p in_n b_p b_n ib vdd vss cml_buf
Xdiv b_p b_n d_p d_n tm_p tm_n ts_p ts_n ib vdd vss cml_div2
Xc2c d_p d_n c vdd ib vdd vss cml2cmos
Xt1 c  t1 t1b vdd vss tspc_div2
Xt2 t1 t2 t2b vdd vss tspc_div2
Xt3 t2 t3 t3b vdd vss tspc_div2
Xt4 t3 fb t4b vdd vss tspc_div2
Xt5 fb clk_ctl t5b vdd vss tspc_div2
.ends osc_chain
