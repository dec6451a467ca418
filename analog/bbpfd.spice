.subckt bbpfd ref fb clk_rt early late vdd vss
* tri-state PFD: UP = ref first, DN = fb first; both high -> delayed reset
XFU up upb ref vdd rstb vdd vss sg13g2_dfrbp_1
XFD dn dnb fb vdd rstb vdd vss sg13g2_dfrbp_1
XNR rst0 up dn vdd vss sg13g2_nand2_1
XDR1 rstb rst0 vdd vss sg13g2_dlygate4sd1_1
* matched RC ramps of UP and DN into the arbiter (time difference -> voltage difference)
XRU up upr vss rppd w=0.5u l=6u b=0
XRD dn dnr vss rppd w=0.5u l=6u b=0
XCU upr vss cap_cmim w=4u l=4u
XCD dnr vss cap_cmim w=4u l=4u
* arbiter clock: OR of UP and DN, delayed
XOR ckor up dn vdd vss sg13g2_or2_1
XBK ck ckor vdd vss sg13g2_buf_2
XA ck upr dnr cp cn vdd vss sa_cmp
* retiming flop on clk_rt delayed by six kit delay cells
XDK1 ck1 clk_rt vdd vss sg13g2_dlygate4sd3_1
XDK2 ck2 ck1 vdd vss sg13g2_dlygate4sd3_1
XDK3 ck3 ck2 vdd vss sg13g2_dlygate4sd3_1
XDK4 ck4 ck3 vdd vss sg13g2_dlygate4sd3_1
XDK5 ck5 ck4 vdd vss sg13g2_dlygate4sd3_1
XDK6 ckrt ck5 vdd vss sg13g2_dlygate4sd3_1
XFR late early ckrt cp vdd vdd vss sg13g2_dfrbp_1
* estimated wiring parasitics (not devices)
Cw_up up vss 2f
Cw_dn dn vss 2f
Cw_rst0 rst0 vss 1f
Cw_rstb rstb vss 2f
Cw_upr upr vss 1f
Cw_dnr dnr vss 1f
Cw_ckor ckor vss 1f
Cw_ck ck vss 2f
Cw_cp cp vss 1f
Cw_cn cn vss 1f
Cw_ck1 ck1 vss 1f
Cw_ck2 ck2 vss 1f
Cw_ck3 ck3 vss 1f
Cw_ck4 ck4 vss 1f
Cw_ck5 ck5 vss 1f
Cw_ckrt ckrt vss 1f
Cw_early early vss 2f
Cw_late late vss 2f
.ends bbpfd
