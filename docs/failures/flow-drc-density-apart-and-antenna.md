# The flow's DRC left the antenna deck out and set more density rules apart than it said

**Seen.** flow/run.py ran the kit's run_drc.py without `--antenna`, so the kit's antenna
rules (Ant.a to Ant.i) were never checked, while the bench's text said "every rule table".
It set apart every rule whose description matched "Min. global ... density": AFil.g,
M1.j to M5.j, TM1.c, TM2.c, and GFil.g too (the pattern takes GatPoly's rule, which the
results page did not list among its "8 global density minimums"). The block had no metal
fill (USE_FILL unset), so the metal rules were set apart instead of met.

**Cause.** The apart set was chosen by a pattern over descriptions, not by the rules that
really need a whole chip; and the DRC step copied the kit's default switches, which leave
the antenna deck off.

**Fix.** `--antenna` on every run, its items counted in drc_errors (and printed as
drc_antenna), and the report must hold the antenna deck's rules or the run fails. The
platform's metal fill step (USE_FILL = 1) fills Metal1 to TopMetal2, with fill rules at the
kit's own filler limits where the platform's rules left Metal1 to Metal5 below 35 %
(flow/config.mk). Only AFil.g and GFil.g, the front end's global minimums, are printed apart
(drc_frontend_density), by name: Activ and GatPoly fill is the kit's filler.py, which fills
only inside a seal ring, that is on a whole chip. Every other item counts, the metal
density minimums included.

**Still open.** Metal2 and Metal3 end at 28.1 and 33.4 % (minimum 35 %), so flow_drc is 2:
the fill step leaves most of the free room between the routes unfilled (1 um squares alone
filled less), and moving routes from Metal2 and Metal3 up to Metal4 (the global router's
adjustments at 0.8 and 0.7) took Metal2 to 30.1 % but Metal4 down to 27.6 %
(docs/results/flow.md).

**Closed.** The flow now draws its own metal fill on the final GDS, and every metal lands
between 46 and 49 % (docs/failures/flow-drc-metal-density-short.md).

**Revised.** Printing AFil.g and GFil.g apart was itself a waiver inside the figure: every
item now counts in drc_errors, the kit's filler fills Activ and GatPoly on the block, and
AFil.g, which a block alone cannot meet, stands on the sign-off's list of open items
instead (docs/failures/flow-drc-figure-left-out-afil-g.md).
