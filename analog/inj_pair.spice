* inj_pair: injection pair into the I tank.
*
* Ports: ref_p ref_n out_p out_n tail vss
*   ref_p/ref_n  the incoming clock (differential 7.0 GHz, 250 mV peak each side around
*                0.8 V, from 50 ohm each side)
*   out_p/out_n  drains on the I tank (common mode ~vdd); MA (gate ref_p) draws from out_p
*   tail         common source, sunk by inj_dac
*
* Topology: one differential sg13_lv_nmos pair MA/MB, sources on tail, no degeneration, so
* the pair acts as a current switch that commutates the DAC's tail current between the
* tank sides at the incoming frequency.
* Size: w=16u l=0.13u ng=8 (finger 2u) each. Exploratory DC sweep (bias_tb run folder) of
* w = 4, 8, 12, 16u at tail 0.8 and 1.6 mA with one gate at 1.05 V and the other at 0.55 V
* (the 500 mV peak differential crest): w=16u steers 99.98 % (0.8 mA) / 99.8 % (1.6 mA) at
* tt and 99.0 % at slow with 1.6 mA, and keeps the tail at 0.23 V (tt), 0.19 V (slow),
* 0.26 V (fast) at the crossing (both gates 0.8 V, 1.6 mA), which is the inj_dac's
* headroom; w=4u left the tail below 0.1 V at 1.6 mA and steered only 82 %. Minimum length
* for the least capacitance per unit of gm.
* Table rows (docs/tables/gmid_nmos_tt.csv: W = 1 um, |VDS| = 0.6 V, bulk at source) against
* tt .op runs of the schematic at the pair's balance (both gates at 0.8 V behind 50 ohm, drains
* on the coil with its centre tap at vdd, inj_dac from a diode-connected nunit at 50 uA):
*   code 32 (run injpair_op32): tail 0.203 V, 317 uA each, vgs 0.597 V, vsb 0.20 V (vth
*     0.470 V), vov 0.127 V, 19.8 uA/um, gm/ID 9.93; row l=0.13 vov=0.125, gm/ID 11.04,
*     ID/W 15.0 uA/um: W = 317 uA / 15.0 uA/um = 21 um.
*   code 63 (run injpair_op63): tail 0.149 V, 563 uA each, vgs 0.651 V, vov 0.187 V,
*     35.2 uA/um, gm/ID 8.32; row l=0.13 vov=0.175, gm/ID 9.36, ID/W 25.0 uA/um:
*     W = 563 uA / 25.0 uA/um = 22.5 um.
*   The drawn 16 um come from the steering and headroom sweep above, not from a gm/ID
*     target: at balance the pair runs at 19.8 to 35.2 uA/um.
* Measured (schematic, benches/blocks/bias_tb.py, tt / slow / fast; drains on 400 ohm per side
* to vdd with a DC choke, tail from inj_dac and bias_cgm, the incoming clock from 50 ohm):
*   drain capacitance per tank side 12.7 / 12.8 / 12.6 fF (AC at 7 GHz, balanced, code 32);
*   first harmonic of i(out_p) - i(out_n): code 16: 0.56 / 0.54 / 0.61 mA; code 32:
*   0.97 / 0.92 / 1.07 mA; code 63: 1.64 / 1.49 / 1.83 mA, lagging the gate drive by
*   15 to 24 degrees; at code 0 the gate-drain feedthrough alone gives 0.15 to 0.16 mA at
*   -102 degrees. Tail minimum at code 63: 0.17 / 0.16 / 0.18 V.
* Estimated wiring parasitics (Cw_*): 3 fF on each drain, 2 fF on each gate, 5 fF on tail.
* Junction areas: 8 fingers of 2 um: source at both ends (0.34u) and three shared (0.38u),
* drain on four shared (0.38u); all four sides in the perimeter.
.subckt inj_pair ref_p ref_n out_p out_n tail vss
XMA out_p ref_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XMB out_n ref_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* estimated wiring parasitics (not extracted)
Cw_op out_p vss 3f
Cw_on out_n vss 3f
Cw_rp ref_p vss 2f
Cw_rn ref_n vss 2f
Cw_t tail vss 5f
.ends inj_pair
