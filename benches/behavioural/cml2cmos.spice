* behavioural cml2cmos: comparator to rail-to-rail
.subckt cml2cmos in_p in_n out vdd vss
Bo out vss v='0.6+0.6*tanh((v(in_p)-v(in_n))/0.02)'
.ends cml2cmos
