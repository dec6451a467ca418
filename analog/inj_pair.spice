* inj_pair: injection pair into a tank, AC-coupled, with its own gate bias and gated off.
*
* Ports: ref_p ref_n out_p out_n tail en vdd vss
*   ref_p/ref_n  the incoming clock through its ppf_buf (analog/iresclk_top.spice): the pins'
*                clock in the base mode, the split's I or Q phase in the quadrature-injection
*                mode; the buffer is off while this pair is gated (its tail switch on the same
*                en), so that a gated pair's gates see (almost) no clock
*   out_p/out_n  drains on the tank (common mode ~vdd, peaks at vdd + A); MA (gate g_p, from
*                ref_p) draws from out_p
*   tail         common source, sunk by inj_dac (each pair has its own)
*   en           CMOS, high = injection on, gates biased at vdd; low = gates and tail held at
*                0.3 vdd and the two gates shorted together: no current, within the kit's
*                1.6 V rating on the tank, and almost no feed-through
*   vdd, vss     supply (the gate bias and the en inverter) and ground
*
* Topology:
*   - one differential sg13_lv_nmos pair MA/MB, sources on tail, no degeneration: a current
*     switch that commutates inj_dac's tail current between the tank sides at the incoming
*     frequency;
*   - AC coupling: cap_cmim CCP/CCN from ref_p/ref_n to the gates g_p/g_n, each gate biased
*     from vbg through an rhigh resistor RGP/RGN.  The clock's own 0.8 V common mode no
*     longer sets the tail: with the gates at vbg = vdd the tail sits 0.41 V up or more at
*     code 63, so that inj_dac's legs stay saturated at slow, 1.14 V (the first version, gates
*     at 0.8 V, left them in triode: code 63 gave 1.13 mA against 1.56 mA);
*   - gate bias vbg: the PMOS switch MBP ties it to vdd while en is high; while en is low the
*     rhigh divider RBT/RBB, its foot switched by MBN, holds it at 0.3 vdd; cap_cmim CBG holds
*     it against the gates' swing through RGP/RGN;
*   - the pair in triode while locked, and why the gates stay at vdd: at the centre of the
*     lock range the conducting device's gate peaks (vdd plus the clock's share at the gate)
*     while its drain is at the tank's trough, vdd - A: its Vgd reaches 0.73 / 0.77 / 0.69 V
*     at tt / slow / fast, above Vth, and each device spends about a quarter of the cycle in
*     triode (Vds below the model's vdss), carrying some 40 % of its charge there; the
*     fundamental of the pair's differential current on the locked tank is 0.76 / 0.63 / 0.89
*     mA at code 32, against 1.03 / 0.97 / 1.14 mA with the drains held at vdd
*     (benches/blocks/stress_tb.py, state locked, its centre run; inj_tb; figures in the
*     results page on device stress).  Tried: the gates at 0.85 vdd while injecting (one rhigh
*     string with a tap for each state): at the centre 13 / 19 % of the cycle in triode and
*     0.83 / 0.73 mA (+9 / +17 %), but the tail 0.15 V lower (inj_dac's code 32 0.73 mA
*     against 0.77 at slow, drains held), and the lock range, which the bank bench judges at
*     the lock's edges, where the drain's trough no longer meets the gate's peak, fell at tt
*     from 82.74 to 75.97 MHz (half range; bank_step 0.4106 to 0.4473).  Not kept: the triode
*     share at the centre does not set the row, the gates' bias at vdd gives the wider lock;
*   - gating: with en low the pair's ppf_buf is off (its tail switch open: the top drives both
*     from the same line), so that the clock reaches the gates only through the off buffer's
*     overlaps, 0.030 / 0.030 / 0.032 V peak differential at its output against 0.53 / 0.48 /
*     0.54 V on (tt / slow / fast; inj_tb's turn-on run, before and after inj_en); the short switch
*     MSH (NMOS between g_p and g_n, gate enb) shorts what remains at the gates, and MTC
*     (NMOS, gate enb) ties the tail to vbg, so both devices sit at Vgs = 0; the residual
*     differential drain current is what passes the pair's gate-drain capacitance from the
*     gates' remaining differential swing (the first version, with the clock on its gates at
*     0.8 V, fed 0.15 mA through into the tank with injection disabled; the version before
*     this one, its buffer running through band search, needed a 64 um short for 1.9 %);
*   - why 0.3 vdd and not vss while gated: the drains sit on the tank, whose peaks reach
*     vdd + A, 1.66 to 1.68 V at the amplitude codes in use with injection gated and 1.95 V
*     at fast, -40 C, at the reset amplitude code 28.  With the gates at vss (the version
*     before this one) |Vgd| reached about 1.63 / 1.68 / 1.71 V (slow / tt / fast) through
*     every band search and every loss of reference, and 1.968 V at fast at reset (the stress
*     bench on that version), over the kit's 1.6 V (VGD_MAX of the lv MOS models); a floating
*     tail left Vds as high.  At 0.3 vdd (0.353 / 0.369 / 0.387 V at slow / tt / fast, as the
*     tail reads it in inj_tb's gated run) |Vgd| and Vds stay within 1.6 V for a tank peak up
*     to 1.95 / 1.97 / 1.99 V less the gates' own ripple (about 14 mV).  0.28 vdd left the
*     gated pair's Vgd at 1.6001 V at fast at reset (the tank at 1.950 V); the bias cannot go
*     much higher, for the short switch MSH, its channel at vbg, has vdd - vbg of gate drive,
*     and its on-resistance sets the feed-through (below).  The drain-to-bulk voltage (the
*     tank against vss) is the tank's and no bias of this block changes it (the results page
*     on device stress);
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
*     and the short switch's junctions (about 4 fF at 8 um) leave about 0.8 of the buffer's
*     swing at the gate (0.70 with the 64 um switch of the version before); a larger coupling
*     was not tried with the buffer gated (it loads the buffer's output, whose gain at 7 GHz
*     is set by that load).
*   RGP/RGN rhigh w=0.5u l=1.5u (about 5 kohm): high-pass corner 1 / (2 pi R (Cc + Cg)),
*     about 180 MHz, far below 7 GHz, and a gate bias that follows en within a nanosecond;
*     against the gate's 0.75 kohm at 7 GHz it takes under 2 % of the swing.  (20 kohm was
*     the first choice; its 3.6 ns time constant was cut to shorten settling.)
*   CBG cap_cmim 14u x 14u (0.3 pF) on vbg.
*   RBT/RBB rhigh w=0.5u l=28.8u / l=12.28u: 93.6 / about 40.1 kohm at tt (R = 0.32 kohm +
*     3.24 kohm/um of length, from an .op of l=11.2u and l=28.8u alone: 36.6 and 93.6 kohm),
*     0.30 of vdd, 0.31 with MBN's drop (0.369 / 0.353 / 0.387 V at tt / slow / fast);
*     9 uA from vdd while gated only (11 uW at tt); en high, MBN is open and RBT carries
*     nothing (vbg = vdd).  vbg falls to its gated level with (RBT || RBB) CBG, about 8 ns,
*     and rises to vdd through MBP, as before.
*   MBP PMOS w=1u l=0.13u, MBN NMOS w=0.5u l=0.13u, MIP/MIN inverter (1u / 0.5u): logic
*     switches that carry no DC current (MBN the divider's 9 uA while gated).
*   MSH NMOS w=8u l=0.13u ng=4 (fingers of 2u): with en low its channel sits at vbg, 0.3
*     vdd above its bulk, with vdd - vbg of gate drive (0.79 V at slow).  Its size is a trade:
*     its junctions on the gates take a share of the clock's swing while injecting, its
*     on-resistance sets what is left of the gated clock.  With the buffer gated there is
*     little left to short (`python3 benches/blocks/inj_tb.py --no-load` on copies of the
*     leaf netlist with MSH at each width, the tree of c665453; code 32; tt / slow / fast):
*       width   injected first harmonic, mA      gate, V peak diff.     gated residual, %
*        8 um   1.110 / 1.000 / 1.241            0.448 / 0.412 / 0.451  0.38 / 0.54 / 0.28
*       16 um   1.095 / 0.979 / 1.226            0.432 / 0.396 / 0.435  0.21 / 0.31 / 0.15
*       24 um   1.079 / 0.959 / 1.211            0.416 / 0.381 / 0.421  0.15 / 0.22 / 0.11
*       32 um   1.064 / 0.938 / 1.196            0.401 / 0.367 / 0.407  0.11 / 0.17 / 0.08
*     (64 um, the version before: 0.995 / 0.856 / 1.128 mA and 0.350 / 0.318 / 0.357 V behind
*     the buffer without its tail switch, the same sweep at 5dfbb9b; gated, with the clock
*     on its gates, 1.15 / 1.87 / 0.72 %, its figures at d81503a).  8 um: the smallest swept,
*     the residual under a third of the 2 % the version before held, and 17 % more drive at
*     slow than 64 um.  (4 um at
*     slow with the buffer gated by its off lines, the version tried first: 0.20 % against
*     0.13 % at 8 um, for about 1 % more drive; not taken.)  Off (en high) it sits at vgs =
*     -1.2 V.
*   MTC NMOS w=0.5u l=0.13u: ties the tail to vbg while en is low (no DC but leakage); off
*     while injecting (gate at vss, source at the tail).
* Junction areas from the finger layout (ends 0.34u, shared diffusions 0.38u): ng=8 wf=2u:
*   source 2 ends + 3 shared, drain 4 shared; ng=12 wf=2u: one side 2 ends + 5 shared, the
*   other 6 shared, ng=4 wf=2u in the same way (MSH: g_n 2 ends + 1 shared, g_p 2 shared;
*   the version before's line for 64 um did not follow this rule); ng=1: 0.34u each side.
* Estimated wiring parasitics (Cw_*): 3 fF on each drain, 2 fF on each gate and on each ref
*   input, 5 fF on tail, 2 fF on vbg and enb, 1 fF on the divider's foot; stated estimates,
*   not extracted.
* Measured (schematic with the drawn bank extracted, commit d81503a, `python3
* benches/blocks/inj_tb.py --corner tt slow fast`: bias_cgm, inj_dac at the code, the pair's
* drains held at vdd, the incoming clock from 50 ohm a side; tt / slow / fast; the version
* before, gates at vss when gated and a 24 um short, in brackets):
*   DAC current (the drains' mean): code 16 0.404 / 0.391 / 0.451 mA, code 32 0.794 / 0.769 /
*     0.885 mA, code 63 1.523 / 1.470 / 1.698 mA, the tail at 0.48 / 0.41 / 0.55 V or more;
*   first harmonic of i(out_p) - i(out_n) at 7 GHz: code 16 0.574 / 0.550 / 0.635 mA (0.592 /
*     0.568 / 0.654), code 32 1.029 / 0.973 / 1.138 mA (1.068 / 1.016 / 1.181), code 63
*     1.766 / 1.616 / 1.958 mA (1.869 / 1.723 / 2.074): 3.7 to 6.2 % less, the larger short
*     switch's junctions on the gates (the gate's share of the source's swing by the
*     capacitive division, an estimate: 0.70 against 0.78);
*   en low, code 32: residual first harmonic 1.146 / 1.873 / 0.717 % (1.08 / 1.66 / 0.76) of
*     the injection at code 32, the tail held at 0.369 / 0.353 / 0.387 V;
*   differential load at 7 GHz, injecting (en high, code 32, at balance): 6.56 / 6.51 /
*     6.64 fF and 5.8 / 6.4 / 5.3 kohm; the dummy (en high, no current): 6.14 / 6.15 / 6.16
*     fF and above 2 Mohm; gated, the pair is the same device as its dummy.
* On the tank, locked (benches/blocks/stress_tb.py, state locked, the centre run: the
* quadrature bench's deck, code 32, the clock at the free-running frequency; commit 9b8a75e,
* whose pair is this one while injecting): tail at least 0.538 / 0.463 / 0.604 V; each device
* in triode 25 / 27 / 25 % of the cycle, 41 / 41 / 42 % of its charge; fundamental of
* ids(MA) - ids(MB) 0.763 / 0.629 / 0.886 mA against the tank's 1.138 / 1.191 / 1.094 V peak
* differential, -146 / -151 / -144 degrees from it.
* The lock range that this buys (the bank bench at tt, `signoff sim signoff/iresclk.toml bank
* --corner tt`, commit 9b8a75e): half range 82.74 MHz (90.45 before), bank_step 0.4106
* (0.3762); at slow 71.34 MHz (75.99), 0.5398 (0.5063); at fast (d81503a) 98.85 MHz
* (106.68), 0.3081 (0.2856).  The gated pull at tt (the lock
* bench's lean deck, lock.lean_measure at the band-search code 13, amplitude code 30, preset
* -1, 40 steps a period; commit d81503a): 0.856 / 0.842 / 0.864 MHz at codes 12 / 13 / 14
* (0.845 / 0.825 / 0.842 with the version before, the same deck); gated, the tank runs about
* 2.1 MHz lower than with the version before (the tail held, the gates at 0.3 vdd), so code
* 13 sits 2.99 MHz above the clock (5.07 before).  Slow (codes 4 / 5, amplitude 57): 1.273 /
* 1.164 MHz; fast (codes 22 / 23, amplitude 15): 0.684 / 0.655 MHz (the same call, d81503a).
.subckt inj_pair ref_p ref_n out_p out_n tail en vdd vss
* pair
XMA out_p g_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMB out_n g_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* AC coupling and gate bias
XCCP ref_p g_p cap_cmim w=10u l=10u
XCCN ref_n g_n cap_cmim w=10u l=10u
XRGP g_p vbg vss rhigh w=0.5u l=1.5u b=0
XRGN g_n vbg vss rhigh w=0.5u l=1.5u b=0
* gate bias: vdd while en is high, the divider's 0.3 vdd while en is low
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMBP vbg enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRBT vdd vbg vss rhigh w=0.5u l=28.8u b=0
XRBB vbg vbb vss rhigh w=0.5u l=12.28u b=0
XMBN vbb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCBG vbg vss cap_cmim w=14u l=14u
* while injection is off: the gates shorted together, the tail held at the gates' bias
XMSH g_p enb g_n vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XMTC tail enb vbg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* estimated wiring parasitics (not extracted)
Cw_op out_p vss 3f
Cw_on out_n vss 3f
Cw_gp g_p vss 2f
Cw_gn g_n vss 2f
Cw_rp ref_p vss 2f
Cw_rn ref_n vss 2f
Cw_t tail vss 5f
Cw_vbg vbg vss 2f
Cw_vbb vbb vss 1f
Cw_enb enb vss 2f
.ends inj_pair
