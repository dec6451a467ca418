* behavioural tail_dac: icore = 1 V per mA, 60 uA a code step; icpl a quarter of it
.subckt tail_dac a0 a1 a2 a3 a4 a5 ibias icore icpl vdd vss
Bc icore vss v='0.06*((v(a0)>0.6)+2*(v(a1)>0.6)+4*(v(a2)>0.6)+8*(v(a3)>0.6)+16*(v(a4)>0.6)+32*(v(a5)>0.6))'
Bp icpl vss v='0.25*v(icore)'
.ends tail_dac
