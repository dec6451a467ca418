* inj_pair: injection pair into a tank, AC-coupled, with its own gate bias and gated off.
*
* Ports: ref_p ref_n out_p out_n tail en vdd vss
*   ref_p/ref_n  the incoming clock through its ppf_buf (analog/iresclk_top.spice): the pins'
*                clock in the base mode, the split's I or Q phase in the quadrature-injection
*                mode (the figures below were measured with the clock from 50 ohm a side
*                directly, the design before the split)
*   out_p/out_n  drains on the tank (common mode ~vdd); MA (gate g_p, from ref_p) draws from
*                out_p
*   tail         common source, sunk by inj_dac (each pair has its own)
*   en           CMOS, high = injection on (inj_en); low = gate bias at vss and the two gates
*                shorted together: no current and almost no feed-through
*   vdd, vss     supply (the gate bias and the en inverter) and ground
*
* Topology:
*   - one differential sg13_lv_nmos pair MA/MB, sources on tail, no degeneration: a current
*     switch that commutates inj_dac's tail current between the tank sides at the incoming
*     frequency;
*   - AC coupling: cap_cmim CCP/CCN from ref_p/ref_n to the gates g_p/g_n, each gate biased
*     from vbg through an rhigh resistor RGP/RGN.  The clock's own 0.8 V common mode no
*     longer sets the tail: with the gates at vbg = vdd the tail sits 0.42 V up or more at
*     code 63, so that inj_dac's legs stay saturated at slow, 1.14 V (the first version, gates
*     at 0.8 V, left them in triode: code 63 gave 1.13 mA against 1.56 mA);
*   - gate bias vbg: the PMOS switch MBP ties it to vdd while en is high, MBN pulls it to vss
*     while en is low; cap_cmim CBG holds it against the gates' swing through RGP/RGN;
*   - gating: with en low the short switch MSH (NMOS between g_p and g_n, gate enb) shorts
*     the clock's differential drive at the gates, and vbg = 0 keeps both devices off; the
*     residual differential drain current is what passes the pair's gate-drain capacitance
*     from the gates' remaining differential swing (the first version, with the clock on its
*     gates at 0.8 V, fed 0.15 mA through into the tank with injection disabled);
*   - enb from the inverter MIP/MIN.
* The Q tank carries an identical instance (analog/iresclk_top.spice) with its own inj_dac, en
* on inj_en AND qinj: gated in the base mode, so that both tanks carry the same capacitance,
* injecting the Q phase in the quadrature-injection mode.
*
* Sizes and their reasons:
*   MA/MB w=16u l=0.13u ng=8 (fingers of 2u): kept from the first version (its steering and
*     headroom sweep: w=16u steers 99.8 % of 1.6 mA with the 0.5 V peak differential crest;
*     w=4u steered only 82 %).  Minimum length for the least capacitance per unit of gm.
*     Table row: a tt .op at the pair's balance (run op_tt: the quadrature bench's deck,
*     inj_dac at code 32, en high, the clock at its 0.8 V common mode) gives 0.382 mA a side,
*     vgs 0.666 V, vth 0.502 V, vov 0.164 V, 23.9 uA/um, gm/ID 9.35; row l=0.13 vov=0.175 of
*     docs/tables/gmid_nmos_tt.csv (gm/ID 9.36, ID/W 25.0 uA/um): W = 0.382 mA / 25.0 uA/um
*     = 15.3 um, drawn as 16 um.
*   CCP/CCN cap_cmim 10u x 10u (about 155 fF): the pair's gate (about 30 fF with overlaps)
*     and the short switch's junctions (about 12 fF) leave 0.78 of the source's swing at the
*     gate; a 6u x 6u (55 fF) coupling would leave 0.55.
*   RGP/RGN rhigh w=0.5u l=1.5u (about 5 kohm): high-pass corner 1 / (2 pi R (Cc + Cg)),
*     about 180 MHz, far below 7 GHz, and a gate bias that follows en within a nanosecond;
*     against the gate's 0.75 kohm at 7 GHz it takes under 2 % of the swing.  (20 kohm was
*     the first choice; its 3.6 ns time constant was cut to shorten settling.)
*   CBG cap_cmim 14u x 14u (0.3 pF) on vbg.
*   MBP PMOS w=1u l=0.13u, MBN NMOS w=0.5u l=0.13u, MIP/MIN inverter (1u / 0.5u): logic
*     switches that carry no DC current (the gates draw none).
*   MSH NMOS w=24u l=0.13u ng=12 (fingers of 2u): with en low (vbg = 0, gate at vdd) its
*     channel is about 27 ohm (660 ohm um at vgs = vdd, the bank switch's AC run); the gates'
*     differential drive falls to R / |2 (50 ohm + 1 / (j w Cc))| of the source's, about 0.1.
*     Off (en high) it sits at vgs = -1.2 V (.op above).
* Junction areas from the finger layout (ends 0.34u, shared diffusions 0.38u): ng=8 wf=2u:
*   source 2 ends + 3 shared, drain 4 shared; ng=12 wf=2u: one side 2 ends + 5 shared, the
*   other 6 shared; ng=1: 0.34u each side.
* Estimated wiring parasitics (Cw_*): 3 fF on each drain, 2 fF on each gate and on each ref
*   input, 5 fF on tail, 2 fF on vbg and enb; stated estimates, not extracted.
* Measured (schematic, benches/blocks/inj_tb.py: bias_cgm, inj_dac at the code, the pair's
* drains held at vdd, the incoming clock from 50 ohm a side; tt / slow / fast):
*   DAC current (the drains' mean): code 16 0.407 / 0.394 / 0.454 mA, code 32 0.800 / 0.775 /
*     0.891 mA, code 63 1.535 / 1.484 / 1.709 mA, the tail at 0.49 / 0.42 / 0.55 V or more;
*   first harmonic of i(out_p) - i(out_n) at 7 GHz: code 16 0.592 / 0.568 / 0.654 mA, code 32
*     1.068 / 1.016 / 1.181 mA, code 63 1.869 / 1.723 / 2.074 mA;
*   en low, code 32: residual first harmonic 1.08 / 1.66 / 0.76 % of the injection at code 32;
*   differential load at 7 GHz, injecting (en high, code 32, at balance): 6.62 / 6.56 /
*     6.72 fF and 5.6 / 6.2 / 5.1 kohm; the dummy (en high, no current): 6.13 / 6.14 / 6.14 fF
*     and above 2 Mohm; gated, the pair is the same device as its dummy.
.subckt inj_pair ref_p ref_n out_p out_n tail en vdd vss
* pair
XMA out_p g_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMB out_n g_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* AC coupling and gate bias
XCCP ref_p g_p cap_cmim w=10u l=10u
XCCN ref_n g_n cap_cmim w=10u l=10u
XRGP g_p vbg vss rhigh w=0.5u l=1.5u b=0
XRGN g_n vbg vss rhigh w=0.5u l=1.5u b=0
* gate-bias divider, gated by en
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBP vbg enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMBN vbg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCBG vbg vss cap_cmim w=14u l=14u
* differential short of the gates while injection is off
XMSH g_p enb g_n vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.64p as=4.56p pd=28.64u ps=27.04u
* estimated wiring parasitics (not extracted)
Cw_op out_p vss 3f
Cw_on out_n vss 3f
Cw_gp g_p vss 2f
Cw_gn g_n vss 2f
Cw_rp ref_p vss 2f
Cw_rn ref_n vss 2f
Cw_t tail vss 5f
Cw_vbg vbg vss 2f
Cw_enb enb vss 2f
.ends inj_pair
