* behavioural peak_det: pk = vdd - 0.6 + peak of the larger input above vdd (fast attack, slow decay)
* The inputs load the tank as the leaf's do: 6.6 fF a side (the leaf's measured input
* capacitance, given in its comments).
.subckt peak_det in_p in_n pk ib vdd vss
Cin_p in_p vss 6.6f
Cin_n in_n vss 6.6f
Bx x vss v='max(v(in_p),v(in_n))-0.3'
Dpk x pk dideal
Cpk pk vss 1p
Rpk pk vss 100k
.model dideal d(is=1e-12 n=1 rs=10)
.ends peak_det
