# cml2cmos: the cross-coupled restoring pair latched at the slow corner

**What failed.** The first cml2cmos had, on each side, an AC-coupled self-biased inverter and
a second inverter, with a weak cross-coupled inverter pair (N 0.5u / P 1u) between the two
second-stage outputs to keep them complementary. At tt and fast it worked; at ss, 1.14 V,
125 C its output stayed at about 1.1 V and the first tspc_div2 never toggled.

**Cause.** At the slow corner the self-biased input inverter sits at vdd/2 = 0.57 V, barely
above both thresholds, and its gain at 3.5 GHz was only about 1.4 (0.35 V in, 0.45 V out).
The second stage then drove its outputs with too little swing to overturn the cross-coupled
pair, which held one state (a3 between 0.02 and 0.51 V, b3 between 0.62 and 1.11 V).

**Fix.** No cross-coupled pair: the in_p side is a self-biased inverter and three more
inverters, the first one larger (N 3u / P 6u) and driving a stage half its size, and the
in_n side carries an identical dummy input stage so that the divider's two outputs see one
load. The duty cycle at the output is 0.45 at the slow corner and 0.49 to 0.50 at tt.

**Run that showed it.** The chain transient (cml_buf, cml_div2, cml2cmos, four tspc_div2)
on the 7 GHz tank stand-in at the slow corner, the deck that benches/blocks/div_tb.py
grew from: c between 1.106 and 1.160 V, no edges at the first tspc_div2.
