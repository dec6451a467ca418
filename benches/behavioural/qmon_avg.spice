* behavioural qmon_avg: RC average
.subckt qmon_avg in_p in_n out_p out_n vss
Rp in_p out_p 10k
Cp out_p vss 2p
Rn in_n out_n 10k
Cn out_n vss 2p
.ends qmon_avg
