# The drawn bank (cap_bank)

`layout/cap_bank.py` draws `cap_bank` with gdstk (`make layout`, build/layout/cap_bank.gds,
not committed); its module text gives the floorplan and the reason for every dimension.
`signoff/cap_bank.toml` (kind analog, the locked `signoff/cap_bank.limits.toml` unchanged)
judges it alone: the kit's KLayout DRC deck, LVS against `analog/cap_bank.spice` (Magic and
netgen, as signoff runs them), the capacitance-only extraction, and the row bank_dnl on that
extraction at tt, slow and fast (`benches/bank_cap.sp`). `signoff/iresclk.toml` names the
same extraction, with its exactly parallel instances merged (`make pex`,
`layout/pex_merge.py`), as the netlist of cap_bank in every bench of the whole IP that holds
the bank. Plot: docs/plots/cap_bank_layout.png (`python3 layout/cap_bank.py --plot`).

## Floorplan

One column of 31 unit rows (3.8 um pitch), 39.96 x 126.53 um with the dummy ring: bit 0 in the middle row,
bit 1 in the rows next to it, then bits 2, 3 and 4 outward, each bit in two bands of
neighbouring rows about the middle, so that every bit's centroid is the middle row. In each
row the p side's unit MIM (2.33 x 2.33 um cap_cmim) sits left of the centre line, the n
side's right of it, the 3-finger switch on the centre line; the p half is drawn once and
turned 180 degrees about the switch's centre to give the n half. A band's units share one
Metal5 bottom plate (the switch node); a bit's two bands are joined by a 0.3 um Metal5 node
line outside the MIM column. One row of each bit holds the bias slot (pull-down and pull-up),
the others the off dummy device. A ring of dummy MIM units, plates shorted to vss, surrounds
the array (LVS drops them).

## How it came to be (extracted figures at tt, benches/bank_cap.sp)

| layout | what changed | Cd at code 0 (fF) | Cd at code 31 (fF) | mean step (fF) | dnl_lsb |
|---|---|---|---|---|---|
| schematic with its old wire estimates (5 fF on p and n, 0.5 fF a unit on each switch node) | - | 53.87 | 134.42 | 2.598 | 0.009 |
| schematic without wire estimates | - | 48.4 | 131.9 | 2.70 | - |
| first drawing | bits interleaved (4 3 4 2 4 3 4 1 ...), node lines 0.21 um apart | - | - | - | 1.30 |
| a4a4358 | nested common-centroid order, each bit's node line on Metal4 the whole column's height, 1 um apart | 75.74 | 142.94 | 2.168 | 0.333 |
| intermediate | one Metal5 plate a band, short node lines, 4 contacts a strip | 66.76 | 141.50 | 2.411 | 0.185 |
| 763802f | and 3 contacts a strip on half the finger, the code lines off the strips, p and n 1.64 um wide | 64.82 | 141.50 | 2.473 | 0.194 |
| 451a7f0 | the vss tie strip under the plates without its Metal1 | 64.76 | 141.50 | 2.476 | 0.194 |
| 3133299 | code lines on Metal4, the Metal2 straps 0.3 um between the via pads | 63.74 | 141.49 | 2.508 | 0.189 |
| ea56a5c | plates cut back to the MIM enclosure, a tab a row to the via stack | 63.40 | 141.03 | 2.504 | 0.177 |
| 02dd427 | code lines on Metal5, 0.41 um apart | 63.06 | 140.96 | 2.513 | 0.180 |
| 3bae05e | row pitch 3.8 um (3.75 fails DRC) | 62.70 | 140.41 | 2.507 | 0.204 |
| 5751331 | node lines 1 um further in | 62.61 | 140.42 | 2.510 | 0.202 |
| the drawn bank | p and n TopMetal1 2.73 um wide, 7.27 um apart: within the extraction's 8 um, so their coupling (about 2.6 fF) is in the figures; at 1.64 um wide and 8.36 apart it was not, though it is there | 64.31 | 142.94 | 2.537 | 0.193 |

Tried and not kept (the same runs): the dummy columns 6.5 um out instead of 3.5 (0.03 fF less
at code 0 for 3 um more width a side; 8 um or more, or no dummy columns, worse); one Via1 a
switch strip instead of two (0.25 fF less, some 2.25 ohm more a side in series with the
switch's 98); vdd out from under the plates (0.06 fF less, DNL 0.211); node lines 1.2 um apart
(0.08 fF less, DNL 0.22, 0.24 at fast); plates 1 um wider outside (0.12 fF more). What is left
at code 0 is mostly p's and n's fringe to the substrate along the 118 um column (about 6 fF a
side, a quarter of it counts), which only a folded, 2-D array would shorten.

The drawn bank at the three corners (the CI run of commit f6cac44, 2026-12-19, `time bash
.ci/run` in a fresh clone: `signoff run signoff/cap_bank.toml`, SIGNOFF PASS;
extracted; the same figures as the layout's own runs):

| corner | Cd at code 0 (fF) | Cd at code 31 (fF) | mean step (fF) | smallest / largest step (fF) | dnl_lsb (at most 0.5) |
|---|---|---|---|---|---|
| tt | 64.31 | 142.94 | 2.537 | 2.058 / 3.025 | 0.193 |
| slow | 67.42 | 155.48 | 2.841 | 2.327 / 3.342 | 0.181 |
| fast | 61.18 | 130.34 | 2.231 | 1.793 / 2.699 | 0.210 |

DRC: zero errors in the kit's KLayout deck; LVS: 43 devices and 9 ports matched (the 70
shorted dummy MIM units dropped); extraction: 297 device instances (155 NMOS fingers and
devices, 10 PMOS, 132 cap_cmim) and 158 wiring capacitors; after layout/pex_merge.py 53
instances, which is what the IP's benches simulate (the schematic has 43). The cell is
39.96 um wide and 5056 um2 in area.

The first drawing's figure and the intermediate row come from the layout runs of
2026-12-19 (signoff run signoff/cap_bank.toml in the layout's working folder); the schematic
rows from benches/bank_cap.sp on analog/cap_bank.spice before and after its wire estimates
were removed. docs/failures/cap_bank-layout-wiring-moved-band.md says what the extra wiring
did to the whole IP and how it was repaired.
