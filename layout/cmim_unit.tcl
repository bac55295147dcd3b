# ==============================================================================
# cmim_unit.tcl   layout of the cmim_unit leaf cell
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell cmim_unit
set ports [blotile::cmim_unit -w 60.0 -l 75.0]
blotile::ports $ports {TOP BOT}
blotile::write_cell cmim_unit
