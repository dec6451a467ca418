* behavioural cml_div2: a toggle flop on the differential clock (XSPICE, bench stand-in)
* A d_dff fed from its own inverted output, clocked when clk_p rises above clk_n.  XSPICE
* flops add rise_delay/fall_delay (default 1 ns) to clk_delay: both are set here (the first
* version left them at 1 ns, and the divider then toggled only every few clock edges).
* Levels and delay of the transistor leaf (tt, schematic; benches/behavioural/chain_tb.py,
* run folder /tmp/work/beh/chain2): outputs 0.650..1.071 V, clock rising crossing to output
* rising crossing 103.4 ps; here 0.65..1.07 V, 73 + 15 ps to the start of a 30 ps ramp
* (105.4 ps in the same bench).
* Taps (tm_p tm_n ts_p ts_n, the transistor leaf's buffered copies of its master and slave
* latches, read by the phase sampler): the slave is the output flop q; the master is a second
* flop clocked on the other clock edge that takes NOT q, so that (master, slave) steps
* 00 -> 10 -> 11 -> 01 as in the leaf.  Tap levels 0.85..1.2 V (the leaf's, fully switched,
* at tt); not checked against the leaf's tap delay.
.subckt cml_div2 clk_p clk_n out_p out_n tm_p tm_n ts_p ts_n ibias vdd vss
Bd d vss v='0.5+0.5*tanh((v(clk_p)-v(clk_n))/0.01)'
Aadc [d] [dc] adcb
Aff qb dc NULL NULL q qb dffm
Adac [q qb] [out_p out_n] dacb
Ainv dc dcb invm
Affm qb dcb NULL NULL m mb dffm
Adact [m mb q qb] [tm_p tm_n ts_p ts_n] dact
.model invm d_inverter(rise_delay=1p fall_delay=1p)
.model dact dac_bridge(out_low=0.85 out_high=1.2 t_rise=30p t_fall=30p)
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0.65 out_high=1.07 t_rise=30p t_fall=30p)
.model dffm d_dff(clk_delay=73p set_delay=73p reset_delay=73p rise_delay=15p fall_delay=15p)
.ends cml_div2
