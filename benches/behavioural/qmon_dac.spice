* behavioural qmon_dac: differential reference from the code, 2 mV a step around 0.6 V
.subckt qmon_dac r0 r1 r2 r3 r4 r5 out_p out_n vdd vss
Bp out_p vss v='0.6+0.001*(((v(r0)>0.6)+2*(v(r1)>0.6)+4*(v(r2)>0.6)+8*(v(r3)>0.6)+16*(v(r4)>0.6)+32*(v(r5)>0.6))-32)'
Bn out_n vss v='0.6-0.001*(((v(r0)>0.6)+2*(v(r1)>0.6)+4*(v(r2)>0.6)+8*(v(r3)>0.6)+16*(v(r4)>0.6)+32*(v(r5)>0.6))-32)'
.ends qmon_dac
