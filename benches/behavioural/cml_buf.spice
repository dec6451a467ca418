* behavioural cml_buf: limiting differential gain, output common mode and swing of the
* transistor leaf (bench stand-in)
* Levels from the transistor leaf on a tank-like input (7 GHz, 0.5 V peak a side about 1.2 V,
* tt, schematic; benches/behavioural/chain_tb.py, run folder /tmp/work/beh/chain2): outputs
* 0.836..1.182 V, so 1.01 V common mode and 0.173 V peak a side; input-to-output crossing
* delay 16.5 ps.  Here: a tanh of the differential input (small-signal differential gain
* 0.35/0.25 = 1.4, about the pair's gm*R after the input coupling's loss), behind the leaf's
* 1 kohm load and 20 fF, and the leaf's input capacitance, 6.7 fF a side; the same bench
* gives 0.853..1.167 V and 14.0 ps.
* rlw, rll: the transistor leaf's load size (the monitor's buffers take larger loads of the
* same resistance); the stand-in takes them and keeps its one load.
.subckt cml_buf in_p in_n out_p out_n ibias vdd vss rlw=1u rll=3.6u
Cin_p in_p vss 6.7f
Cin_n in_n vss 6.7f
Bp xp vss v='1.01+0.175*tanh((v(in_p)-v(in_n))/0.25)'
Bn xn vss v='1.01-0.175*tanh((v(in_p)-v(in_n))/0.25)'
Rp xp out_p 1k
Rn xn out_n 1k
Cp out_p vss 20f
Cn out_n vss 20f
.ends cml_buf
