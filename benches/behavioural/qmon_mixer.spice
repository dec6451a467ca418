* behavioural qmon_mixer: product of the two differential inputs
.subckt qmon_mixer i_p i_n q_p q_n swap out_p out_n vdd vss
Bp out_p vss v='0.6+0.5*(v(i_p)-v(i_n))*(v(q_p)-v(q_n))'
Bn out_n vss v='0.6-0.5*(v(i_p)-v(i_n))*(v(q_p)-v(q_n))'
.ends qmon_mixer
