* peak_det: peak detector on one LC tank, output pk to the amplitude comparator.
*
* Ports: in_p in_n pk ib vdd vss
*   in_p/in_n  the tank nodes (common mode ~vdd, 0.3 to 0.6 V single-ended peak, 7.0 GHz)
*   pk         detector output (hold node); compared against bias_cgm's vref_pk by sa_cmp
*   ib         NMOS gate-bias node (bias_cgm ib_pk, project bias convention); added port
*
* Topology: two NMOS source followers MFA/MFB (gates on the tank, drains at vdd) share the
* hold node pk with a cap_cmim hold capacitor CH and a unit sink MS (one nunit w=2u l=0.26u,
* 50 uA at tt from ib). Each follower conducts near the crest of its own input, so pk is
* charged twice a cycle (14 GHz ripple) and follows the larger of the two crests minus the
* follower's Vgs at its peak current; the unit sink discharges it.
* Sizes:
*   MFA/MFB sg13_lv_nmos w=4u l=0.13u ng=2: exploratory sweep (bias_tb run folder, ideal
*     sinusoids behind 10 ohm, 50 uA sink) of w = 1u and 4u: w=1u gave a slope of only 0.6 and
*     pk 0.71 V at 0.45 V amplitude (the follower stays on over most of the cycle, Vgs 0.94 V);
*     w=4u gives slope ~0.7 and pk - vdd = -0.31 V +-0.01 V over tt/slow/fast at 0.45 V,
*     which keeps pk inside sa_cmp's input range (0.45 V to vdd). Input capacitance about
*     6.6 fF per side (measured, below).
*   CH cap_cmim 36u x 36u (about 2 pF): ripple bound I_sink * (T/2) / CH = 50 uA * 71 ps /
*     2 pF ~ 1.8 mV; 26u x 26u (1 pF) gave 3.4 to 5.2 mV peak-to-peak with the comparator's
*     kick of up to 6.4 mV, so it was doubled. The 50 uA / 2 pF = 25 mV/ns discharge still
*     follows a falling amplitude within one 109.375 MHz comparator period (9.1 ns).
*   MS one nunit: the bias unit's 50 uA is the smallest current the convention provides.
*   Table rows (docs/tables/gmid_nmos_tt.csv: W = 1 um, |VDS| = 0.6 V, bulk at source)
*   against a tt .op of the schematic at zero amplitude (run pk_op: both inputs at vdd behind
*   10 ohm, ib from a diode-connected nunit fed with 50 uA): pk = 0.634 V.
*     MFA/MFB: 25.9 uA each, vgs = vds 0.566 V, vsb 0.63 V (vth 0.511 V), vov 0.055 V,
*     6.5 uA/um, gm/ID 13.9; row l=0.13 vov=0.05, gm/ID 14.61, ID/W 5.80 uA/um:
*     W = 25.9 uA / 5.80 uA/um = 4.5 um, 4 um drawn (the width itself from the slope sweep
*     above; at rest the followers sit near weak inversion).
*     MS: vgs 0.550 V, vds 0.634 V, vov 0.207 V, 51.7 uA (25.9 uA/um, gm/ID 8.23); row
*     l=0.26 vov=0.2, gm/ID 8.53, ID/W 23.0 uA/um: W = 51.7 uA / 23.0 uA/um = 2.2 um, the
*     2 um unit.
* The replica in bias_cgm (vref_pk) uses the same two followers and the same sink.
* Measured (schematic, benches/blocks/bias_tb.py: 7 GHz sinusoids behind 10 ohm, bias from
* bias_cgm, sa_cmp as the load): pk = 0.879 / 0.815 / 0.948 V at 0.45 V amplitude
* (tt/slow/fast), slope 7.2 / 6.9 / 7.2 mV of pk per 10 mV of amplitude, 7 GHz ripple
* 2.0 / 1.5 / 2.7 mV peak-to-peak and comparator kick 2.2 / 1.6 / 3.0 mV at 0.45 V,
* input capacitance 6.6 / 6.4 / 6.8 fF per side (first harmonic of the input current).
* Estimated wiring parasitics (Cw_*): 2 fF on each input stub, 5 fF on pk, stated estimates.
* Junction areas: 0.34u end diffusions, 0.38u shared, all four sides in the perimeter.
.subckt peak_det in_p in_n pk ib vdd vss
XMFA vdd in_p pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMFB vdd in_n pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMS pk ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCH pk vss cap_cmim w=36u l=36u
* estimated wiring parasitics (not extracted)
Cw_inp in_p vss 2f
Cw_inn in_n vss 2f
Cw_pk pk vss 5f
.ends peak_det
