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
*     which keeps pk inside the comparator's 0.5 to 1.0 V input range. Input capacitance per
*     side is a few fF (bias_tb reports it from an AC probe of in_p).
*   CH cap_cmim 26u x 26u (about 1 pF): ripple = I_sink * (T/2) / CH = 50 uA * 71 ps / 1 pF
*     ~ 3.6 mV peak-to-peak upper bound (less in simulation since the followers also recharge
*     during the descent), small against the 20 mV that one amplitude code moves pk; the
*     50 uA/1 pF = 50 mV/ns discharge lets pk follow a falling amplitude within one
*     109.375 MHz comparator period (9.1 ns).
*   MS one nunit: the bias unit's 50 uA is the smallest current the convention provides.
* The replica in bias_cgm (vref_pk) uses the same two followers and the same sink.
* Estimated wiring parasitics (Cw_*): 2 fF on each input stub, 5 fF on pk, stated estimates.
* Junction areas: 0.34u end diffusions, 0.38u shared, all four sides in the perimeter.
.subckt peak_det in_p in_n pk ib vdd vss
XMFA vdd in_p pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMFB vdd in_n pk vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMS pk ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCH pk vss cap_cmim w=26u l=26u
* estimated wiring parasitics (not extracted)
Cw_inp in_p vss 2f
Cw_inn in_n vss 2f
Cw_pk pk vss 5f
.ends peak_det
