* behavioural bbpfd: tri-state PFD, arbiter and retiming flop (XSPICE)
.subckt bbpfd ref fb clk_rt early late vdd vss
Aadc [ref fb clk_rt] [dr df dc] adcb
Aup one dr NULL rstd up upb dffm
Adn one df NULL rstd dn dnb dffm
Aand [up dn] rstd andm
Aor [up dn] any orm
* arbiter: at the first edge of UP or DN, is DN (fb first) already up?
Aarb dn any NULL NULL fbfirst fbfirstb dffm
Art fbfirst dc NULL NULL e eb dffm
Adac [e eb] [early late] dacb
Aone one pullm
.model pullm d_pullup
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model andm d_and(rise_delay=100p fall_delay=30p)
.model orm d_or(rise_delay=20p fall_delay=20p)
.ends bbpfd
