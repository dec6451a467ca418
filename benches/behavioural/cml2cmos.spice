* behavioural cml2cmos: comparator to rail-to-rail in six tanh stages (bench stand-in)
* Each stage an inverting tanh behind 1 kohm and 41 fF (about 28 ps each); six stages make
* out follow in_p - in_n with about the leaf's delay.  The transistor leaf with its stage 0
* (tt, schematic; `python3 benches/behavioural/chain_tb.py tr|beh DIR` at the sources of
* 938dc23, 2026-12-23) swings -0.05..1.27 V with 170.7 ps from the input's differential rising
* crossing to the output's rising crossing of 0.6 V; this stand-in swings 0.07..1.13 V with
* 168.0 ps in the same bench (with 36 fF a stage it gave 150.8 ps).  The leaf's inputs load
* cml_div2 with a few fF a side (stage 0's two 25 fF coupling capacitors in series with its
* gates, estimated), so the stand-in's carry 12 fF each, as before stage 0, not re-estimated.
* en (the leaf's gated output stage) low holds out high, as the leaf's NAND2 does; ib (the
* leaf's stage 0 bias) is not used; both ports only follow the leaf's, and no run has timed en.
.subckt cml2cmos in_p in_n out en ib vdd vss
Cin_p in_p vss 12f
Cin_n in_n vss 12f
B1 x1 vss v='0.6-0.6*tanh((v(in_p)-v(in_n))/0.02)'
R1 x1 a1 1k
C1 a1 vss 41f
B2 x2 vss v='0.6-0.6*tanh((v(a1)-0.6)/0.05)'
R2 x2 a2 1k
C2 a2 vss 41f
B3 x3 vss v='0.6-0.6*tanh((v(a2)-0.6)/0.05)'
R3 x3 a3 1k
C3 a3 vss 41f
B4 x4 vss v='0.6-0.6*tanh((v(a3)-0.6)/0.05)'
R4 x4 a4 1k
C4 a4 vss 41f
B5 x5 vss v='0.6-0.6*tanh((v(a4)-0.6)/0.05)'
R5 x5 a5 1k
C5 a5 vss 41f
B6 x6 vss v='1.2-(0.6+0.6*tanh((v(a5)-0.6)/0.05))*0.5*(1+tanh((v(en)-0.6)/0.05))'
R6 x6 out 1k
C6 out vss 41f
.ends cml2cmos
