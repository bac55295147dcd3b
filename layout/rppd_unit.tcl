# ==============================================================================
# rppd_unit.tcl   layout of the rppd_unit leaf cell
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell rppd_unit
set ports [blotile::rppd_unit -w 4.0 -l 3.6]
blotile::ports $ports {PLUS MINUS SUB}
blotile::write_cell rppd_unit
