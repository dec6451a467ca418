# cml2cmos: duty-cycle drift stopped the first tspc_div2 at 3.75 GHz, slow corner

**What failed.** With only the first inverter self-biased, cml2cmos worked at 6.5 and
7.0 GHz input at every corner, but at ss, 1.14 V, 125 C and 7.5 GHz input (3.75 GHz out of
cml_div2) its output had a duty cycle of 0.36 to 0.38 and a high level of only 1.09 V, and
the first tspc_div2 no longer toggled (its output stayed below 0.9 V). The divide-by-2
range of the front end at the slow corner ended at 7.0 GHz.

**Cause.** At the slow corner the inverters biased at vdd/2 have little overdrive and little
gain at 3.75 GHz; the second and third stages, DC-coupled after the self-biased first one,
clipped unevenly, and the mean of each stage's output drifted away from the next stage's
threshold. The clock-high pulse then became too short for the TSPC's evaluating stages.

**Fix.** An rhigh feedback resistor (w=0.5u l=15u, about 48 kohm) across the second and
third inverters too: each stage's mean output is held at its threshold, so the duty cycle
stays near 50%. At the slow corner and 7.5 GHz the duty cycle is now 0.456 (tank input) and
0.461 (incoming clock), and the first two tspc_div2 divide by 2; the front end still fails at
8.0 GHz there.

**Run that showed it.** `python3 benches/blocks/div_tb.py --corners slow --only buf,div,range`
(previous cml2cmos): range_ok_7g5 = 0, range_hi_ghz = 7; the 7.5 GHz record showed c between
-0.046 and 1.084 V with duty 0.361 and the first tspc_div2's output below 0.475 V.
