* behavioural cml2cmos: comparator to rail-to-rail in six tanh stages (bench stand-in)
* Each stage an inverting tanh behind 1 kohm and 36 fF (about 25 ps each); six stages make
* out follow in_p - in_n with about the leaf's delay.  The transistor leaf (tt, schematic;
* benches/behavioural/chain_tb.py, run folder /tmp/work/beh/chain2) swings -0.05..1.27 V with
* 156.2 ps from the input's differential rising crossing to the output's rising crossing of
* 0.6 V; this stand-in swings 0.05..1.15 V with 150.9 ps in the same bench.  The leaf's
* inputs load cml_div2 with about 12 fF a side (55 fF coupling in series with the inverter's
* gate, estimated), so the stand-in's do too.  en (the leaf's gated output stage) low holds
* out high, as the leaf's NAND2 does; its port only follows the leaf's, and no run has timed it.
.subckt cml2cmos in_p in_n out en ib vdd vss
Cin_p in_p vss 12f
Cin_n in_n vss 12f
B1 x1 vss v='0.6-0.6*tanh((v(in_p)-v(in_n))/0.02)'
R1 x1 a1 1k
C1 a1 vss 36f
B2 x2 vss v='0.6-0.6*tanh((v(a1)-0.6)/0.05)'
R2 x2 a2 1k
C2 a2 vss 36f
B3 x3 vss v='0.6-0.6*tanh((v(a2)-0.6)/0.05)'
R3 x3 a3 1k
C3 a3 vss 36f
B4 x4 vss v='0.6-0.6*tanh((v(a3)-0.6)/0.05)'
R4 x4 a4 1k
C4 a4 vss 36f
B5 x5 vss v='0.6-0.6*tanh((v(a4)-0.6)/0.05)'
R5 x5 a5 1k
C5 a5 vss 36f
B6 x6 vss v='1.2-(0.6+0.6*tanh((v(a5)-0.6)/0.05))*0.5*(1+tanh((v(en)-0.6)/0.05))'
R6 x6 out 1k
C6 out vss 36f
.ends cml2cmos
