# The routed logic's parasitics with the metal fill grounded (flow/run.py, before the timing
# sessions that read them). The flow's OpenRCX extraction (6_final.spef) sees no fill:
# OpenRCX takes no account of the fill shapes in the database (the platform's fill step,
# flow/density_fill.tcl, left the SPEF the same to the byte). Here each fill shape of the
# final database becomes a shape of the ground net VSS, which OpenRCX does see, and the
# design is extracted again with the platform's rules: a fill shape that is really floating
# couples less than one tied to ground, so these parasitics bound the fill's added
# capacitance from above (OpenSTA has no coupling delay, so what the fill adds between two
# nets counts here as capacitance to ground on each). The front end's fill (Activ, GatPoly)
# is not in the database and OpenRCX has no layer for it.
# Environment: FLOW_RESULTS (the flow's results folder), RCX_RULES (the platform's OpenRCX
# rules), FILL_SPEF (the SPEF to write).
read_db $::env(FLOW_RESULTS)/6_final.odb
set block [ord::get_db_block]
set net [$block findNet VSS]
if {$net eq "NULL" || [$net getSigType] ne "GROUND"} {
    error "the routed design has no ground net VSS"
}
set wire [odb::dbSWire_create $net ROUTED]
set n 0
foreach fill [$block getFills] {
    set r [$fill getRect]
    odb::dbSBox_create $wire [$fill getTechLayer] [$r xMin] [$r yMin] [$r xMax] [$r yMax] FILLWIRE
    incr n
}
if {$n == 0} {
    error "the routed database holds no metal fill"
}
puts "fill_rc: $n fill shapes on VSS"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(FILL_SPEF)
exit
