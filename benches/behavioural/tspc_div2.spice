* behavioural tspc_div2: toggle flop (XSPICE)
.subckt tspc_div2 clk out outb vdd vss
Aadc [clk] [dc] adcb
Aff qb dc NULL NULL q qb dffm
Adac [q qb] [out outb] dacb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.ends tspc_div2
