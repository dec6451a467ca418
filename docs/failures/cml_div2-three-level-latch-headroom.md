# cml_div2: the three-level CML latch had no headroom at the slow corner

**What failed.** The first cml_div2 used the textbook latch: a mirrored tail (8 unit devices
from ibias), an AC-coupled clock pair re-biased to about 0.75 V, then the data and hold
pairs and rppd loads. At tt it did not divide at all with 1 kohm loads and w=3u data pairs
(the latch's gain was 1.1 and it did not regenerate); with wider pairs and 1.8 kohm loads it
divided at tt but not above 7.5 GHz, and at ss, 1.14 V, 125 C it divided at no frequency
from 5 to 9 GHz (output swing zero).

**Cause.** Three stacked devices do not fit under 1.14 V with this kit's thresholds. At the
slow corner's operating point the data pairs needed 0.62 V of gate-source voltage (body
effect on a source at 0.39 V), the clock pair 0.71 V, and the tail was left with 0.14 V, deep
in triode; raising the clock bias only moved the lost headroom to the clock pair. The
larger rppd at the worst-case resistor corner (+17%) lowered the output common mode further.

**Fix.** Two-level latches: the clock transistors are themselves the latches' current
sources (sources at vss), biased through rhigh from a diode-connected replica that carries
one unit current from ibias through a PMOS mirror. The clock transistors grew to w=6u, the
loads are 1.23 kohm, the data and hold pairs w=4u. The divider now divides 5 to 9 GHz at all
three corners.

**Run that showed it.** Front-end transient of cml_div2 driven through 800 ohm and 10 fF by a
0.25 V peak 7 GHz sinusoid, loaded by 12 fF, at the slow corner (the deck that
benches/blocks/div_tb.py grew from): output swing 0 at 5, 6.5, 7.5 and 9 GHz; the operating
point gave m_tail = 0.139 V, m_trk = 0.386 V, vbc = 0.852 V.
