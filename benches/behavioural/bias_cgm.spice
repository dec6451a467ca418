* behavioural bias_cgm: fixed outputs (1 V per mA convention), vref_pk fixed
.subckt bias_cgm en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss
Bo ib_osc vss v='0.05*(v(en)>0.6)'
Bi ib_inj vss v='0.05*(v(en)>0.6)'
Bc ib_cml vss v='0.05*(v(en)>0.6)'
Bk ib_pk vss v='0.05*(v(en)>0.6)'
Bm ib_mon vss v='0.05*(v(en)>0.6)'
Vr vref_pk vss 1.05
.ends bias_cgm
