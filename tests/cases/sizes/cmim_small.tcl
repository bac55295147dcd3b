# ==============================================================================
# cmim_small.tcl   cmim_unit at -w 7.0 -l 7.0
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell cmim_small
blotile::ports [blotile::cmim_unit -w 7.0 -l 7.0] {TOP BOT}
blotile::write_cell cmim_small
