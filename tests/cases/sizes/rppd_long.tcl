# ==============================================================================
# rppd_long.tcl   rppd_unit at -w 2.0 -l 20.0
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell rppd_long
blotile::ports [blotile::rppd_unit -w 2.0 -l 20.0] {PLUS MINUS SUB}
blotile::write_cell rppd_long
