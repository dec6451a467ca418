# The platform's metal fill was dropped for a cause that was not the cause

**Seen.** With the platform's fill step (USE_FILL, OpenROAD's density_fill, rules at the
kit's filler limits) Metal2 and Metal3 stayed at 28.1 and 33.4 % global density (the run of
d059e33), below the kit's 35 %. The step was blamed on its grid of shapes
(docs/failures/flow-drc-metal-density-short.md) and replaced by a fill of the project's own,
flow/metal_fill.py (284 lines of klayout.db), beside a rewriting of the kit's extra-rule
deck (flow/drc_split.py) that had been given the same kind of reason.

**Cause.** The flow's fill script (ORFS scripts/density_fill.tcl) calls `density_fill -rules
$FILL_CONFIG` with no `-area`, and OpenROAD then fills the core only. The margin between the
core and the die's edge (17.5 um, where the platform's power ring runs; 22.8 % of today's
die) stayed empty on Metal1 to TopMetal2, while the density deck divides by the whole die.

**Fix.** flow/density_fill.tcl, run by the flow's own hook after its fill step
(POST_DENSITY_FILL_TCL; USE_FILL unset, so the stock step only copies the routed database),
runs the same command with `-area` set to the die less 1.5 um at each side and the fill
rules of flow/fill.json (the platform's file with the kit's filler limits on Metal1 to
Metal5). On the same routed logic the metals land between 42.9 and 56.5 % and the top metals
at 38.4 and 37.2 % (docs/results/flow.md); with the platform's own fill.json over the whole die
they stayed at 16.6 to 41.1 % (its 2 x 5 um shapes, 1.0 um from other metal, fit few places
between the routes). flow/metal_fill.py is gone. The split of the extra-rule deck stays, for
its measured reason only: the kit's runner cannot share the deck out (run_drc.py --mp runs it
as one process, 391 s of a 397 s run), and its parts take 91 to 106 s each; a check now fails
the DRC if the parts do not output each of the deck's rules exactly once.
