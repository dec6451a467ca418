* behavioural inj_pair: differential current steered by the incoming clock (tail in 1 V per mA)
.subckt inj_pair ref_p ref_n out_p out_n tail vss
Gp out_p vss cur='v(tail)*1e-3/2*(1+tanh((v(ref_p)-v(ref_n))/0.1))'
Gn out_n vss cur='v(tail)*1e-3/2*(1-tanh((v(ref_p)-v(ref_n))/0.1))'
.ends inj_pair
