* ref_chain: the incoming clock's divider chain (a level of instances only, no devices).
*
* Ports: in_p in_n ref ref_tick tm_p tm_n ts_p ts_n ib vdd vss
*   in_p/in_n: the incoming clock (7.0 GHz, common mode 0.8 V, 250 mV peak a side, 50 ohm).
*   ref: 7.0 GHz / 32 = 218.75 MHz to the phase detector.
*   ref_tick: ref / 8 = 27.34 MHz, a slow toggle for the loss-of-reference detector.
*   ib: NMOS gate-bias voltage node from bias_cgm (ib_cml), unit device w=2u l=0.26u = 50 uA.
*
* cml_buf -> cml_div2 -> cml2cmos -> 4 x tspc_div2 (-> ref) -> 3 x tspc_div2 (-> ref_tick).
* ref_det on the same pins enables cml2cmos's output stage while the incoming clock is there:
* once it stops (ref_det's ok falls 1.40 to 1.89 ns later, docs/results/ref_stop.md) the TSPC
* counter's clock is held at the rail, so that ref and ref_tick stop, whatever cml_div2, which
* runs free with no input, and cml2cmos's self-biased stages do behind the gate.
* Matched with osc_chain up to ref: the same blocks in the same order, and ref carries the
* same load as fb (the next tspc_div2's clock, the detector's input and one kit inverter of the
* phase sampler: its sampling clock here, its dummy's clock on fb).  The taps of the
* cml_div2 (tm_*, ts_*) carry the phase sampler's dummy, two sa_cmp clocked on fb's falling
* edge, as the oscillator chain's carry the two samplers clocked on ref's falling edge: the
* same loads and kick-backs, landing at different points of the two chains' cycles when
* locked (analog/osc_ph_top.spice).
.subckt ref_chain in_p in_n ref ref_tick tm_p tm_n ts_p ts_n ib vdd vss
Xdet in_p in_n ok ib vdd vss ref_det
Xbuf in_p in_n b_p b_n ib vdd vss cml_buf
Xdiv b_p b_n d_p d_n tm_p tm_n ts_p ts_n ib vdd vss cml_div2
Xc2c d_p d_n c ok ib vdd vss cml2cmos
Xt1 c  t1 t1b vdd vss tspc_div2
Xt2 t1 t2 t2b vdd vss tspc_div2
Xt3 t2 t3 t3b vdd vss tspc_div2
Xt4 t3 ref t4b vdd vss tspc_div2
Xt5 ref t5 t5b vdd vss tspc_div2
Xt6 t5 t6 t6b vdd vss tspc_div2
Xt7 t6 ref_tick t7b vdd vss tspc_div2
.ends ref_chain
