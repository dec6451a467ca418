* behavioural cml_div2: a toggle flop on the differential clock (XSPICE)
.subckt cml_div2 clk_p clk_n out_p out_n ibias vdd vss
Bd d vss v='v(clk_p)>v(clk_n) ? 1 : 0'
Aadc [d] [dc] adcb
Aff qb dc NULL NULL q qb dffm
Adac [q qb] [out_p out_n] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0.9 out_high=1.2 t_rise=20p t_fall=20p)
.model dffm d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.ends cml_div2
