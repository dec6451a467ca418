# The platform's metal fill left Metal2 and Metal3 below the kit's minimum density

**Seen.** With the platform's fill step (USE_FILL, OpenROAD's density_fill) at the kit's
filler limits, the routed logic's final GDS had Metal2 at 28.1 % and Metal3 at 33.4 %
global density, below the kit's 35 % (rules M2.j, M3.j): flow_drc was 2, where it had been
met before the metals' density rules counted (the run of d059e33, docs/results/flow.md). The
drawn routes cover only 6.6 % of Metal2 and 5.8 % of Metal3; the room where fill may legally
go (0.42 um from any drawn metal, 1 um wide at least) covered 63 % of the die on Metal2,
but the fill step filled 21 %.

**Cause.** density_fill places its shapes on a grid of its own, a shape only where the
whole shape fits, and so leaves most of the room between the routes, which comes in strips a
few microns wide and of every length, empty. Smaller shapes filled less (squares of 1 um:
20 and 23 %), and moving routes from Metal2 and Metal3 to Metal4 took Metal4 below 35 %.

**Fix.** The flow no longer fills (USE_FILL unset); flow/run.py fills the final GDS with a
step of its own, flow/metal_fill.py (klayout.db): on each of Metal1 to TopMetal2 it takes the
room (the die less the drawn shapes and pins grown by the fill's space), keeps what is at
least the minimum fill width across, and cuts it with a grid of gaps as wide as the fill's
own space, every maximum fill size: each piece is a legal fill shape, and the strips between
the routes are filled along their whole length. The fill's space to the drawn metal and the
gap are chosen per layer from a ladder, the sparsest rung that reaches 45 %, so that the
nearly empty upper metals get their fill far from their wires; a last check takes out any
shape that the kit's filler width and space checks would flag. On the same routed design
every metal now lands between 46 and 49 % (docs/results/flow.md), the kit's filler rules are
clean, and the timing is judged with the fill's capacitance too (flow/fill_rc.tcl grounds
the fill for a second extraction: a bound from above on what floating fill adds).

**Revised.** The cause above was not the cause: the fill step filled only the core, because
the flow's script gives density_fill no `-area`, and the die's margin stayed empty
(docs/failures/flow-fill-core-only.md). The platform's fill over the whole die, through the
flow's hook, now fills Metal1 to TopMetal2 inside the kit's limits, and flow/metal_fill.py
is gone.
