# The drawn bank's wiring moved the whole IP off its band

**Seen.** The first drawn cap_bank that passed DRC and LVS (a4a4358) was heavier than the
schematic whose band the design was centred on: extracted at tt, 75.7 fF of differential
capacitance at code 0 against 53.9 with the schematic's wire estimates, and a step of 2.17 fF
against 2.60. With that extraction in the IP's bank bench (signoff sim signoff/iresclk.toml
bank, 2026-12-19) the slow corner had 28 codes below 6.85 GHz
and none above 7.15 GHz: the band was lost at slow (tt 19 below and 2 above, fast 7 and 10).

**Cause.** Each bit's switch-node lines ran the whole 124 um of the column on Metal4, and the
bus and code lines beside them: 25 fF from sa4 and from sb4 to vss, 16 fF between them, 9 fF
from p and from n to vss, where the estimates held 8, 0 and 5. An off unit's MIM sits in
series with its switch node's capacitance to ground, so that capacitance adds to code 0 and
takes from the step.

**Fix.** The layout: one Metal5 plate for each band of a bit's neighbouring rows, so that no
line joins the units within a band, short node lines between a bit's two bands, the switch
strips contacted over half a finger, the code lines off the strips and up on Metal5, a row
pitch of 3.8 um: 64.8 fF at code 0 and 2.47 fF a step at tt (763802f), then 62.6 and 2.51;
with p and n wide enough that the extraction holds their coupling, 64.3 and 2.54
(docs/results/bank_layout.md). Still some 10 fF over the estimate, which only a folded
array would cut further: the coil was re-centred for the drawn bank, 1.761 to 1.7125 nH
(analog/coil.spice gives the arithmetic). With it the bank bench put slow's code 0 at
7.184 GHz and fast's code 31 at 6.808 GHz, one and three codes beyond the band's edges.

**Left.** The margin at slow is one code (34 MHz).

**A second find.** The p and n TopMetal1 lines of the drawing of a9b873c were 1.64 um wide and
8.36 um apart, just beyond the 8 um within which Magic couples edges: their coupling, about
2.4 fF by the fringe's 19 aF/um, which adds in full to the differential capacitance, was in
none of the extracted figures. Fix: the lines 2.73 um wide, 7.27 um apart, so that the
extraction holds it (2.5 fF extracted; 64.31 fF at code 0 instead of 62.61 on paper, and less
capacitance to the substrate than the narrow lines had).
