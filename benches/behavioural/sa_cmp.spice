* behavioural sa_cmp: sampled comparator with held outputs (XSPICE)
.subckt sa_cmp clk in_p in_n out_p out_n vdd vss
Bd d vss v='v(in_p)>v(in_n) ? 1 : 0'
Aadc [d clk] [dd dclk] adcb
Aff dd dclk NULL NULL q qb dffm
Adac [q qb] [out_p out_n] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model dffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.ends sa_cmp
