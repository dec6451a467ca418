* behavioural sa_cmp: sampled comparator with held outputs (XSPICE, bench stand-in)
* out_p high when in_p > in_n at the rising edge of clk, held for the period.  XSPICE flops
* add rise_delay/fall_delay (default 1 ns) to clk_delay: both are set here (the first version
* left them at 1 ns); 100 + 20 ps, about the leaf's decision and latch delay away from the
* switch point.
.subckt sa_cmp clk in_p in_n out_p out_n vdd vss
Bd d vss v='0.5+0.5*tanh((v(in_p)-v(in_n))/0.2e-3)'
Aadc [d] [dd] adcb
Aadk [clk] [dclk] adck
Aff dd dclk NULL NULL q qb dffm
Adac [q qb] [out_p out_n] dacb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model adck adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model dffm d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=20p fall_delay=20p)
.ends sa_cmp
