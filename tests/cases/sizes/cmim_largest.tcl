# ==============================================================================
# cmim_largest.tcl   cmim_unit at -w 75.0 -l 75.0
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell cmim_largest
blotile::ports [blotile::cmim_unit -w 75.0 -l 75.0] {TOP BOT}
blotile::write_cell cmim_largest
