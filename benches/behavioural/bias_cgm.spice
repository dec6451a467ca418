* behavioural bias_cgm: each gate-bias output from a diode-connected unit NMOS (w=2u l=0.26u)
* fed 50 uA by an ideal source (bench stand-in), so transistor blocks can use it; vref_pk fixed
* for the behavioural peak_det (swap peak_det and bias_cgm together)
.subckt bias_cgm en ib_osc ib_inj ib_cml ib_pk ib_mon vref_pk vdd vss
Io vdd ib_osc 50u
XMo ib_osc ib_osc vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ii vdd ib_inj 50u
XMi ib_inj ib_inj vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ic vdd ib_cml 50u
XMc ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Ik vdd ib_pk 50u
XMk ib_pk ib_pk vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Im vdd ib_mon 50u
XMm ib_mon ib_mon vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vr vref_pk vss 1.05
.ends bias_cgm
