* behavioural tspc_div2: toggle flop on the clock's rising edge (XSPICE, bench stand-in)
* A d_dff fed from its own inverted output.  XSPICE flops add rise_delay/fall_delay (default
* 1 ns) to clk_delay: both are set here.  Levels and delay of the transistor leaf (tt,
* schematic; benches/behavioural/chain_tb.py, run folder /tmp/work/beh/chain2): rail to
* rail, 171.4 ps from the clock's rising crossing of 0.6 V to out's; here 0..1.2 V, 141 + 15 ps
* to the start of a 30 ps ramp (172.9 ps in the same bench).  The clock input loads its driver
* with about 8 fF, the leaf's estimate for its first stage.
.subckt tspc_div2 clk out outb vdd vss
Cin clk vss 8f
Aadc [clk] [dc] adcb
Aff qb dc NULL NULL q qb dffm
Adac [q qb] [out outb] dacb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model dffm d_dff(clk_delay=141p set_delay=141p reset_delay=141p rise_delay=15p fall_delay=15p)
.ends tspc_div2
