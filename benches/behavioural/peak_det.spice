* behavioural peak_det: pk = vdd - 0.6 + peak of the larger input above vdd (fast attack, slow decay)
.subckt peak_det in_p in_n pk ib vdd vss
Bx x vss v='max(v(in_p),v(in_n))-0.3'
Dpk x pk dideal
Cpk pk vss 1p
Rpk pk vss 100k
.model dideal d(is=1e-12 n=1 rs=10)
.ends peak_det
