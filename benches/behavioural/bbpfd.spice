* behavioural bbpfd: tri-state PFD, arbiter and retiming flop (XSPICE, bench stand-in)
* As the transistor leaf: up rises on ref, dn on fb, both high -> delayed reset; the arbiter
* samples dn at the first of up/dn (fb first -> early); the retiming flop is clocked by clk_rt
* delayed by 2.1 ns (the leaf's six delay cells, tt), so that it samples the arbiter away from
* its changes just after the edges; early = Q, late = Q_N.  XSPICE flops add
* rise_delay/fall_delay (default 1 ns) to clk_delay: both are set here (the first version left
* them at 1 ns).  Delays: flops 100 + 20 ps (about a kit flop's clock to Q), reset 0.5 ns after
* both are up (the leaf's minimum up/dn pulse is about 0.65 ns at tt).
.subckt bbpfd ref fb clk_rt early late vdd vss
Cin_r ref vss 4f
Cin_f fb vss 4f
Cin_c clk_rt vss 4f
Aadc [ref fb clk_rt] [dr df dc] adcb
Aup one dr NULL rstd up upb dffm
Adn one df NULL rstd dn dnb dffm
Aand [up dn] rstd andm
Aor [up dn] any orm
* arbiter: at the first edge of UP or DN, is DN (fb first) already up?
Aarb dn any NULL NULL fbfirst fbfirstb arbm
Adly dc dcd dlym
Art fbfirst dcd NULL NULL e eb dffm
Adac [e eb] [early late] dacb
Aone one pullm
.model pullm d_pullup
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dffm d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
.model arbm d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
.model andm d_and(rise_delay=500p fall_delay=30p)
.model orm d_or(rise_delay=2p fall_delay=2p)
.model dlym d_buffer(rise_delay=2.1n fall_delay=2.1n)
.ends bbpfd
