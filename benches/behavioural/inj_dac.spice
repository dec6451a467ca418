* behavioural inj_dac: tail = 1 V per mA, 25 uA a code step, off when en is low
.subckt inj_dac g0 g1 g2 g3 g4 g5 en ibias tail vdd vss
Bt tail vss v='(v(en)>0.6)*0.025*((v(g0)>0.6)+2*(v(g1)>0.6)+4*(v(g2)>0.6)+8*(v(g3)>0.6)+16*(v(g4)>0.6)+32*(v(g5)>0.6))'
.ends inj_dac
