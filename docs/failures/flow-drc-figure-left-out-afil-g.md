# The flow's DRC figure left out an item that the kit's density deck reported

**Seen.** flow_drc printed 0 errors while the kit's density deck, in the same run, reported
AFil.g on the routed logic (minimum global Activ density: 23.75 % against 35 %). flow/run.py
took AFil.g and GFil.g out of drc_errors by name (DRC_APART) and printed them apart as
drc_frontend_density; GFil.g had been set apart before it ever fired. A second hole beside
it: the density deck writes a rule into its report only when the rule finds something, so a
density run that had computed nothing would have read as clean too.

**Cause.** A waiver was put inside the figure: the bench decided, by rule name, which of the
kit's items did not count, where the specification's row counts the errors of the kit's
DRC deck and a waiver belongs on the sign-off's list of open items with its reason. And the
Activ and GatPoly fill was never tried on the block: the kit's filler (its filler.py) fills
only inside a seal ring, so it was taken for a step that only a whole chip can run.

**Fix.** drc_errors counts every item of every report (count_drc); nothing is set apart.
The kit's filler now fills Activ and GatPoly on the block: flow/run.py draws a frame on
EdgeSeal along the die's edge into a scratch copy of the final GDS, runs filler.py unchanged
(Activ and GatPoly only), and takes the frame out of its output again. GatPoly rises to
19.46 % (GFil.g met); Activ to 30.89 %, still below 35 %: the cell rows leave no room for
the filler's 3.4 um squares 1 um from their NWell edges, so they go into the die's margin
only, and the block would need 9,325 um² more Activ than it draws, more than the whole
margin holds at the filler's pattern. AFil.g is a rule of a whole chip's global density, so
flow_drc is 1 and the row stands on the sign-off's list of open items with that reason
(docs/results/flow.md). Each DRC run must also show its rules: the rule tables' and the
antenna deck's reports must hold every rule that their logs say ran (but the two the tables
write only on a finding, MIM.gR and Seal.l), the density deck's log must name every density
rule and give every layer's density, each global density rule must have an item exactly
where that table puts its layer beyond the limit, and a report with no rule in it fails the
bench with no figure (check_rules, check_density, count_drc in flow/run.py).
