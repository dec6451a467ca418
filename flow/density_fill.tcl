# The platform's metal fill over the whole die (POST_DENSITY_FILL_TCL, flow/config.mk).
# The flow's own fill step (ORFS density_fill.tcl, USE_FILL = 1) calls `density_fill -rules
# $FILL_CONFIG` with no -area, so OpenROAD fills the core only and leaves the margin between
# the core and the die's edge (17.5 um, the platform's power ring, 22.8 % of the die) empty on
# Metal1 to TopMetal2. Here the same command, with the same rules file (FILL_CONFIG), runs
# with -area set to the die less EDGE_UM at each side; USE_FILL stays unset, so the stock
# step only copies the routed database to 6_1_fill.odb, and this hook fills it and writes it
# again (the flow's next step reads that file).
# EDGE_UM: half the widest fill-to-fill space of the rules (TopMetal's 3.0 um), so that the
# fill of a neighbour across the block's edge, kept as far from its own edge, keeps the
# space too (density_fill does not use the rules' space_to_outline).
set EDGE_UM 1.5
set die [[ord::get_db_block] getDieArea]
set area {}
foreach {v sign} [list [$die xMin] 1 [$die yMin] 1 [$die xMax] -1 [$die yMax] -1] {
    lappend area [expr {[ord::dbu_to_microns $v] + $sign * $EDGE_UM}]
}
puts "iresclk density fill: area $area um (the die less $EDGE_UM um), rules $::env(FILL_CONFIG)"
set_propagated_clock [all_clocks]
density_fill -rules $::env(FILL_CONFIG) -area $area
write_db $::env(RESULTS_DIR)/6_1_fill.odb
