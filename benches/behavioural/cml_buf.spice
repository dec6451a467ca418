* behavioural cml_buf: limiting differential gain around vdd-0.3 V
.subckt cml_buf in_p in_n out_p out_n ibias vdd vss
Bp out_p vss v='1.2-0.3+0.3*tanh((v(in_p)-v(in_n))/0.1)'
Bn out_n vss v='1.2-0.3-0.3*tanh((v(in_p)-v(in_n))/0.1)'
.ends cml_buf
